output slice, two pads falling together on one ground bond
.include spice/pdslice.spice

* board supply; both stack grounds share one 10 nH bond, both stack supplies another
VSUP vbrd 0 {vdd}
VAVD vbrd vddp 0
LVD vddp vddio 10n
VAVS vssp 0 0
LVS vssio vssp 10n
VAVQ vbrd vddqp 0
LVQ vddqp vddq 10n
VASQ vssqp 0 0
LSQ vssq vssqp 10n

* pad bonds and loads
LPAD0 pad0 padp0 10n
VAP0 padp0 load0 0
CL0 load0 0 50p
LPAD1 pad1 padp1 10n
VAP1 padp1 load1 0
CL1 load1 0 50p

* stand-in bias, shared by both slices: a sink and a source of {units} unit fingers at IU each, with
* the bias's own 1 pF on each line; two fingers give about the line impedance of the real legs
* (1.5 units), and more fingers shrink the stand-in's own mismatch (--at units=32 for the slice's alone)
.param iu=10u units=2
IBN 0 vbn {units*iu}
XBN vbn vbn vssq vssq sky130_fd_pr__nfet_g5v0d10v5 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XCBN vbn vssq sky130_fd_pr__cap_mim_m3_1 w=22 l=22
IBP vbp 0 {units*iu}
XBP vbp vbp vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w={4*units} l=2 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}
XCBP vddq vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* same data on both pads: 0 1 0 1 0
VIN ins 0 PWL(0 0 10n 0 10.3n {vdd} 30n {vdd} 30.3n 0 50n 0 50.3n {vdd} 70n {vdd} 70.3n 0)
RIN0 ins in0 100
RIN1 ins in1 100
REN vddq en 100

X0 in0 en vbn vbp pg0 pgl0 pad0 vddq vssq vddio vssio pdslice
XU0 pg0 pgl0 pad0 vddio vssio pullup
X1 in1 en vbn vbp pg1 pgl1 pad1 vddq vssq vddio vssio pdslice
XU1 pg1 pgl1 pad1 vddio vssio pullup

.ic v(load0)=0 v(load1)=0
.tran 10p 100n
.control
save v(vbrd) v(load0) v(load1) v(vssio) v(vddio) v(vssq) i(VAVS)
run
meas tran vdd find v(vbrd) at=1n
let v20 = 0.2*vdd
let v80 = 0.8*vdd
meas tran fa0 trig v(load0) val=v80 fall=2 targ v(load0) val=v20 fall=2
meas tran fa1 trig v(load1) val=v80 fall=2 targ v(load1) val=v20 fall=2
meas tran ra0 trig v(load0) val=v20 rise=2 targ v(load0) val=v80 rise=2
let fall0_ns = 1e9*fa0
let fall1_ns = 1e9*fa1
let rise0_ns = 1e9*ra0
* shared ground bounce, die node against board ground, whole record after start-up
meas tran bmax max v(vssio) from=5n to=100n
meas tran bmin min v(vssio) from=5n to=100n
let bounce_pos_mv = 1e3*bmax
let bounce_neg_mv = -1e3*bmin
let bounce_mv = max(bounce_pos_mv, bounce_neg_mv)
* the falling edge alone
meas tran bfmax max v(vssio) from=70n to=95n
meas tran bfmin min v(vssio) from=70n to=95n
let bounce_fall_mv = 1e3*max(bfmax, -bfmin)
meas tran brmax max v(vssio) from=50n to=70n
meas tran brmin min v(vssio) from=50n to=70n
let bounce_rise_mv = 1e3*max(brmax, -brmin)
meas tran qmax max v(vssq) from=5n to=100n
meas tran qmin min v(vssq) from=5n to=100n
let quiet_mv = 1e3*max(qmax, -qmin)
meas tran vu0 min v(load0) from=70n to=95n
let undershoot_mv = -1e3*vu0
print bounce_mv bounce_pos_mv bounce_neg_mv bounce_fall_mv bounce_rise_mv fall0_ns fall1_ns rise0_ns quiet_mv undershoot_mv
wrdata pair_wave.txt v(load0) v(vssio) v(vssq) i(VAVS)
.endc
.end
