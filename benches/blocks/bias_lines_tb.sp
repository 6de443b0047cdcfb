bias lines block bench: start-up of both lines after PD release, with the pre-drivers' load
* VSSIO_Q is ground; PD and PDB are ideal 3.3 V logic (1 ns edges). PD released at 200 ns,
* raised at 3 us for 2 ns (a short pulse) and released again at 3.002 us.
VDA vda 0 {vdd}
VPD pda 0 pwl(0 {vdd} 200n {vdd} 201n 0 3u 0 3.001u {vdd} 3.002u {vdd} 3.003u 0)
BPDB pdba 0 v = v(vda) - v(pda)
XA pda pdba vbna vbpa vda 0 bias
* both pads' pre-drivers (schematic), idle with EN low: their starving mirrors' gates load the lines
XPD0 0 0 vbna vbpa pg0 pgl0 ng0 ngm0 vda 0 vda 0 predrv
XPD1 0 0 vbna vbpa pg1 pgl1 ng1 ngm1 vda 0 vda 0 predrv
* est. wire load, about 300 um each
CWNA vbna 0 0.05p
CWPA vbpa vda 0.05p
* 12-unit probes like the slices' starving mirrors, so that the probe's own mismatch is small;
* drains at mid-rail
XPNA dna vbna 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=3 nf=12 ad=6.96 as=6.96 pd=61.92 ps=61.92
VNA dna 0 {vdd/2}
XPPA dpa vbpa vda vda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
VPA dpa 0 {vdd/2}
.options method=gear
.tran 0.2n 6u 0 1n
.control
run
set wr_singlescale
set wr_vecnames
* unit currents (a twelfth of each probe)
let ina = -i(VNA)*1e6/12
let ipa = i(VPA)*1e6/12
wrdata bias_lines_tb.txt ina ipa v(vbna) v(vbpa) v(xa.z) v(xa.y2) v(xa.na) v(xa.nb) v(xa.gb)
* first release: final current, overshoot above it and settling within 2 %, each line
meas tran in_ua avg ina from=2.8u to=2.99u
meas tran ip_ua avg ipa from=2.8u to=2.99u
meas tran in_pk max ina from=201n to=2.99u
meas tran ip_pk max ipa from=201n to=2.99u
let vbn_overshoot_pct = 100*(in_pk/in_ua - 1)
let vbp_overshoot_pct = 100*(ip_pk/ip_ua - 1)
let en = abs(ina/in_ua - 1)
let ep = abs(ipa/ip_ua - 1)
meas tran tn when en=0.02 cross=last from=201n to=2.99u
meas tran tp when ep=0.02 cross=last from=201n to=2.99u
let vbn_settle_ns = (tn - 201n)*1e9
let vbp_settle_ns = (tp - 201n)*1e9
* second release, after a 2 ns PD pulse
meas tran in2_ua avg ina from=5.8u to=5.99u
meas tran ip2_ua avg ipa from=5.8u to=5.99u
meas tran in2_pk max ina from=3.003u to=5.99u
meas tran ip2_pk max ipa from=3.003u to=5.99u
let vbn_overshoot2_pct = 100*(in2_pk/in2_ua - 1)
let vbp_overshoot2_pct = 100*(ip2_pk/ip2_ua - 1)
let en2 = abs(ina/in2_ua - 1)
let ep2 = abs(ipa/ip2_ua - 1)
meas tran tn2 when en2=0.02 cross=last from=3.003u to=5.99u
meas tran tp2 when ep2=0.02 cross=last from=3.003u to=5.99u
let vbn_settle2_ns = (tn2 - 3.003u)*1e9
let vbp_settle2_ns = (tp2 - 3.003u)*1e9
print in_ua ip_ua vbn_overshoot_pct vbp_overshoot_pct vbn_settle_ns vbp_settle_ns vbn_overshoot2_pct vbp_overshoot2_pct vbn_settle2_ns vbp_settle2_ns
.endc
.end
