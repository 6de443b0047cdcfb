drawn pull-up driven by the schematic pre-driver, one pad's package, 50 pF load
.include spice/pdslice.spice
.include spice/predrv.spice
.include spice/pulldown.spice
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

* the slice (pre-driver and pull-down) as schematic; the pull-up under test
X1 in en vbn vbp pg pgl pad vddq vssq vddio vssio pdslice
X2 pg pgl pad vddio vssio pullup

.ic v(load)=0
.tran 10p 90n
.control
set num_threads=1
save v(vbrd) v(load) v(pad) v(pg) v(pgl) i(VAPD)
run
meas tran vdd find v(vbrd) at=1n
let v20 = 0.2*vdd
let v80 = 0.8*vdd
* EDGES: both rises, the worse one judged
meas tran rise1 trig v(load) val=v20 rise=1 targ v(load) val=v80 rise=1
meas tran rise2 trig v(load) val=v20 rise=2 targ v(load) val=v80 rise=2
let rise_ns = 1e9*max(rise1, rise2)
* PAD CURRENT: peak into the load over both rises (10-30 ns, 50-70 ns)
let ip = i(VAPD)
meas tran ipr1 max ip from=10n to=30n
meas tran ipr2 max ip from=50n to=70n
let ipeak_rise_ma = 1e3*max(ipr1, ipr2)
print rise_ns ipeak_rise_ma
.endc
.end
