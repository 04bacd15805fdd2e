* ----------------------------------------------------------------------------
* seabias.sp  top level of the seabias bias generator
* ----------------------------------------------------------------------------

.include seabias_ref.sp
.include seabias_dac.sp
.include seabias_mirror.sp
.include seabias_cmp.sp
.include seabias_ota.sp
.include seabias_logic.sp

* ----------------------------------------------------------------------------
* Analog core, the logic's pins brought out
* ----------------------------------------------------------------------------

.subckt seabias_core VDDA VSSA PD ICAL VREFCAL VDSENSE VG IOUT1 IOUT2 IOUT3 IOUT4
+ B0 B1 B2 B3 B4 B5 HALF STROBE CMP ICALON CMPPD

XREF VDDA VSSA PD IR IBOTA IBCMP IBMIR X X seabias_ref
XDAC VDDA VSSA PD IR IT B0 B1 B2 B3 B4 B5 HALF seabias_dac
XMIR VDDA VSSA PD IT IR IBMIR ICAL IREP IOUT1 IOUT2 IOUT3 IOUT4 ICALON seabias_mirror
XCMP VDDA VSSA CMPPD IBCMP ICAL VREFCAL STROBE CMP seabias_cmp
XOTA VDDA VSSA PD IBOTA IREP IREP VDSENSE VG seabias_ota

* wire loads between blocks
CWIR  IR    VSSA 20f
CWIT  IT    VSSA 30f
CWOTA IBOTA VSSA 20f
CWCMP IBCMP VSSA 20f
CWMIR IBMIR VSSA 20f
CWREP IREP  VSSA 30f

.ends seabias_core

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------

.subckt seabias VDDA VSSA CLK RST_N PD ICAL VREFCAL VDSENSE VG IOUT1 IOUT2 IOUT3 IOUT4 DONE SAT
+ ICALEN

XCORE VDDA VSSA PD ICAL VREFCAL VDSENSE VG IOUT1 IOUT2 IOUT3 IOUT4
+ B0 B1 B2 B3 B4 B5 HALF STROBE CMP ICALON CMPPD seabias_core

XLOGIC VDDA VSSA CLK RST_N PD CMP B0 B1 B2 B3 B4 B5 HALF STROBE DONE SAT
+ ICALEN CMPPD ICALON seabias_logic

.ends seabias
