* Shared part of the power_events decks: package and board, core inputs, the sequencer whose
* flops come back in their worst state and the macro. Each deck drives
* the board supply VBOARD (node vdd_board), the core grid VCORE (node vccd), the window marker
* (node event, 1 V from each event's start), the data levels (nodes d0_lvl, d1_lvl, 0 or 1)
* and includes its started reference.

* PAD BONDS AND LOADS
LDQ0 dq0 load0 10n
LDQ1 dq1 load1 10n
CLOAD0 load0 0 50p
CLOAD1 load1 0 50p
* The bond pads' own capacitance, metal over substrate (about 0.2 pF; the edge and bounce benches
* leave it out, against 50 pF of load). Without it a pad left in high impedance is a node of almost
* no capacitance behind 10 nH, and pe_vccd_dip0 stopped on "timestep too small" at dq0 at ff_cold
* as VCCD returned.
CPAD0 dq0 0 0.2p
CPAD1 dq1 0 0.2p

* SHARED STACK BONDS, AMMETERS AT EACH PAD'S OWN PINS
LVSS vss_die 0 10n
VI_VSSIO0 vssio0 vss_die 0
VI_VSSIO1 vssio1 vss_die 0
LVDD vdd_board vdd_die 10n
VI_VDDIO0 vdd_die vddio0 0
VI_VDDIO1 vdd_die vddio1 0

* QUIET BONDS
VI_VDDIOQ vdd_board vddq_bond 0
LVDDQ vddq_bond vddio_q 10n
LVSSQ vssio_q 0 10n

* CORE INPUTS THROUGH KIT BUFFERS, their levels following the core supply
VCLKU clk_unit 0 PULSE(0 1 5n 0.1n 0.1n 9.9n 20n)
BCLK clk_src 0 v = v(clk_unit) * v(vccd)
BD0 d0_src 0 v = v(d0_lvl) * v(vccd)
BD1 d1_src 0 v = v(d1_lvl) * v(vccd)
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
XBCLK clk_src 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2

* WAKE-UP SEQUENCER IN ICARUS
* RDY is judged against VCCD/2, and the flops come back (alive) as VCCD rises through 1 V.
XBRDY rdy 0 0 vccd vccd rdy_core sky130_fd_sc_hd__buf_2
BRDYREL rdy_rel 0 v = v(rdy_core) - 0.5 * v(vccd)
BCLKREL clk_rel 0 v = v(clk) - 0.5 * v(vccd)
BPDREL pd_rel 0 v = v(pd) - 0.5 * v(vccd)
BALIVE alive 0 v = v(vccd) - 1.0
.model adcz adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
AADC [clk_rel pd_rel rdy_rel alive] [dclk dpd drdy dalive] adcz
.model seq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq_worst"] delay=10p)
ASEQ [dclk dpd drdy dalive] [den] seq
* EN's level follows VCCD through 20 ps of RC: the product of a bridge's 100 ps edge and a
* returning VCCD stopped pe_vccd_dip0 at ff_cold on "timestep too small" (at benlvl's branch)
BENLVL en_raw 0 v = v(en_unit) * v(vccd)
RENLVL en_raw en_lvl 1k
CENLVL en_lvl 0 20f
.model dacu dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
ADAC [den] [en_unit] dacu
XBEN en_lvl 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad
XPRD xdut.vbn xdut.vbp vddio_q vssio_q line_probe $ reads the macro's bias lines (benches/line_probe.spice)
