leoquietpad prbs: both pads send PRBS7 at 50 Mb/s, DQ1 three bits behind DQ0
.include benches/package.spice
.include benches/prbs7_stimulus.spice
.include benches/tolerances.spice
* reltol 3e-4 (default 1e-3) under a 0.1 ns step limit reads the peak bounce as reltol 1e-4 does,
* within 0.1 % (doc/design-notes.md, Benches and logic)
.option reltol=3e-4
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* CORE INPUTS THROUGH KIT BUFFERS
VENSRC en_src 0 {vccd}
VPDSRC pd_src 0 0
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad

.tran 50p {prbs_stop} 0 0.1n
.control
save v(load0) v(load1) v(vss_die)
run
set wr_singlescale
set wr_vecnames
wrdata prbs.txt v(load0) v(load1) v(vss_die)
.endc
.end
