ls_3v3_1v8 block bench: delays, VCCD current, Y with A low at every VCCD and on every return

* A: 3.3 V pulses at full VCCD
VDQ vddq 0 {vdd}
VCA vcca 0 {vccd}
VA aa 0 pwl(0 0 100n 0 100.5n {vdd} 200n {vdd} 200.5n 0)
XA aa ya vcca 0 ls_3v3_1v8
CYA ya 0 10f

* B: A low, VCCD ramps 0 to full in 10 us, dips to 0.9 V, falls to 0 in 10 us, then rises in 50 ns
VCB vccb 0 pwl(0 0 10u {vccd} 11u {vccd} 11.1u 0.9 11.3u 0.9 11.4u {vccd} 12u {vccd} 22u 0 22.1u 0 22.15u {vccd})
XB 0 yb vccb 0 ls_3v3_1v8
CYB yb 0 10f

* D: the core lost with A high, A falling while VCCD is 0, then VCCD back in 50 ns
VCD vccdd 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 450n {vccd})
VAD ad 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
XD ad yd vccdd 0 ls_3v3_1v8
CYD yd 0 10f

* E: A falls with VCCD held at 0.9 V (a core dip while the power-down shifter drops RDYH)
VCE vcce 0 0.9
VAE ae 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
XE ae ye vcce 0 ls_3v3_1v8
CYE ye 0 10f

* C: A high, the same VCCD
XC vddq yc vccb 0 ls_3v3_1v8
CYC yc 0 10f

* RETURNS OF VCCD. Y is loaded by a kit buffer on the same VCCD, as RDY is in the macro: its
* input gates couple Y to VCCD, and it has no 10 fF to ground. VCCD falls from full to 0 in 50 ns
* at 100 ns, stays at 0 until 400 ns, then returns in 20 ns, 50 ns, 500 ns, 2 us or 10 us.
VR1 vr1 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 420n {vccd})
VR2 vr2 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 450n {vccd})
VR3 vr3 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 900n {vccd})
VR4 vr4 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 2.4u {vccd})
VR5 vr5 0 pwl(0 {vccd} 100n {vccd} 150n 0 400n 0 10.4u {vccd})
* Rn: A high until 200 ns, falling while VCCD is 0, so the cell keeps its A-high state through
* the loss (rdy_slow_core_return)
VAR ar 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
XR1 ar yr1 vr1 0 ls_3v3_1v8
XR2 ar yr2 vr2 0 ls_3v3_1v8
XR3 ar yr3 vr3 0 ls_3v3_1v8
XR4 ar yr4 vr4 0 ls_3v3_1v8
XR5 ar yr5 vr5 0 ls_3v3_1v8
XBR1 yr1 0 0 vr1 vr1 br1 sky130_fd_sc_hd__buf_2
XBR2 yr2 0 0 vr2 vr2 br2 sky130_fd_sc_hd__buf_2
XBR3 yr3 0 0 vr3 vr3 br3 sky130_fd_sc_hd__buf_2
XBR4 yr4 0 0 vr4 vr4 br4 sky130_fd_sc_hd__buf_2
XBR5 yr5 0 0 vr5 vr5 br5 sky130_fd_sc_hd__buf_2
* Ln: A low throughout
XL1 0 yl1 vr1 0 ls_3v3_1v8
XL2 0 yl2 vr2 0 ls_3v3_1v8
XL3 0 yl3 vr3 0 ls_3v3_1v8
XL4 0 yl4 vr4 0 ls_3v3_1v8
XL5 0 yl5 vr5 0 ls_3v3_1v8
XBL1 yl1 0 0 vr1 vr1 bl1 sky130_fd_sc_hd__buf_2
XBL2 yl2 0 0 vr2 vr2 bl2 sky130_fd_sc_hd__buf_2
XBL3 yl3 0 0 vr3 vr3 bl3 sky130_fd_sc_hd__buf_2
XBL4 yl4 0 0 vr4 vr4 bl4 sky130_fd_sc_hd__buf_2
XBL5 yl5 0 0 vr5 vr5 bl5 sky130_fd_sc_hd__buf_2
* Fn: A falls exactly as VCCD reaches 0 (150 ns), VCCD back in 50 ns or 500 ns, as RDYH in
* pe_vccd_dip0 (rdy_stuck_vccd_dip0)
VAF af 0 pwl(0 {vdd} 150n {vdd} 150.5n 0)
XF2 af yf2 vr2 0 ls_3v3_1v8
XF3 af yf3 vr3 0 ls_3v3_1v8
XBF2 yf2 0 0 vr2 vr2 bf2 sky130_fd_sc_hd__buf_2
XBF3 yf3 0 0 vr3 vr3 bf3 sky130_fd_sc_hd__buf_2
* Hn: A high throughout, VCCD back in 50 ns or 10 us: Y must follow VCCD up
XH2 vddq yh2 vr2 0 ls_3v3_1v8
XH5 vddq yh5 vr5 0 ls_3v3_1v8
XBH2 yh2 0 0 vr2 vr2 bh2 sky130_fd_sc_hd__buf_2
XBH5 yh5 0 0 vr5 vr5 bh5 sky130_fd_sc_hd__buf_2

.csparam chalf={vccd/2}
.csparam vhalf={vdd/2}
.tran 0.05n 22.5u 0 0.2n
.control
set num_threads=1
save aa ya vccb yb yc ae ye i(vca) xb.n xb.p xb.q vccdd yd xd.n xd.p xd.q
+ vr1 vr2 vr3 vr4 vr5 yr1 yr2 yr3 yr4 yr5 yl1 yl2 yl3 yl4 yl5 yf2 yf3 yh2 yh5
+ xr1.n xr1.p xr1.q xr3.n xr3.p xr3.q xl1.n xl1.p xl1.q xf2.n xf2.p xf2.q xf3.n xf3.p xf3.q
run
meas tran t_ar when v(aa)=vhalf rise=1
meas tran t_yr when v(ya)=chalf rise=1
meas tran t_af when v(aa)=vhalf fall=1
meas tran t_yf when v(ya)=chalf fall=1
let delay_rise_ns = (t_yr - t_ar)*1e9
let delay_fall_ns = (t_yf - t_af)*1e9
meas tran ihi avg i(vca) from=150n to=195n
meas tran ilo avg i(vca) from=250n to=295n
let i_a_high_ua = -ihi*1e6
let i_a_low_ua = -ilo*1e6
meas tran t_ae when v(ae)=vhalf fall=1
meas tran t_ye when v(ye)=0.45 fall=1
let delay_fall_09_ns = (t_ye - t_ae)*1e9
* A low: Y against VCCD/2 wherever VCCD is above 0.5 V (below it no core gate switches), the
* worst over ramp, dip and fall
let yb_over = v(yb) - v(vccb)/2 - 10 * (v(vccb) lt 0.5)
meas tran y_low_margin_v max yb_over from=10n to=22.5u
* A low as VCCD returns: Y against VCCD/2 where VCCD is above 0.5 V, up to 500 ns after the
* return; each case's margin, then the worst of D and the returns
let yd_over = v(yd) - v(vccdd)/2
meas tran t_core_back when v(vccdd)=0.5 rise=1
meas tran ret_d_margin_v max yd_over from=t_core_back to=1u
let o_r1 = v(yr1) - v(vr1)/2 - 10 * (v(vr1) lt 0.5)
let o_r2 = v(yr2) - v(vr2)/2 - 10 * (v(vr2) lt 0.5)
let o_r3 = v(yr3) - v(vr3)/2 - 10 * (v(vr3) lt 0.5)
let o_r4 = v(yr4) - v(vr4)/2 - 10 * (v(vr4) lt 0.5)
let o_r5 = v(yr5) - v(vr5)/2 - 10 * (v(vr5) lt 0.5)
let o_l1 = v(yl1) - v(vr1)/2 - 10 * (v(vr1) lt 0.5)
let o_l2 = v(yl2) - v(vr2)/2 - 10 * (v(vr2) lt 0.5)
let o_l3 = v(yl3) - v(vr3)/2 - 10 * (v(vr3) lt 0.5)
let o_l4 = v(yl4) - v(vr4)/2 - 10 * (v(vr4) lt 0.5)
let o_l5 = v(yl5) - v(vr5)/2 - 10 * (v(vr5) lt 0.5)
let o_f2 = v(yf2) - v(vr2)/2 - 10 * (v(vr2) lt 0.5)
let o_f3 = v(yf3) - v(vr3)/2 - 10 * (v(vr3) lt 0.5)
meas tran ret_a20n_margin_v max o_r1 from=400n to=920n
meas tran ret_a50n_margin_v max o_r2 from=400n to=950n
meas tran ret_a500n_margin_v max o_r3 from=400n to=1.4u
meas tran ret_a2u_margin_v max o_r4 from=400n to=2.9u
meas tran ret_a10u_margin_v max o_r5 from=400n to=10.9u
meas tran ret_l20n_margin_v max o_l1 from=400n to=920n
meas tran ret_l50n_margin_v max o_l2 from=400n to=950n
meas tran ret_l500n_margin_v max o_l3 from=400n to=1.4u
meas tran ret_l2u_margin_v max o_l4 from=400n to=2.9u
meas tran ret_l10u_margin_v max o_l5 from=400n to=10.9u
meas tran ret_f50n_margin_v max o_f2 from=400n to=950n
meas tran ret_f500n_margin_v max o_f3 from=400n to=1.4u
let rm = vector(13)
let rm[0] = ret_d_margin_v
let rm[1] = ret_a20n_margin_v
let rm[2] = ret_a50n_margin_v
let rm[3] = ret_a500n_margin_v
let rm[4] = ret_a2u_margin_v
let rm[5] = ret_a10u_margin_v
let rm[6] = ret_l20n_margin_v
let rm[7] = ret_l50n_margin_v
let rm[8] = ret_l500n_margin_v
let rm[9] = ret_l2u_margin_v
let rm[10] = ret_l10u_margin_v
let rm[11] = ret_f50n_margin_v
let rm[12] = ret_f500n_margin_v
let y_return_margin_v = vecmax(rm)
* A high: Y against VCCD/2 once VCCD is above 0.9 V
let yc_under = v(vccb)/2 - v(yc)
meas tran y_high_margin_v max yc_under from=11.12u to=11.3u
* A high as VCCD returns: Y against VCCD/2 from VCCD passing 0.9 V to 500 ns after the return
meas tran t_h2 when v(vr2)=0.9 rise=1
meas tran t_h5 when v(vr5)=0.9 rise=1
let o_h2 = v(vr2)/2 - v(yh2)
let o_h5 = v(vr5)/2 - v(yh5)
meas tran ret_h50n_margin_v max o_h2 from=t_h2 to=950n
meas tran ret_h10u_margin_v max o_h5 from=t_h5 to=10.9u
* the same margins as headroom, positive where Y holds its side of VCCD/2
let y_low_headroom_v = -y_low_margin_v
let y_return_headroom_v = -y_return_margin_v
let y_high_headroom_v = -y_high_margin_v
print delay_rise_ns delay_fall_ns delay_fall_09_ns i_a_high_ua i_a_low_ua y_low_margin_v y_return_margin_v y_high_margin_v
let ret_d_headroom_v = -ret_d_margin_v
let ret_a20n_headroom_v = -ret_a20n_margin_v
let ret_a50n_headroom_v = -ret_a50n_margin_v
let ret_a500n_headroom_v = -ret_a500n_margin_v
let ret_a2u_headroom_v = -ret_a2u_margin_v
let ret_a10u_headroom_v = -ret_a10u_margin_v
let ret_l20n_headroom_v = -ret_l20n_margin_v
let ret_l50n_headroom_v = -ret_l50n_margin_v
let ret_l500n_headroom_v = -ret_l500n_margin_v
let ret_l2u_headroom_v = -ret_l2u_margin_v
let ret_l10u_headroom_v = -ret_l10u_margin_v
let ret_f50n_headroom_v = -ret_f50n_margin_v
let ret_f500n_headroom_v = -ret_f500n_margin_v
let ret_h50n_headroom_v = -ret_h50n_margin_v
let ret_h10u_headroom_v = -ret_h10u_margin_v
print y_low_headroom_v y_return_headroom_v y_high_headroom_v
print ret_d_headroom_v ret_a20n_headroom_v ret_a50n_headroom_v ret_a500n_headroom_v ret_a2u_headroom_v ret_a10u_headroom_v
print ret_l20n_headroom_v ret_l50n_headroom_v ret_l500n_headroom_v ret_l2u_headroom_v ret_l10u_headroom_v
print ret_f50n_headroom_v ret_f500n_headroom_v ret_h50n_headroom_v ret_h10u_headroom_v
set wr_singlescale
set wr_vecnames
wrdata ls_3v3_1v8_tb.txt v(vccb) v(yb) v(yc) v(xb.n) v(xb.p) v(xb.q) v(vccdd) v(yd) v(xd.n) v(xd.p) v(xd.q)
+ v(vr1) v(vr2) v(vr3) v(yr1) v(yr3) v(yl1) v(yf2) v(yf3) v(yh2) v(xr1.n) v(xr1.p) v(xr1.q)
+ v(xr3.n) v(xr3.p) v(xr3.q) v(xl1.n) v(xl1.p) v(xl1.q) v(xf2.n) v(xf2.p) v(xf2.q) v(xf3.n) v(xf3.p) v(xf3.q)
.endc
.end
