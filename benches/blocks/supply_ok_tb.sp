supply_ok block bench: trips, hysteresis, power-down release, deglitch, current

* A: VDDIO_Q ramps 1.6 to 3.6 V and back in 20 us each, enabled (PDB follows the supply)
VDA vda 0 pwl(0 1.6 1u 1.6 21u 3.6 23u 3.6 43u 1.6)
BPA pdba 0 v = v(vda)
XA pdba rdyha vda 0 supply_ok

* B: PD released at 200 ns, raised at 1.5 us, released again at 1.6 us
VDB vdb 0 {vdd}
VPB pdbb 0 pwl(0 0 200n 0 200.5n {vdd} 1500n {vdd} 1500.5n 0 1600n 0 1600.5n {vdd})
XB pdbb rdyhb vdb 0 supply_ok

* C: dips to 2.0 V, 1 ns edges: 20 ns, then 200 ns
VDC vdc 0 pwl(0 {vdd} 1000n {vdd} 1001n 2.0 1021n 2.0 1022n {vdd}
+ 2000n {vdd} 2001n 2.0 2201n 2.0 2202n {vdd})
BPC pdbc 0 v = v(vdc)
XC pdbc rdyhc vdc 0 supply_ok

* E: power-up from 0 V with PD low (PDB follows the supply), 3.3 V in 10 ns, 100 ns, 1 us, 4 us
VE1 ve1 0 pwl(0 0 100n 0 110n {vdd})
VE2 ve2 0 pwl(0 0 100n 0 200n {vdd})
VE3 ve3 0 pwl(0 0 100n 0 1100n {vdd})
VE4 ve4 0 pwl(0 0 100n 0 4100n {vdd})
XE1 ve1 rdyhe1 ve1 0 supply_ok
XE2 ve2 rdyhe2 ve2 0 supply_ok
XE3 ve3 rdyhe3 ve3 0 supply_ok
XE4 ve4 rdyhe4 ve4 0 supply_ok
CWE1 rdyhe1 0 20f
CWE2 rdyhe2 0 20f
CWE3 rdyhe3 0 20f
CWE4 rdyhe4 0 20f

* F: VDDIO_Q rises to 1.9 V in 100 ns and then at 1 V/us, PD low: PDB at half the supply until
* 72 ns and then at the supply, as the macro's safe shifter gives it (released near 1.4 V). A
* comparator whose load forms late reads good on the slow part, far under its trips (1.94 V at
* tt with the load as two l=20 PMOS in series)
VF vf 0 pwl(0 0 100n 1.9 {100n + (vdd - 1.9) * 1u} {vdd})
BPF pdbf 0 v = (time > 72n) ? v(vf) : 0.5 * v(vf)
XF pdbf rdyhf vf 0 supply_ok
CWF rdyhf 0 20f

* G: PD released at 200 ns with VDDIO_Q held at 2.35 V, at least 75 mV under the rising trip at
* every corner (inside the hysteresis band, or under it at ss_cold): a release starts from bad and
* must stay there
VG vg 0 2.35
VPG pdbg 0 pwl(0 0 200n 0 200.5n 2.35)
XG pdbg rdyhg vg 0 supply_ok
CWG rdyhg 0 20f

* loads: the down-shifter, est. wire load 20 fF
VCC vccd 0 {vccd}
XLA rdyha rdya vccd 0 ls_3v3_1v8
XLB rdyhb rdyb vccd 0 ls_3v3_1v8
XLC rdyhc rdyc vccd 0 ls_3v3_1v8
CWA rdyha 0 20f
CWB rdyhb 0 20f
CWC rdyhc 0 20f
CYA rdya 0 10f
CYB rdyb 0 10f
CYC rdyc 0 10f

.csparam vhalf={vdd/2}
.csparam chalf={vccd/2}
.csparam vdip={(vdd+2.0)/2}
.tran 0.1n 43u 0 2n
.control
set num_threads=1
save vda rdyha rdya ve1 ve2 ve3 ve4 rdyhe1 rdyhe2 rdyhe3 rdyhe4 vf rdyhf rdyhg vdb pdbb rdyhb rdyb vdc rdyhc rdyc i(vdb) i(vda) xb.x xb.d xb.tap xc.x xc.d xc.xn xc.tap xa.x xa.d xa.okd
run
* trips from the slow ramps
let ua = v(rdyha) - v(vda)/2
meas tran trip_rise_v find v(vda) when ua=0 rise=1
meas tran trip_fall_v find v(vda) when ua=0 td=23u fall=1
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3
* power-down release to RDYH and to RDY
meas tran t_rel when v(pdbb)=vhalf rise=1
meas tran t_rdyh when v(rdyhb)=vhalf rise=1
meas tran t_rdy when v(rdyb)=chalf rise=1
let release_rdyh_ns = (t_rdyh - t_rel)*1e9
let release_rdy_ns = (t_rdy - t_rel)*1e9
meas tran t_pd when v(pdbb)=vhalf fall=1
meas tran t_rdyh_off when v(rdyhb)=vhalf fall=1
meas tran t_rdy_off when v(rdyb)=chalf fall=1
let pd_rdyh_ns = (t_rdyh_off - t_pd)*1e9
let pd_rdy_ns = (t_rdy_off - t_pd)*1e9
meas tran t_rel2 when v(pdbb)=vhalf rise=2
meas tran t_rdyh2 when v(rdyhb)=vhalf rise=2
let rerelease_rdyh_ns = (t_rdyh2 - t_rel2)*1e9
* power-up: the supply where RDYH first reads high (above half the supply, once the supply is
* above 0.5 V) on each of the four ramps, printed under one name as well; a ramp faster than the
* monitor reads it at the top
let ue1 = v(rdyhe1) - 0.5 * v(ve1) - 10 * (v(ve1) lt 0.5)
let ue2 = v(rdyhe2) - 0.5 * v(ve2) - 10 * (v(ve2) lt 0.5)
let ue3 = v(rdyhe3) - 0.5 * v(ve3) - 10 * (v(ve3) lt 0.5)
let ue4 = v(rdyhe4) - 0.5 * v(ve4) - 10 * (v(ve4) lt 0.5)
meas tran on_ramp10n_v find v(ve1) when ue1=0 rise=1
meas tran on_ramp100n_v find v(ve2) when ue2=0 rise=1
meas tran on_ramp1u_v find v(ve3) when ue3=0 rise=1
meas tran on_ramp4u_v find v(ve4) when ue4=0 rise=1
let uf = v(rdyhf) - 0.5 * v(vf) - 10 * (v(vf) lt 0.5)
meas tran on_fast_slow_v find v(vf) when uf=0 rise=1
* release inside the band: RDYH's highest fraction of the supply over the 2.5 us after release
let ug = v(rdyhg) / 2.35
meas tran release_in_band_frac max ug from=200.5n to=2700n
* currents: power-down, then enabled
meas tran ipd avg i(vdb) from=100n to=190n
meas tran ien avg i(vdb) from=1300n to=1490n
let i_pd_ua = -ipd*1e6
let i_pd_na = -ipd*1e9
let i_enabled_ua = -ien*1e6
* dips: the long one clears RDYH after the deglitch (measured from 2 us on); the short one is
* printed (a 20 ns dip to 2.0 V clears RDYH for a few ns at ff_cold as the supply returns)
meas tran rdyh_short_min min v(rdyhc) from=1000n to=1100n
let short_dip_min_v = rdyh_short_min
meas tran t_dip when v(vdc)=vdip fall=2
meas tran t_clear when v(rdyhc)=1.0 td=2000n fall=1
meas tran t_low when v(xc.xn)=1.0 td=2000n rise=1
let dip_clear_ns = (t_clear - t_dip)*1e9
let deglitch_ns = (t_clear - t_low)*1e9
meas tran rdyc_short_min min v(rdyc) from=1000n to=1100n
print trip_rise_v trip_fall_v hysteresis_mv release_rdyh_ns release_rdy_ns pd_rdyh_ns pd_rdy_ns
print rerelease_rdyh_ns i_pd_na i_pd_ua i_enabled_ua short_dip_min_v rdyc_short_min dip_clear_ns deglitch_ns
let power_up_on_v = on_ramp10n_v
print power_up_on_v
let power_up_on_v = on_ramp100n_v
print power_up_on_v
let power_up_on_v = on_ramp1u_v
print power_up_on_v
let power_up_on_v = on_ramp4u_v
print power_up_on_v
let power_up_on_v = on_fast_slow_v
print power_up_on_v
print release_in_band_frac
set wr_singlescale
set wr_vecnames
wrdata supply_ok_tb.txt v(vda) v(rdyha) v(rdya) v(pdbb) v(rdyhb) v(rdyb) v(vdc) v(rdyhc) v(rdyc) v(xb.x) v(xb.d) v(xb.tap) v(xc.x) v(xc.d) v(xc.xn) v(xc.tap) v(xa.x) v(xa.d) v(xa.okd)
.endc
.end
