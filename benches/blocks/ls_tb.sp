level shifters ls_1v8_3v3 and ls_1v8_3v3_safe: delay, skew, static current, ground offset, VCCD absent

* rails: VDDIO_Q ramps first with VCCD absent, then VCCD up, then down;
* then the other order: VDDIO_Q off, VCCD up with A high, VDDIO_Q up
VDDQP vddq_p 0 pwl(0 0 1u {vdd} 2.8u {vdd} 3u 0 3.3u 0 4.3u {vdd})
VDDQS vddq_s 0 pwl(0 0 1u {vdd} 2.8u {vdd} 3u 0 3.3u 0 4.3u {vdd})
VCC vccd 0 pwl(0 0 1.3u 0 1.5u {vccd} 2.3u {vccd} 2.5u 0 3.1u 0 3.2u {vccd})
* VSSIO_Q 0.3 V off VSSD, both signs, with A high then A low
VSSQ vssq 0 pwl(0 0 1830n 0 1831n 0.3 1840n 0.3 1841n -0.3 1855n -0.3 1856n 0
+ 1890n 0 1891n 0.3 1900n 0.3 1901n -0.3 1915n -0.3 1916n 0)

* A through kit buffers on VCCD
VIN ain 0 pwl(0 0 1700n 0 1700.1n {vccd} 1760n {vccd} 1760.1n 0 1820n 0 1820.1n {vccd}
+ 1880n {vccd} 1880.1n 0 1940n 0 1940.1n {vccd})
XBP ain 0 0 vccd vccd a_p sky130_fd_sc_hd__buf_2
XBS ain 0 0 vccd vccd a_s sky130_fd_sc_hd__buf_2

XP a_p y_p yb_p vccd 0 vddq_p vssq ls_1v8_3v3
XS a_s y_s yb_s vccd 0 vddq_s vssq ls_1v8_3v3_safe

* loads: pre-driver input 50 fF plus est. wire load 20 fF on Y; YB spare
CYP y_p vssq 70f
CYBP yb_p vssq 20f
CYS y_s vssq 70f
CYBS yb_s vssq 20f

.csparam vhalf={vdd/2}
.csparam chalf={vccd/2}
.tran 50p 4.6u
.control
set num_threads=1
save a_p a_s y_p y_s vssq vccd xs.abs i(vddqp) i(vddqs)
run
* plain shifter
meas tran tr_p trig v(a_p) val=chalf td=1650n rise=1 targ v(y_p) val=vhalf td=1650n rise=1
meas tran tf_p trig v(a_p) val=chalf td=1650n fall=1 targ v(y_p) val=vhalf td=1650n fall=1
meas tran ihi_p avg i(vddqp) from=1730n to=1758n
meas tran ilo_p avg i(vddqp) from=1790n to=1818n
let yp = v(y_p) - v(vssq)
meas tran yhi_p min yp from=1825n to=1878n
meas tran ioh_p avg i(vddqp) from=1846n to=1854n
meas tran iol_p avg i(vddqp) from=1906n to=1914n
meas tran yfirst_p find v(y_p) at=4.5u
meas tran ylo_p max yp from=1885n to=1938n
* safe shifter
meas tran tr_s trig v(a_s) val=chalf td=1650n rise=1 targ v(y_s) val=vhalf td=1650n rise=1
meas tran tf_s trig v(a_s) val=chalf td=1650n fall=1 targ v(y_s) val=vhalf td=1650n fall=1
meas tran ihi_s avg i(vddqs) from=1730n to=1758n
meas tran ilo_s avg i(vddqs) from=1790n to=1818n
meas tran iabs_s avg i(vddqs) from=1200n to=1290n
meas tran ioff_s avg i(vddqs) from=2650n to=2790n
let ys = v(y_s) - v(vssq)
meas tran yhi_s min ys from=1825n to=1878n
meas tran ylo_s max ys from=1885n to=1938n
meas tran yramp_s max v(y_s) from=0 to=1290n
meas tran yabs_s find v(y_s) at=1290n
meas tran abs_abs find v(xs.abs) at=1290n
meas tran abs_on find v(xs.abs) at=2000n
meas tran abs_off find v(xs.abs) at=2790n
meas tran yoff_s find v(y_s) at=2790n
meas tran yfirst_s find v(y_s) at=4.5u
meas tran trip_up find v(vccd) when v(xs.abs)=vhalf td=1300n fall=1
meas tran trip_dn find v(vccd) when v(xs.abs)=vhalf td=2300n rise=1
meas tran t_dn when v(xs.abs)=vhalf td=2300n rise=1
let delay_rise_ns = tr_p*1e9
let delay_fall_ns = tf_p*1e9
let skew_ns = abs(tr_p-tf_p)*1e9
let i_a_high_ua = -ihi_p*1e6
let i_a_low_ua = -ilo_p*1e6
let y_high_offset_min_v = yhi_p
let y_low_offset_max_v = ylo_p
let i_offset_a_high_ua = -ioh_p*1e6
let i_offset_a_low_ua = -iol_p*1e6
let y_vccd_first_v = yfirst_p
let safe_delay_rise_ns = tr_s*1e9
let safe_delay_fall_ns = tf_s*1e9
let safe_skew_ns = abs(tr_s-tf_s)*1e9
let safe_i_a_high_ua = -ihi_s*1e6
let safe_i_a_low_ua = -ilo_s*1e6
let safe_i_vccd_absent_ua = -iabs_s*1e6
let safe_i_vccd_off_ua = -ioff_s*1e6
let safe_y_high_offset_min_v = yhi_s
let safe_y_low_offset_max_v = ylo_s
let y_vccd_absent_v = yabs_s
let y_ramp_max_v = yramp_s
let y_vccd_off_v = yoff_s
let safe_y_vccd_first_v = yfirst_s
let det_absent_v = abs_abs
let det_present_v = abs_on
let det_off_v = abs_off
let vccd_trip_up_v = trip_up
let vccd_trip_down_v = trip_dn
let force_after_vccd_ns = (t_dn - 2.3u)*1e9
print delay_rise_ns delay_fall_ns skew_ns i_a_high_ua i_a_low_ua y_high_offset_min_v y_low_offset_max_v
print i_offset_a_high_ua i_offset_a_low_ua y_vccd_first_v safe_y_vccd_first_v
print safe_delay_rise_ns safe_delay_fall_ns safe_skew_ns safe_i_a_high_ua safe_i_a_low_ua
print safe_y_high_offset_min_v safe_y_low_offset_max_v safe_i_vccd_absent_ua safe_i_vccd_off_ua
print y_vccd_absent_v y_ramp_max_v y_vccd_off_v det_absent_v det_present_v det_off_v vccd_trip_up_v vccd_trip_down_v force_after_vccd_ns
.endc
.end
