leoquietpad switching: single, paired and opposite edges at 50 Mb/s
.include benches/package.spice
.include benches/tolerances.spice
* the quiet rails ring at about 7 GHz for a few hundred ps after each core edge: reltol 1e-4
* (default 1e-3) under a 0.1 ns step limit reads the ring as 5 ps fixed steps do, within 1 %,
* where 20 ps fixed steps read it 12 % low at ff_cold (doc/design-notes.md, Benches and logic)
.option reltol=1e-4
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* CORE INPUTS THROUGH KIT BUFFERS
* Bits of 20 ns from 40 ns: DQ0 alone up and down, DQ1 alone, both, then opposite twice, then
* DQ1 up, DQ0 up and both down: the pattern that gave PRBS7 its largest bounce. Nothing moves
* before the first edge, since the run starts from the operating point.
VD0SRC d0_src 0 PWL(0 0 39.75n 0 40.25n {vccd} 59.75n {vccd} 60.25n 0
+ 159.75n 0 160.25n {vccd} 179.75n {vccd} 180.25n 0 199.75n 0 200.25n {vccd} 219.75n {vccd} 220.25n 0
+ 259.75n 0 260.25n {vccd} 279.75n {vccd} 280.25n 0)
VD1SRC d1_src 0 PWL(0 0 79.75n 0 80.25n {vccd} 99.75n {vccd} 100.25n 0 119.75n 0 120.25n {vccd}
+ 139.75n {vccd} 140.25n 0 179.75n 0 180.25n {vccd} 199.75n {vccd} 200.25n 0
+ 239.75n 0 240.25n {vccd} 279.75n {vccd} 280.25n 0)
VENSRC en_src 0 {vccd}
VPDSRC pd_src 0 0
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad

.tran 20p 320n 0 0.1n
.control
save v(d0) v(d1) v(load0) v(load1) v(vss_die) v(vdd_die) v(vddio_q) v(vssio_q)
+ v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xdq0.pg) v(xdut.xdq0.pgl) v(xdut.xdq0.xpd.ng) v(xdut.xdq0.xpd.ngm)
+ v(xdut.xdq1.pg) v(xdut.xdq1.pgl) v(xdut.xdq1.xpd.ng) v(xdut.xdq1.xpd.ngm)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
run
set wr_singlescale
set wr_vecnames
wrdata switching.txt v(d0) v(d1) v(load0) v(load1) v(vss_die) v(vdd_die) v(vddio_q) v(vssio_q)
+ v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xdq0.pg) v(xdut.xdq0.pgl) v(xdut.xdq0.xpd.ng) v(xdut.xdq0.xpd.ngm)
+ v(xdut.xdq1.pg) v(xdut.xdq1.pgl) v(xdut.xdq1.xpd.ng) v(xdut.xdq1.xpd.ngm)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
.endc
.end
