# Timing constraints of the control logic, in ps and fF as the ASAP7 Liberty takes them

current_design shudlx_logic

# Clocks at the fastest reference (500 MHz)
# Phase 0 and phase 9 run at the reference rate and clock only the watchdog's Gray counters.
set clk_period 2000
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name phase0_clock -period $clk_period [get_ports phase0_clock]
create_clock -name phase9_clock -period $clk_period [get_ports phase9_clock]
set_clock_uncertainty 20 [all_clocks]

# Port drive and loads
# Loads are the gates each output reaches in the top level (about 0.1 fF a fin, as the library's
# INVx1 input) with the wire along the line: 358 fins on each band bit, 145 on preset, 50 on duty_zero.
set inputs [get_ports {q[*] over under write_enable write_data[*] reset_n}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 50 [get_ports {band[*]}]
set_load 20 [get_ports preset]
set_load 10 [get_ports duty_zero]
set_load 5 [get_ports {override_enable duty_release control[*] status[*]}]

# Port budgets from the mean clock arrival at the registers, once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]

# q follows the rising edge of phase 0's clock, at most 723 ps after ref_clk (band 3 at its window
# bottom), and over and under follow its falling edge, at most 752 ps after half a period. The
# earliest, q at 132 ps (band 0 at ff), is less the logic's own clock tree. Figures are from the
# schematic (note "Logic port timing"), with room for a latch that resolves slowly.
set_input_delay {*}$outside -max 1200 [get_ports {q[*]}]
set_input_delay {*}$outside -max 1800 [get_ports {over under}]
set_input_delay {*}$outside -min 50 [get_ports {q[*] over under}]

# Register writes come from a host interface on ref_clk
set_input_delay {*}$outside -max 1000 [get_ports {write_enable write_data[*]}]
set_input_delay {*}$outside -min 50 [get_ports {write_enable write_data[*]}]

# Line and pump controls settle within half a cycle, ahead of the falling edge of phase 0's clock on
# which the detectors arm, at least 139 ps after half a period and so later than the logic's clock
# tree (under 100 ps). The read-back buses leave the host the same half cycle.
set control_outputs [get_ports {band[*] preset override_enable duty_release duty_zero control[*] status[*]}]
set_output_delay {*}$outside -max 1000 $control_outputs
set_output_delay {*}$outside -min 0 $control_outputs

# Asynchronous reset
# reset_n clears every register at once and is released with no regard to any clock. The bound keeps
# its release within half a reference cycle of every register, and there is no hold check to make.
set_input_delay {*}$outside 0 [get_ports reset_n]
set_max_delay -ignore_clock_latency -from [get_ports reset_n] 1000
set_false_path -hold -from [get_ports reset_n]

# Gray count crossings into ref_clk
# A Gray count read while it changes gives the old or the new count, as long as its bits arrive within
# one count of each other. The bound of a quarter cycle keeps them well inside that, and the two
# falling-edge flops resolve what is left, so there is no hold check to make.
set_max_delay -ignore_clock_latency -from [get_clocks {phase0_clock phase9_clock}] -to [get_clocks ref_clk] 500
set_false_path -hold -from [get_clocks {phase0_clock phase9_clock}] -to [get_clocks ref_clk]
