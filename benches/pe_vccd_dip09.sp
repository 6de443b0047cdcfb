leoquietpad power_events: VCCD dips to 0.9 V for 200 ns, PD low
.include benches/power_events.spice
.include benches/tolerances.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice
.include benches/ref_bias.spice

* SUPPLIES: a wake-up from PD, then the core dips to 0.9 V at 600 ns (50 ns edges)
VBOARD vdd_board 0 {vdd}
VCORE vccd 0 PWL(0 {vccd} 600n {vccd} 650n 0.9 850n 0.9 900n {vccd})
VEVENT event 0 PWL(0 0 50n 0 50.1n 1 599.9n 1 600n 0 600.1n 1)

* PD RELEASED AT 50 NS, DQ0 HIGH AND DQ1 LOW ONCE ENABLED
VPDSRC pd_src 0 PWL(0 {vccd} 49.75n {vccd} 50.25n 0)
VD0L d0_lvl 0 1
VD1L d1_lvl 0 0
.ic v(load0)=0 v(load1)=0

.tran 50p 1500n 0 0.5n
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
