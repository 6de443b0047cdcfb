leoquietpad bias_start: bias start-up with both pre-drivers' load, after each way of waking
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* SUPPLIES
* 100 ns VDDIO ramp, PD pulse, 10 us VDDIO ramp with PD low, then VCCD absent and back.
VIO vio 0 PWL(0 0 100n 0 200n {vdd} 4500n {vdd} 4600n 0 5000n 0 15000n {vdd})
VCC vccd 0 PWL(0 {vccd} 17000n {vccd} 17100n 0 18000n 0 18100n {vccd})

* WINDOW MARKER FOR THE POST SCRIPT: 1 V from each event's start until the next change
VEVENT event 0 PWL(0 0 200n 0 201n 1 2199n 1 2200n 0 2500n 0 2501n 1 4499n 1 4500n 0
+ 15000n 0 15001n 1 16999n 1 17000n 0 18100n 0 18101n 1)

* CORE INPUTS THROUGH KIT BUFFERS
VPDSRC pd_src 0 PWL(0 0 2200n 0 2200.5n {vccd} 2499.75n {vccd} 2500.25n 0)
VENSRC en_src 0 0
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBD0 0 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 0 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2

* MACRO, every 3.3 V rail on the ramped supply, pads into their loads
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vio 0 vio 0 vio 0 leoquietpad
XPRD xdut.vbn xdut.vbp vio 0 line_probe $ reads the macro's bias lines (benches/line_probe.spice)
LDQ0 dq0 load0 10n
LDQ1 dq1 load1 10n
CLOAD0 load0 0 50p
CLOAD1 load1 0 50p

* STARTED REFERENCE
.include benches/ref_bias.spice

.tran 1n 20000n
.control
save i(v.xprd.vpn) i(v.xprr.vpn)
+ i(v.xprd.vpp) i(v.xprr.vpp)
+ v(event) v(load0) v(load1)
run
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(v.xprd.vpn)
+ i(v.xprr.vpn) i(v.xprd.vpp) i(v.xprr.vpp)
+ v(event) v(load0) v(load1)
.endc
.end
