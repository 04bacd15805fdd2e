* ----------------------------------------------------------------------------
* garbled.sp  a DAC schematic with a line that is no SPICE card
* ----------------------------------------------------------------------------

.subckt seabias_dac VDDA VSSA PD IR IT B0 B1 B2 B3 B4 B5 HALF
XD IR IR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8
units of bit 0 follow
.ends seabias_dac
