leoquietpad rdy_power_up: VDDIO and VDDIO_Q ramp from 0 V to the corner's supply in 10 us with PD low; RDY at the end
.include benches/bonds.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* SUPPLIES: the core is up; every 3.3 V rail ramps from 0 V to the corner's VDDIO in 10 us and
* stays there for 2 us
VBOARD vdd_board 0 PWL(0 0 10u {vdd})
VCORE vccd 0 {vccd}

* CORE INPUTS THROUGH KIT BUFFERS: PD, EN and data low
XBD0 0 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XBD1 0 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XBEN 0 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
XBPD 0 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
.ic v(load0)=0 v(load1)=0

* MACRO, RDY into one core inverter
XDUT d0 d1 en pd rdy dq0 dq1 vccd 0 vddio_q vssio_q vddio0 vssio0 vddio1 vssio1 leoquietpad
XRDY rdy 0 0 vccd vccd rdy_b sky130_fd_sc_hd__inv_1

.tran 1n 12u 0 5n
.control
set num_threads=1
save v(vdd_board) v(vddio_q) v(rdy) v(xdut.rdyh) v(rdy_b) v(vccd)
run
* RDY at the end, as a fraction of VCCD (high above 0.9)
meas tran rdy_end find v(rdy) at=12u
meas tran vccd_end find v(vccd) at=12u
let rdy_end_frac = rdy_end / vccd_end
print rdy_end_frac
set wr_singlescale
set wr_vecnames
wrdata rdy_power_up.txt v(vdd_board) v(vddio_q) v(rdy) v(xdut.rdyh)
.endc
.end
