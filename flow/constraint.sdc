# ==============================================================================
# constraint.sdc : align timing at 5 MS/s
# ==============================================================================
current_design align

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 200.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set odd_digits  [get_ports {dh[0] dl[0] dh[2] dl[2] dh[4] dl[4] flash[*]}]
set even_digits [get_ports {dh[1] dl[1] dh[3] dl[3] dh[5] dl[5]}]
set outputs     [get_ports {code[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]                     ;# microcontroller clock tree
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {dh[*] dl[*] flash[*] pd}] ;# decision latch buffers
set_load 0.05 $outputs                                                                          ;# bus wiring to the register
set_max_transition 1.0 [current_design]                                                         ;# two thirds of Liberty's 1.5 ns

# Odd stages and the flash decide after the falling edge (flash strobed 10 ns after it, 5 ns decision)
set_input_delay -clock clk -clock_fall -max 20.0 $odd_digits
set_input_delay -clock clk -clock_fall -min 0.0  $odd_digits

# Even stages decide after the rising edge, with the same 5 ns decision
set_input_delay -clock clk -max 20.0 $even_digits
set_input_delay -clock clk -min 0.0  $even_digits

# Receiving microcontroller register on the rising edge, 20 ns of its own wiring and setup
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# ------------------------------------------------------------------------------
# Power-down release
# ------------------------------------------------------------------------------
# pd is static and asynchronous, and align passes its release through two flops on each clock
# edge. Only pd itself is cut, so the synchronisers' outputs to the reset pins stay timed by
# recovery and removal checks. The input delay on pd only keeps check_setup quiet.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]
set ::sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
