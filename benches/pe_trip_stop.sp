leoquietpad power_events: VDDIO and VDDIO_Q ramp to 10 mV above the rising trip and stop there, data running
.include benches/power_events.spice
.include benches/tolerances.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* SUPPLIES
* Every 3.3 V rail comes up from 0 V to 1.9 V, below every corner's falling trip, in 100 ns,
* then ramps at 1 V/us towards the corner's VDDIO. A bench-side latch stops the ramp 10 mV above the level where RDYH
* rises in this run: LAT charges from RDYH's rise and opens the track switch after 10 ns
* (10 mV of ramp). The deck prints where RDYH rose and where the ramp stopped.
VRAMP ramp 0 PWL(0 0 100n 1.9 {100n + (vdd - 1.9) * 1u} {vdd})
BLAT 0 lat I = (v(vddio_q) > 0.5 && v(xdut.rdyh) > 0.5 * v(vddio_q) && v(lat) < 2) ? 100u : 0
CLAT lat 0 1p
RLAT lat 0 1e12
BCTL ctl 0 v = 1 - v(lat)
STRACK ramp held ctl 0 track
.model track sw(vt=0 vh=0.01 ron=1 roff=1e13)
CHELD held 0 1n
BBOARD vdd_board 0 v = v(held)
VCORE vccd 0 {vccd}
VEVENT event 0 PWL(0 0 100n 0 100.1n 1)
.ic v(lat)=0 v(held)=0

* STARTED REFERENCE: started at 1.9 V, where the slow part of the ramp begins, then on the same
* supply as the macro, so that its current is the bias's at the stopped level
BVREF vref 0 v = max(v(vdd_board), 1.9)
XREF 0 vref vbn_ref vbp_ref vref 0 bias
CREFN vbn_ref 0 1.5p
CREFP vbp_ref vref 1.5p
.include benches/line_probe.spice
XPRR vbn_ref vbp_ref vref 0 line_probe $ reads the reference's lines, as XPRD the macro's
.ic v(vbn_ref)=1.2

* PD LOW, 1010 ON BOTH PADS THROUGHOUT
VPDSRC pd_src 0 0
VD0L d0_lvl 0 PULSE(0 1 10n 0.5n 0.5n 19.5n 40n)
VD1L d1_lvl 0 PULSE(0 1 10n 0.5n 0.5n 19.5n 40n)
.ic v(load0)=0 v(load1)=0

* the stop comes 0.65 us (trip 2.45 V) to 1.09 us (2.88 V) into the run; then at least 600 ns of data,
* of which the pads switch for about 300 ns after the enable
.tran 50p 1700n 0 0.5n
.control
set num_threads=1
save v(event) v(vccd) v(vddio_q) v(vssio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1) v(vdd_board)
+ i(v.xprd.vpn) i(v.xprr.vpn)
+ i(v.xprd.vpp) i(v.xprr.vpp)
run
* RDYH against half of VDDIO_Q, once VDDIO_Q is above 0.5 V
let rdyh_over = v(xdut.rdyh) - v(vddio_q) / 2 - 10 * (v(vddio_q) lt 0.5)
meas tran rdyh_rise_v find v(vdd_board) when rdyh_over=0 rise=1
meas tran stop_v find v(vdd_board) at=1600n
let quiet = v(vddio_q) - v(vssio_q)
meas tran quiet_min_v min quiet from=1000n to=1700n
print rdyh_rise_v stop_v quiet_min_v
set wr_singlescale
set wr_vecnames
wrdata power_events.txt v(event) v(vccd) v(vddio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
+ i(v.xprd.vpn) i(v.xprr.vpn)
+ i(v.xprd.vpp) i(v.xprr.vpp)
.endc
.end
