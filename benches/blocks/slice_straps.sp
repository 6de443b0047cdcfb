drawn pull-down slice with its straps' resistance lumped in series with PAD and VSSIO (outside CI)
.include spice/pdslice.spice
.include spice/pullup.spice

* BOARD SUPPLY AND BONDS
VSUP vbrd 0 {vdd}
VAVD vbrd vddp 0
LVD vddp vddio 10n
VAVS vssp 0 0
LVS vssio vssp 10n
VAVQ vbrd vddqp 0
LVQ vddqp vddq 10n
VASQ vssqp 0 0
LSQ vssq vssqp 10n

* PAD BOND AND LOAD
LPAD pad padp 10n
VAPD padp load 0
CLOAD load 0 50p

* STAND-IN BIAS
* 10 uA into a unit sink and out of a unit source, as the bias block's legs
IBN 0 vbn 10u
XBN vbn vbn vssq vssq sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp 0 10u
XBP vbp vbp vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DATA
* 50 Mb/s through 100 ohm: 0 1 0 1 0, edges of 0.3 ns
VIN ins 0 PWL(0 0 10n 0 10.3n {vdd} 30n {vdd} 30.3n 0 50n 0 50.3n {vdd} 70n {vdd} 70.3n 0)
RIN ins in 100
REN vddq en 100

* STRAPS (doc/design-notes.md, "The pad's current path"): the drawn PAD and VSSIO straps, end to end;
* the extraction is capacitance only, so their resistance is lumped here
X1 in en vbn vbp pg pgl pads vddq vssq vddio vssios pdslice
RPADS pads pad 1.0
RVSSS vssios vssio 0.9
X2 pg pgl pad vddio vssio pullup

.ic v(load)=0
.tran 10p 90n
.control
set num_threads=1
save v(vbrd) v(load) v(pad) v(in) v(pg) v(pgl) v(x1.ng) v(x1.ngm) v(vssio) v(vssq) i(VAPD)
run
meas tran vdd find v(vbrd) at=1n
let v20 = 0.2*vdd
let v50 = 0.5*vdd
let v80 = 0.8*vdd
* EDGES
meas tran fall1 trig v(load) val=v80 fall=1 targ v(load) val=v20 fall=1
meas tran fall2 trig v(load) val=v80 fall=2 targ v(load) val=v20 fall=2
meas tran rise1 trig v(load) val=v20 rise=1 targ v(load) val=v80 rise=1
meas tran rise2 trig v(load) val=v20 rise=2 targ v(load) val=v80 rise=2
let fall_ns = 1e9*max(fall1, fall2)
let rise_ns = 1e9*max(rise1, rise2)
meas tran tdf trig v(in) val=v50 fall=2 targ v(load) val=v50 fall=2
let tdfall_ns = 1e9*tdf
* PAD CURRENT AND GROUND BOUNCE
let ip = i(VAPD)
let dip = deriv(ip)
meas tran ipf min ip from=70n to=90n
meas tran dfon min dip from=70n to=90n
let ipeak_fall_ma = -1e3*ipf
let di_fall_ma_per_ns = -1e-6*dfon
meas tran vssmax max v(vssio) from=9n to=90n
meas tran vssmin min v(vssio) from=9n to=90n
let bounce_pos_mv = 1e3*vssmax
let bounce_neg_mv = -1e3*vssmin
print fall_ns rise_ns tdfall_ns ipeak_fall_ma di_fall_ma_per_ns bounce_pos_mv bounce_neg_mv
wrdata slice_straps_wave.txt v(load) v(pad) v(in) v(pg) v(pgl) v(x1.ng) v(x1.ngm) v(vssio) v(vssq) i(VAPD)
.endc
.end
