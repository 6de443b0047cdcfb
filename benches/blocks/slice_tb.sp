output slice, one pad: pdslice + pullup, package, 50 pF load
.include spice/pdslice.spice

* board supply and bonds, each behind a 0 V ammeter
VSUP vbrd 0 {vdd}
VAVD vbrd vddp 0
.param lbond=10n
LVD vddp vddio 10n
VAVS vssp 0 0
LVS vssio vssp {lbond}
VAVQ vbrd vddqp 0
LVQ vddqp vddq 10n
VASQ vssqp 0 0
LSQ vssq vssqp 10n

* pad bond and load
LPAD pad padp {lbond}
VAPD padp load 0
CLOAD load 0 50p

* stand-in bias: a sink and a source of {units} unit fingers at IU each, with
* the bias's own 1 pF on each line; two fingers give about the line impedance of the real legs
* (1.5 units), and more fingers shrink the stand-in's own mismatch (--at units=32 for the slice's alone)
.param iu=10u units=2
* the stand-in's current as a voltage, for the static-current figures
VIU ibias 0 {units*iu}
IBN 0 vbn {units*iu}
XBN vbn vbn vssq vssq sky130_fd_pr__nfet_g5v0d10v5 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XCBN vbn vssq sky130_fd_pr__cap_mim_m3_1 w=22 l=22
IBP vbp 0 {units*iu}
XBP vbp vbp vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w={4*units} l=2 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}
XCBP vddq vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* data at 50 Mb/s through 100 ohm: 0 1 0 1 0 1 1 1 0 0 0
VIN ins 0 PWL(0 0 10n 0 10.3n {vdd} 30n {vdd} 30.3n 0 50n 0 50.3n {vdd} 70n {vdd} 70.3n 0
+ 90n 0 90.3n {vdd} 150n {vdd} 150.3n 0)
RIN ins in 100
REN vddq en 100

X1 in en vbn vbp pg pgl pad vddq vssq vddio vssio pdslice
X2 pg pgl pad vddio vssio pullup

* crowbar integrand: both stacks conducting, min of the two stack pin currents
BCB cbx 0 V = u(v(vddio)-min(v(pg),v(pgl))-0.4) * u(max(v(x1.ng),v(x1.ngm))-v(vssio)-0.4) * max(0, min(i(VAVD), i(VAVS)))

.ic v(load)=0
.tran 10p 200n
.control
save v(ibias) v(vbn) v(vbp) v(vbrd) v(load) v(pad) v(pg) v(pgl) v(x1.ng) v(x1.ngm) v(vbn) v(vbp) v(vddio) v(vssio) v(vssq) v(vddq) v(in) v(cbx) i(VAVD) i(VAVS) i(VAVQ) i(VAPD)
run
meas tran vdd find v(vbrd) at=1n
let v20 = 0.2*vdd
let v50 = 0.5*vdd
let v80 = 0.8*vdd
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let v110 = 1.1*vdd
let vm10 = -0.1*vdd
* edges, second of each for fall_ns and rise_ns
meas tran fall1 trig v(load) val=v80 fall=1 targ v(load) val=v20 fall=1
meas tran fall2 trig v(load) val=v80 fall=2 targ v(load) val=v20 fall=2
meas tran rise1 trig v(load) val=v20 rise=1 targ v(load) val=v80 rise=1
meas tran rise2 trig v(load) val=v20 rise=2 targ v(load) val=v80 rise=2
let fall_ns = 1e9*max(fall1, fall2)
let rise_ns = 1e9*max(rise1, rise2)
* delays from IN (50 %) to load (50 %)
meas tran tdf trig v(in) val=v50 fall=2 targ v(load) val=v50 fall=2
meas tran tdr trig v(in) val=v50 rise=2 targ v(load) val=v50 rise=2
let tdfall_ns = 1e9*tdf
let tdrise_ns = 1e9*tdr
* pad current and its slope
let ip = i(VAPD)
let dip = deriv(ip)
meas tran ipf min ip from=70n to=90n
meas tran ipr max ip from=50n to=70n
meas tran dfon min dip from=70n to=90n
meas tran dfland max dip from=70n to=90n
meas tran dron max dip from=50n to=70n
meas tran drland min dip from=50n to=70n
let ipeak_fall_ma = -1e3*ipf
let ipeak_rise_ma = 1e3*ipr
let di_fall_ma_per_ns = -1e-6*dfon
let di_fall_land_ma_per_ns = 1e-6*dfland
let di_rise_ma_per_ns = 1e-6*dron
let di_rise_land_ma_per_ns = -1e-6*drland
* crowbar charge per edge
meas tran qcf integ v(cbx) from=69n to=89n
meas tran qcr integ v(cbx) from=49n to=69n
let crowbar_fall_pc = 1e12*qcf
let crowbar_rise_pc = 1e12*qcr
let crowbar_pc = max(crowbar_fall_pc, crowbar_rise_pc)
* settling after the 50 % crossing
meas tran t50f when v(load)=v50 fall=2
meas tran t50r when v(load)=v50 rise=2
let errf = abs(v(load))
let errr = abs(v(load) - vdd)
* not settled within the bit reads as the bit's end
let tsf = 90n
let tsr = 70n
meas tran tsf when errf=v10 cross=last from=70n to=89.9n
meas tran tsr when errr=v10 cross=last from=50n to=69.9n
let settle_fall_ns = 1e9*(tsf - t50f)
let settle_rise_ns = 1e9*(tsr - t50r)
let settle_ns = max(settle_fall_ns, settle_rise_ns)
meas tran vundr min v(load) from=70n to=90n
meas tran vover max v(load) from=50n to=70n
let undershoot_mv = -1e3*vundr
let overshoot_mv = 1e3*(vover - vdd)
* static supply current (VDDIO and VDDIO_Q), pad high then low
let isup = i(VAVD) + i(VAVQ)
meas tran ihi avg isup from=135n to=150n
meas tran ilo avg isup from=185n to=200n
* less the stand-in's VBP source, which draws from VDDIO_Q
meas tran ibp find v(ibias) at=1n
let istat_high_ua = 1e6*(ihi - ibp)
let istat_low_ua = 1e6*(ilo - ibp)
* bias line kick, against its own quiet rail
let vbnq = v(vbn) - v(vssq)
let vbpq = v(vddq) - v(vbp)
meas tran vbn0 find vbnq at=9n
meas tran vbp0 find vbpq at=9n
meas tran vbnmax max vbnq from=9n to=200n
meas tran vbnmin min vbnq from=9n to=200n
meas tran vbpmax max vbpq from=9n to=200n
meas tran vbpmin min vbpq from=9n to=200n
let kick_vbn_mv = 1e3*max(vbnmax - vbn0, vbn0 - vbnmin)
let kick_vbp_mv = 1e3*max(vbpmax - vbp0, vbp0 - vbpmin)
let kick_mv = max(kick_vbn_mv, kick_vbp_mv)
* quiet rails
meas tran vsqmax max v(vssq) from=9n to=200n
meas tran vsqmin min v(vssq) from=9n to=200n
let quiet_mv = 1e3*max(vsqmax, -vsqmin)
meas tran vssmax max v(vssio) from=9n to=200n
meas tran vssmin min v(vssio) from=9n to=200n
let bounce_pos_mv = 1e3*vssmax
let bounce_neg_mv = -1e3*vssmin
print fall_ns rise_ns tdfall_ns tdrise_ns ipeak_fall_ma ipeak_rise_ma di_fall_ma_per_ns di_fall_land_ma_per_ns di_rise_ma_per_ns di_rise_land_ma_per_ns
print crowbar_pc crowbar_fall_pc crowbar_rise_pc settle_ns settle_fall_ns settle_rise_ns undershoot_mv overshoot_mv
print istat_high_ua istat_low_ua kick_mv kick_vbn_mv kick_vbp_mv quiet_mv bounce_pos_mv bounce_neg_mv
wrdata slice_wave.txt v(load) v(pad) v(pg) v(pgl) v(x1.ng) v(x1.ngm) i(VAPD) v(vbn) v(vbp) v(vssio) v(vbn) v(vbp) v(vssq) v(vddq)
.endc
.end
