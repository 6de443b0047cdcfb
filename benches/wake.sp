leoquietpad wake: power-down release through wake_seq, then short power-down pulses
.include benches/package.spice
.include benches/tolerances.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* CORE INPUTS THROUGH KIT BUFFERS
* Data 1010 on both pads; PD released at 100 ns, then pulses of 2, 5, 10 and 30 ns and a
* 100 ns train of 5 ns pulses, 600 ns apart, each followed by a full wake-up. A release that
* has not enabled the pads within the 500 ns limit fails in the post script.
VD0SRC d0_src 0 PULSE(0 {vccd} 10n 0.5n 0.5n 19.5n 40n)
VD1SRC d1_src 0 PULSE(0 {vccd} 10n 0.5n 0.5n 19.5n 40n)
VPDSRC pd_src 0 PWL(0 {vccd} 99.75n {vccd} 100.25n 0
+ 699.75n 0 700.25n {vccd} 701.75n {vccd} 702.25n 0
+ 1299.75n 0 1300.25n {vccd} 1304.75n {vccd} 1305.25n 0
+ 1899.75n 0 1900.25n {vccd} 1909.75n {vccd} 1910.25n 0
+ 2499.75n 0 2500.25n {vccd} 2529.75n {vccd} 2530.25n 0
+ 3099.75n 0 3100.25n {vccd} 3104.75n {vccd} 3105.25n 0 3119.75n 0 3120.25n {vccd} 3124.75n {vccd} 3125.25n 0
+ 3139.75n 0 3140.25n {vccd} 3144.75n {vccd} 3145.25n 0 3159.75n 0 3160.25n {vccd} 3164.75n {vccd} 3165.25n 0
+ 3179.75n 0 3180.25n {vccd} 3184.75n {vccd} 3185.25n 0)
VCLKSRC clk_src 0 PULSE(0 {vccd} 5n 0.1n 0.1n 9.9n 20n)
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
XBCLK clk_src 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* WAKE-UP SEQUENCER IN ICARUS
* One threshold at mid-rail, so no unknown band gives a false clock edge; 10 ps delays and
* 100 ps edges stand in for the flops' own, not the 1 ns defaults.
.model adcb adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)
* RDY reaches the sequencer through a kit buffer, its load in the core
XBRDY rdy 0 0 vccd vccd rdy_core sky130_fd_sc_hd__buf_2
AADC [clk pd rdy_core] [dclk dpd drdy] adcb
.model seq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq"] delay=10p)
ASEQ [dclk dpd drdy] [den] seq
.model dacb dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=100p t_fall=100p)
ADAC [den] [en_seq] dacb
XBEN en_seq 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

* LOADS START AT 0 V: in power-down the pads float and the operating point would leave them anywhere
.ic v(load0)=0 v(load1)=0

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad
XPRD xdut.vbn xdut.vbp vddio_q vssio_q line_probe $ reads the macro's bias lines (benches/line_probe.spice)

* STARTED REFERENCE
.include benches/ref_bias.spice

.tran 50p 3800n 0 0.5n
.control
set num_threads=1
save v(pd) v(rdy) v(en) v(xdut.enh) v(load0) v(load1) i(v.xprd.vpn)
+ i(v.xprr.vpn) i(v.xprd.vpp) i(v.xprr.vpp)
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(rdy) v(en) v(xdut.enh) v(load0) v(load1) i(v.xprd.vpn)
+ i(v.xprr.vpn) i(v.xprd.vpp) i(v.xprr.vpp)
.endc
.end
