ls_3v3_1v8 block bench: delays, VCCD current, Y with A low at every VCCD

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

.csparam chalf={vccd/2}
.csparam vhalf={vdd/2}
.tran 0.05n 22.5u 0 0.2n
.control
set num_threads=1
save aa ya vccb yb yc ae ye i(vca) xb.n xb.p xb.q vccdd yd xd.n xd.p xd.q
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
* A low since the core was lost: Y against VCCD/2 where VCCD is above 0.5 V on its return
let yd_over = v(yd) - v(vccdd)/2
meas tran t_core_back when v(vccdd)=0.5 rise=1
meas tran y_return_margin_v max yd_over from=t_core_back to=1u
* A high: Y against VCCD/2 once VCCD is above 0.9 V
let yc_under = v(vccb)/2 - v(yc)
meas tran y_high_margin_v max yc_under from=11.12u to=11.3u
* the same margins as headroom, positive where Y holds its side of VCCD/2
let y_low_headroom_v = -y_low_margin_v
let y_return_headroom_v = -y_return_margin_v
let y_high_headroom_v = -y_high_margin_v
print delay_rise_ns delay_fall_ns delay_fall_09_ns i_a_high_ua i_a_low_ua y_low_margin_v y_return_margin_v y_high_margin_v
print y_low_headroom_v y_return_headroom_v y_high_headroom_v
set wr_singlescale
set wr_vecnames
wrdata ls_3v3_1v8_tb.txt v(vccb) v(yb) v(yc) v(xb.n) v(xb.p) v(xb.q) v(vccdd) v(yd) v(xd.n) v(xd.p) v(xd.q)
.endc
.end
