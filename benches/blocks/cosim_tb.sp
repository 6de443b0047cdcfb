wake_seq under d_cosim (Icarus): wake-up time and restart on a short power-down pulse

.param hold=12
.param tclk=20n
VCC vccd 0 {vccd}

* 50 MHz clock and power-down, through kit buffers on VCCD
VCLK clk0 0 pulse(0 {vccd} 5n 100p 100p {tclk/2-100p} {tclk})
XBC clk0 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
* release at 100 ns, power down at 600 ns, release at 700 ns, 5 ns pulse at 800 ns
VPD pd0 0 pwl(0 {vccd} 100.3n {vccd} 100.4n 0 600.3n 0 600.4n {vccd} 700.3n {vccd} 700.4n 0
+ 800.3n 0 800.4n {vccd} 805.3n {vccd} 805.4n 0)
XBP pd0 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2

* bridges: one threshold at mid-rail (no unknown band, so no false clock edge), 10 ps delays
.model adcb adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)
* rdy held high: this bench runs the power-down path alone
AADC [clk pd vccd] [dclk dpd drdy] adcb
.model seq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq"] delay=10p)
ASEQ [dclk dpd drdy] [den] seq
* 100 ps edges into the output buffer
.model dacb dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=100p t_fall=100p)
ADAC [den] [en0] dacb
XBE en0 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
* enable gate input plus est. wire load
CEN en 0 10f

.csparam chalf={vccd/2}
.csparam cyc={tclk*1e9}
.csparam nhold={hold}
.tran 20p 1300n
.control
set num_threads=1
save clk pd en
run
meas tran en_pd_v find v(en) at=90n
meas tran t_rel1 when v(pd)=chalf fall=1
meas tran t_en1 when v(en)=chalf rise=1
meas tran t_pd2 when v(pd)=chalf rise=1
meas tran t_off1 when v(en)=chalf fall=1
meas tran t_rel3 when v(pd)=chalf fall=3
meas tran t_en2 when v(en)=chalf rise=2
let wake_en_ns = (t_en1 - t_rel1)*1e9
let wake_cycles = wake_en_ns/cyc
let wake_ok = abs(wake_cycles - (2 + nhold)) lt 1
let en_off_ns = (t_off1 - t_pd2)*1e9
let restart_en_ns = (t_en2 - t_rel3)*1e9
let restart_cycles = restart_en_ns/cyc
let restart_ok = abs(restart_cycles - (2 + nhold)) lt 1
let en_in_pd_v = en_pd_v
print wake_en_ns wake_cycles wake_ok en_off_ns restart_en_ns restart_cycles restart_ok en_in_pd_v
.endc
.end
