* Both pads of the macro on the package: falling together from both directions of the previous bit.
.include benches/package.spice
.include benches/tolerances.spice
* as benches/switching.sp: the rails' ring read as 5 ps fixed steps read it
.option reltol=1e-4
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* CORE INPUTS THROUGH KIT BUFFERS
* Bits of 20 ns from 100 ns: both up, both down, DQ1 up, DQ0 up, both down.
VD0SRC d0_src 0 PWL(0 0 119.75n 0 120.25n {vccd} 139.75n {vccd} 140.25n 0
+ 179.75n 0 180.25n {vccd} 199.75n {vccd} 200.25n 0)
VD1SRC d1_src 0 PWL(0 0 119.75n 0 120.25n {vccd} 139.75n {vccd} 140.25n 0
+ 159.75n 0 160.25n {vccd} 199.75n {vccd} 200.25n 0)
VENSRC en_src 0 {vccd}
VPDSRC pd_src 0 0
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad

.ic v(load0)=0 v(load1)=0
.tran 20p 225n 0 0.1n
.control
set num_threads=1
save v(d0) v(d1) v(load0) v(load1) v(vss_die) v(vdd_die) i(vi_vssio0) i(vi_vssio1)
+ v(xdut.vbn) v(xdut.vbp) v(vddio_q) v(vssio_q)
run
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(d0) v(d1) v(load0) v(load1) v(vss_die) v(vdd_die) i(vi_vssio0) i(vi_vssio1)
+ v(xdut.vbn) v(xdut.vbp) v(vddio_q) v(vssio_q)
.endc
