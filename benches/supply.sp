leoquietpad supply: VDDIO current in power-down, then enabled with the pads static low and high
.include benches/package.spice
.include benches/tolerances.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* CORE INPUTS THROUGH KIT BUFFERS
* Power-down to 400 ns, enabled and low to 1.2 us, high to 2 us.
VD0SRC d0_src 0 PWL(0 0 1199.75n 0 1200.25n {vccd})
VD1SRC d1_src 0 PWL(0 0 1199.75n 0 1200.25n {vccd})
VENSRC en_src 0 {vccd}
VPDSRC pd_src 0 PWL(0 {vccd} 399.75n {vccd} 400.25n 0)
XBD0 d0_src 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 d1_src 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBEN en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBPD pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2

* LOADS START AT 0 V: in power-down the pads float and the operating point would leave them anywhere
.ic v(load0)=0 v(load1)=0

* MACRO
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad

.tran 100p 2u 0 0.5n
.control
save i(vboard) v(pd) v(d0) v(load0)
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vboard) v(pd) v(d0) v(load0)
.endc
.end
