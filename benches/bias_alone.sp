bias alone: the drawn bias from power-down release, its lines loaded by both slices as in the macro
.include spice/pdslice.spice
.include spice/predrv.spice
.include spice/pulldown.spice
.include spice/pullup.spice
.include benches/line_probe.spice

* IDEAL SUPPLY AND RAILS: quiet and stack rails on {vdd} and ground
VQ vddq 0 {vdd}
VIO vddio 0 {vdd}

* POWER-DOWN: held high through the operating point, released at 100 ns (3.3 V levels, 0.3 ns edges)
VPD pd 0 PWL(0 {vdd} 100n {vdd} 100.3n 0)
VPDB pdb 0 PWL(0 0 100n 0 100.3n {vdd})

XDUT pd pdb vbn vbp vddq 0 bias

* LOAD: both slices' bias inputs, IN and EN low; each pad on 50 pF past its 10 nH bond
X1 0 0 vbn vbp pg1 pgl1 pad1 vddq 0 vddio 0 pdslice
X2 pg1 pgl1 pad1 vddio 0 pullup
LP1 pad1 load1 10n
CL1 load1 0 50p
X3 0 0 vbn vbp pg2 pgl2 pad2 vddq 0 vddio 0 pdslice
X4 pg2 pgl2 pad2 vddio 0 pullup
LP2 pad2 load2 10n
CL2 load2 0 50p

* PROBE: one unit of each line's mirror
XP vbn vbp vddq 0 line_probe

* the pads float while the pull-down and pull-up are off: start the loads at ground
.ic v(load1)=0 v(load2)=0
.tran 50p 800n
.control
set num_threads=1
save v(vbn) v(vbp) v(pd) i(v.xp.vpn) i(v.xp.vpp)
run
let ivbn = 1e6*i(v.xp.vpn)
let ivbp = 1e6*i(v.xp.vpp)
* final currents: the last 20 ns of the run, 680 ns after release
meas tran ivbn_ua avg ivbn from=780n to=800n
meas tran ivbp_ua avg ivbp from=780n to=800n
* settling: from PD release until both unit currents stay within 2 % of their final values
let en = abs(ivbn/ivbn_ua - 1)
let ep = abs(ivbp/ivbp_ua - 1)
let e = (en + ep + abs(en - ep))/2
meas tran t_set when e=0.02 cross=last from=100n to=800n
let settle_ns = (t_set - 100n)*1e9
print settle_ns ivbn_ua ivbp_ua
wrdata bias_alone.txt v(vbn) v(vbp) v(pd) ivbn ivbp
.endc
.end
