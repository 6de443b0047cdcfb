bias block bench
* VSSIO_Q is ground; PD and PDB are ideal 3.3 V logic (1 ns edges)
* A: supply up, PD released at 200 ns, raised again at 11.5 us
VDA vda 0 {vdd}
VSA vsa 0 {vdd}
VPD pda 0 pwl(0 {vdd} 200n {vdd} 201n 0 11.5u 0 11.501u {vdd})
BPDB pdba 0 v = v(vda) - v(pda)
XA pda pdba vbna vbpa vda 0 bias
* B: VDDIO_Q ramps in 100 ns, PD held low
VDB vdb 0 pwl(0 0 100n 0 200n {vdd})
VSB vsb 0 pwl(0 0 100n 0 200n {vdd})
XB 0 vdb vbnb vbpb vdb 0 bias
* C: VDDIO_Q ramps in 10 us, PD held low
VDC vdc 0 pwl(0 0 100n 0 10.1u {vdd})
VSC vsc 0 pwl(0 0 100n 0 10.1u {vdd})
XC 0 vdc vbnc vbpc vdc 0 bias
* loads: both pads' pre-driver gates, est. 1.5 pF, plus est. wire load 0.1 pF
CNA vbna 0 1.5p
CWNA vbna 0 0.1p
CPA vbpa vda 1.5p
CWPA vbpa vda 0.1p
CNB vbnb 0 1.5p
CWNB vbnb 0 0.1p
CPB vbpb vdb 1.5p
CWPB vbpb vdb 0.1p
CNC vbnc 0 1.5p
CWNC vbnc 0 0.1p
CPC vbpc vdc 1.5p
CWPC vbpc vdc 0.1p
* unit sink and unit source probes, drains at mid-rail, sources off the bias supply
XPNA dna vbna 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNA dna 0 {vdd/2}
XPPA dpa vbpa vsa vsa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPA dpa 0 {vdd/2}
XPNB dnb vbnb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNB dnb 0 {vdd/2}
XPPB dpb vbpb vsb vsb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPB dpb 0 {vdd/2}
XPNC dnc vbnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VNC dnc 0 {vdd/2}
XPPC dpc vbpc vsc vsc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPC dpc 0 {vdd/2}
.options method=gear
.tran 0.2n 12.5u 0 1n
.control
save vbna vbpa vda vdc i(VDA) i(VNA) i(VPA) i(VNB) i(VPB) i(VNC) i(VPC)
+ xa.y xa.yb xa.na xa.nb xa.nr xa.s xa.s2
run
let ina = -i(VNA)*1e6
let ipa = i(VPA)*1e6
let inb = -i(VNB)*1e6
let ipb = i(VPB)*1e6
let inc = -i(VNC)*1e6
let ipc = i(VPC)*1e6
let isup = -i(VDA)*1e6
wrdata bias_tb.txt ina ipa isup v(vbna) v(vbpa) inb ipb inc ipc v(vdc)
* running figures
meas tran i_ua avg ina from=11.3u to=11.45u
meas tran ip_ua avg ipa from=11.3u to=11.45u
meas tran supply_ua avg isup from=11.3u to=11.45u
* settling after PD release: worse of sink and source within 2 %
let ea = abs(ina/i_ua - 1)
let eb = abs(ipa/ip_ua - 1)
let ea2 = (ea + eb + abs(ea - eb))/2
meas tran t_set when ea2=0.02 cross=last from=200n to=11.45u
let settle_ns = (t_set - 200n)*1e9
* power-down: PD rise to VBN < 0.1 V and VBP within 0.1 V of VDDIO_Q
meas tran t_offn when v(vbna)=0.1 cross=last from=11.5u to=12.5u
let vbpa_off = v(vda) - v(vbpa)
meas tran t_offp when vbpa_off=0.1 cross=last from=11.5u to=12.5u
let off_ns = ((t_offn + t_offp + abs(t_offn - t_offp))/2 - 11.5u)*1e9
meas tran pd_ua avg isup from=12.3u to=12.45u
* internal nodes 5 ns after PD rises: worst distance from the off level
* (NA, NR, S, S2, YB at VSSIO_Q; NB, Y at VDDIO_Q)
meas tran na_off find v(xa.na) at=11.505u
meas tran nr_off find v(xa.nr) at=11.505u
meas tran s_off find v(xa.s) at=11.505u
meas tran s2_off find v(xa.s2) at=11.505u
meas tran yb_off find v(xa.yb) at=11.505u
let nbv = v(vda) - v(xa.nb)
let yv = v(vda) - v(xa.y)
meas tran nb_off find nbv at=11.505u
meas tran y_off find yv at=11.505u
let m1 = (abs(na_off) + abs(nr_off) + abs(abs(na_off) - abs(nr_off)))/2
let m2 = (abs(s_off) + abs(s2_off) + abs(abs(s_off) - abs(s2_off)))/2
let m3 = (abs(yb_off) + abs(nb_off) + abs(abs(yb_off) - abs(nb_off)))/2
let m4 = (m1 + m2 + abs(m1 - m2))/2
let m5 = (m3 + abs(y_off) + abs(m3 - abs(y_off)))/2
let off_nodes_mv = 1000*(m4 + m5 + abs(m4 - m5))/2
* 100 ns ramp, from the supply's end (0 if settled before it)
meas tran i_final_ramp100n_ua avg inb from=11.3u to=11.45u
meas tran ip_final_ramp100n_ua avg ipb from=11.3u to=11.45u
let ba = abs(inb/i_final_ramp100n_ua - 1)
let bb = abs(ipb/ip_final_ramp100n_ua - 1)
let bm = (ba + bb + abs(ba - bb))/2
meas tran t_setb when bm=0.02 cross=last from=100n to=11.45u
let sb = (t_setb - 200n)*1e9
let settle_ramp100n_ns = (sb + abs(sb))/2
* 10 us ramp, from the supply's end (0 if settled before it)
meas tran i_final_ramp10u_ua avg inc from=11.3u to=11.45u
meas tran ip_final_ramp10u_ua avg ipc from=11.3u to=11.45u
let ca = abs(inc/i_final_ramp10u_ua - 1)
let cb = abs(ipc/ip_final_ramp10u_ua - 1)
let cm = (ca + cb + abs(ca - cb))/2
meas tran t_setc when cm=0.02 cross=last from=100n to=11.45u
let sc = (t_setc - 10.1u)*1e9
let settle_ramp10u_ns = (sc + abs(sc))/2
* final current after each ramp against copy A, worse of sink and source
let rb1 = abs(i_final_ramp100n_ua/i_ua - 1)
let rb2 = abs(ip_final_ramp100n_ua/ip_ua - 1)
let ramp100n_err_pct = 100*(rb1 + rb2 + abs(rb1 - rb2))/2
let rc1 = abs(i_final_ramp10u_ua/i_ua - 1)
let rc2 = abs(ip_final_ramp10u_ua/ip_ua - 1)
let ramp10u_err_pct = 100*(rc1 + rc2 + abs(rc1 - rc2))/2
print i_ua ip_ua supply_ua settle_ns off_ns off_nodes_mv pd_ua
print i_final_ramp100n_ua ip_final_ramp100n_ua settle_ramp100n_ns ramp100n_err_pct
print i_final_ramp10u_ua ip_final_ramp10u_ua settle_ramp10u_ns ramp10u_err_pct
.endc
.end
