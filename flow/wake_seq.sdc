current_design wake_seq

# CLOCK: 50 MHz from a kit buffer on VCCD
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE: 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS: kit buffers feed clk, pd and rdy; en drives the EN and not-PD gate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd rdy}]
set_load 0.010 [get_ports en]

# en: no register reads it; settled 4 ns after the clock edge
set_output_delay 0.0 -clock clk [get_ports en]
set_max_delay 4.0 -from [get_clocks clk] -to [get_ports en]

# pd and rdy are asynchronous to clk and reach only the flops' clear pins. At the release every
# flop but the synchroniser's first holds its cleared value, so only that one can go metastable.
# Bound the clear's wire to every flop and, through the clear arc, to en; no removal check.
set_input_delay 0.0 -clock clk [get_ports {pd rdy}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {pd rdy}] -to [all_registers -async_pins]
set_max_delay 5.0 -from [get_ports {pd rdy}] -to [get_ports en]
set_false_path -hold -from [get_ports {pd rdy}]
