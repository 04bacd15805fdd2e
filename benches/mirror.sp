mirror output-to-output difference at a held code
* ----------------------------------------------------------------------------
* mirror.sp  IOUT1 against IOUT4 at midscale
* ----------------------------------------------------------------------------

.include core_rig.sp

VPD  pd 0 0
VSTR strobe 0 0

.save i(vio1) i(vio4)
.tran 10n 6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata mirror.txt i(vio1) i(vio4)
.endc

.end
