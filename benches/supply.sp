supply current of the IP, active and in power-down
* ----------------------------------------------------------------------------
* supply.sp  VDDA current searching, after DONE and in power-down
* ----------------------------------------------------------------------------

.include core_rig.sp

* searching to 11.5 us, DONE from 11.5 us, power-down from 14 us
VPD  vpd 0 pwl(0 0 14u 0 14.005u {vdd})
RPD  vpd pd 1k
VDONE done 0 pwl(0 0 11.5u 0 11.505u {vdd})
* ten strobes, then held low as the logic does in power-down
VSTR vstr 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0 2u 0 2.005u {vdd} 2.5u {vdd} 2.505u 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0 4u 0 4.005u {vdd} 4.5u {vdd} 4.505u 0 5u 0 5.005u {vdd} 5.5u {vdd} 5.505u 0 6u 0 6.005u {vdd} 6.5u {vdd} 6.505u 0 7u 0 7.005u {vdd} 7.5u {vdd} 7.505u 0 8u 0 8.005u {vdd} 8.5u {vdd} 8.505u 0 9u 0 9.005u {vdd} 9.5u {vdd} 9.505u 0 10u 0 10.005u {vdd} 10.5u {vdd} 10.505u 0)
RSTR vstr strobe 1k

.save i(vdda) i(vio1) i(vio2) i(vio3) i(vio4) v(ical)
.tran 10n 40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt i(vdda) i(vio1) i(vio2) i(vio3) i(vio4) v(ical)
.endc

.end
