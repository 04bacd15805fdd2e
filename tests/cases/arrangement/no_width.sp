* ----------------------------------------------------------------------------
* no_width.sp  a DAC schematic whose unit has no w
* ----------------------------------------------------------------------------

.subckt seabias_dac VDDA VSSA PD IR IT B0 B1 B2 B3 B4 B5 HALF
XD IR IR VSSA VSSA sky130_fd_pr__nfet_01v8 l=8
.ends seabias_dac
