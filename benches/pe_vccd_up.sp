leoquietpad power_events: VCCD ramps up after VDDIO and VDDIO_Q, PD low
.include benches/power_events.spice
.include benches/tolerances.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice
.include benches/ref_bias.spice

* SUPPLIES: VDDIO is up; the core ramps from 0 in 200 ns at 100 ns
VBOARD vdd_board 0 {vdd}
VCORE vccd 0 PWL(0 0 100n 0 300n {vccd})
VEVENT event 0 PWL(0 0 100n 0 100.1n 1)

* PD LOW, DQ0 HIGH AND DQ1 LOW ONCE ENABLED
VPDSRC pd_src 0 0
VD0L d0_lvl 0 1
VD1L d1_lvl 0 0
.ic v(load0)=0 v(load1)=0

.tran 50p 900n 0 0.5n
.control
set num_threads=1
save v(event) v(vccd) v(vddio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
+ i(v.xprd.vpn) i(v.xprr.vpn)
+ i(v.xprd.vpp) i(v.xprr.vpp)
run
set wr_singlescale
set wr_vecnames
wrdata power_events.txt v(event) v(vccd) v(vddio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
+ i(v.xprd.vpn) i(v.xprr.vpn)
+ i(v.xprd.vpp) i(v.xprr.vpp)
.endc
.end
