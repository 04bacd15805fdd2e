mirror on its own, fed from bench sources
* ----------------------------------------------------------------------------
* mirror_block.sp  mirror outputs at 20 uA into their loads
* ----------------------------------------------------------------------------

.include ../ip/seabias_mirror.sp
.include lna.sp

VDDA vdda 0 {vdd}
VPD  pd   0 0

* the DAC's sink on the gate line and the reference's on the cascode bias,
* the DAC's input diode at 20 uA for the wake-up clamp
IT    it    0 20u
IBMIR ibmir 0 5u
IR    vdda  ir 20u
XDI   ir    0  bench_dac_input

XMIR vdda 0 pd it ir ibmir ical irep iout1 iout2 iout3 iout4 vdda seabias_mirror

* ICAL into the precision resistor, I_REP at the replica drain's level
RCAL ical 0 25k
CCAL ical 0 10p
VREP irep 0 0.5

VIO1 iout1 l1 0
VIO2 iout2 l2 0
VIO3 iout3 l3 0
VIO4 iout4 l4 0
XL1 l1 0 bench_load
XL2 l2 0 bench_load
XL3 l3 0 bench_load
XL4 l4 0 bench_load

.save i(vio1) i(vio2) i(vio3) i(vio4) v(ical)

* settled outputs from the operating point, printed as post.py reads them
.control
set num_threads=1
set numdgt=12
op
print i(vio1) i(vio2) i(vio3) i(vio4) v(ical) > mirror.txt
.endc

.end
