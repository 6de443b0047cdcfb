leoquietpad power_events: VDDIO and VDDIO_Q ramp to 10 mV above the rising trip and stop there, data running
.include benches/power_events.spice
.include spice/dqslice.spice
.include spice/pdslice.spice
.include spice/leoquietpad.spice

* SUPPLIES
* Every 3.3 V rail ramps at 0.5 V/us from 2.3 V and stops 10 mV above this corner's rising trip
* from supply_ok_tb (tt 2.4389 V, ss_hot 2.3769 V, ss_cold 2.8074 V, ff_cold 2.5265 V), told
* apart by supply and temperature. The deck prints where RDYH rose on the ramp, so that a trip
* that moved in the macro shows.
VRAMP ramp 0 PWL(0 2.3 100n 2.3 2700n 3.6)
BBOARD vdd_board 0 v = min(v(ramp), {vdd} > 3.5 ? 2.5365 : (temper < 0 ? 2.8174 : (temper > 50 ? 2.3869 : 2.4489)))
VCORE vccd 0 {vccd}
VEVENT event 0 PWL(0 0 100n 0 100.1n 1)

* STARTED REFERENCE ON THE SAME SUPPLY, so that its current is the bias's at the stopped level
BVREF vref 0 v = v(vdd_board)
XREF 0 vref vbn_ref vbp_ref vref 0 bias
CREFN vbn_ref 0 1.5p
CREFP vbp_ref vref 1.5p
.ic v(vbn_ref)=1.2

* PD LOW, 1010 ON BOTH PADS THROUGHOUT
VPDSRC pd_src 0 0
VD0L d0_lvl 0 PULSE(0 1 10n 0.5n 0.5n 19.5n 40n)
VD1L d1_lvl 0 PULSE(0 1 10n 0.5n 0.5n 19.5n 40n)
.ic v(load0)=0 v(load1)=0

* the stop comes 0.55 us (ss_hot) to 1.1 us (ss_cold) into the run; then at least 800 ns of data
.tran 50p 1900n
.control
set num_threads=1
save v(event) v(vccd) v(vddio_q) v(vssio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1) v(vdd_board)
+ @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xref.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
run
let half = v(vddio_q) / 2
meas tran rdyh_rise_v find v(vdd_board) when v(xdut.rdyh)=half rise=1
meas tran stop_v find v(vdd_board) at=1800n
let quiet = v(vddio_q) - v(vssio_q)
meas tran quiet_min_v min quiet from=1100n to=1900n
print rdyh_rise_v stop_v quiet_min_v
set wr_singlescale
set wr_vecnames
wrdata power_events.txt v(event) v(vccd) v(vddio_q) v(pd) v(rdy) v(xdut.rdyh) v(xdut.enh) v(load0) v(load1)
+ i(vi_vddio0) i(vi_vssio0) i(vi_vddio1) i(vi_vssio1)
+ @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xref.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
