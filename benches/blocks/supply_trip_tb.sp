supply_ok trips over mismatch: one monitor enabled on a slow ramp of VDDIO_Q, 0 to 3.6 V and back

* VDDIO_Q ramps from 0 to 0.6 V over the corner's supply (3.6 V at 3.0 V) in 40 us (about
* 0.09 V/us, slow against the 40 ns deglitch), holds, and falls back to 1.6 V in 22 us; PDB
* follows the supply, so the monitor is enabled throughout
VDQ vdq 0 pwl(0 0 40u {vdd+0.6} 42u {vdd+0.6} 64u 1.6)
BPDB pdb 0 v = v(vdq)
XDUT pdb rdyh vdq 0 supply_ok
* its load in the macro: the down-shifter and 20 fF of wire
VCC vccd 0 {vccd}
XLS rdyh rdy vccd 0 ls_3v3_1v8
CW rdyh 0 20f
CY rdy 0 10f

.tran 10n 64u 0 20n
.control
set num_threads=1
save vdq rdyh rdy
run
* the supply where RDYH crosses half of it, rising and falling (above 0.5 V, where the
* unpowered monitor's output is not yet defined)
let u = v(rdyh) - 0.5 * v(vdq) - 10 * (v(vdq) lt 0.5)
meas tran trip_rise_v find v(vdq) when u=0 rise=1
meas tran trip_fall_v find v(vdq) when u=0 td=42u fall=1
print trip_rise_v trip_fall_v
set wr_singlescale
set wr_vecnames
wrdata supply_trip_tb.txt v(vdq) v(rdyh) v(rdy)
.endc
.end
