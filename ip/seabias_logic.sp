* ----------------------------------------------------------------------------
* seabias_logic.sp  SAR logic as a d_cosim instance
* ----------------------------------------------------------------------------

.subckt seabias_logic VDDA VSSA CLK RST_N PD CMP B0 B1 B2 B3 B4 B5 HALF STROBE
+ DONE SAT ICALEN CMPPD ICALON

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------

.model seabias_logic_in  adc_bridge
+ in_low     = {0.3*vdd}
+ in_high    = {0.7*vdd}
+ rise_delay = 1n
+ fall_delay = 1n

* The library comes from `make cosim`. signoff writes the project root over
* $ROOT, and a run by hand must do the same on a copy. The path must stay on
* the .model line itself, because ngspice lowercases continuation lines,
* quoted strings included.
.model seabias_logic_sar d_cosim simulation="$ROOT/build/cosim/seabias_sar_cosim.so"
+ delay      = 1n

.model seabias_logic_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1p
+ t_rise     = 1n
+ t_fall     = 1n

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

Aclk    [%vd(CLK    VSSA)] [d_clk]    seabias_logic_in
Arst    [%vd(RST_N  VSSA)] [d_rst_n]  seabias_logic_in
Apd     [%vd(PD     VSSA)] [d_pd]     seabias_logic_in
Acmp    [%vd(CMP    VSSA)] [d_cmp]    seabias_logic_in
Aicalen [%vd(ICALEN VSSA)] [d_icalen] seabias_logic_in

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* d_cosim takes each vector most significant bit first, so the lists follow
* din = {icalen, cmp, pd, rst_n, clk} and
* dout = {ical_on, cmp_pd, sat, done, strobe, half, code[5:0]}.
* The digital nets carry a d_ prefix, since ngspice ignores case and a net
* named clk would be the analog port CLK itself.
Asar [d_icalen d_cmp d_pd d_rst_n d_clk]
+ [d_icalon d_cmppd d_sat d_done d_strobe d_half d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ seabias_logic_sar

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

Ab0     [d_b0]     [%vd(B0     VSSA)] seabias_logic_out
Ab1     [d_b1]     [%vd(B1     VSSA)] seabias_logic_out
Ab2     [d_b2]     [%vd(B2     VSSA)] seabias_logic_out
Ab3     [d_b3]     [%vd(B3     VSSA)] seabias_logic_out
Ab4     [d_b4]     [%vd(B4     VSSA)] seabias_logic_out
Ab5     [d_b5]     [%vd(B5     VSSA)] seabias_logic_out
Ahalf   [d_half]   [%vd(HALF   VSSA)] seabias_logic_out
Astrobe [d_strobe] [%vd(STROBE VSSA)] seabias_logic_out
Adone   [d_done]   [%vd(DONE   VSSA)] seabias_logic_out
Asat    [d_sat]    [%vd(SAT    VSSA)] seabias_logic_out
Acmppd  [d_cmppd]  [%vd(CMPPD  VSSA)] seabias_logic_out
Aicalon [d_icalon] [%vd(ICALON VSSA)] seabias_logic_out

.ends seabias_logic
