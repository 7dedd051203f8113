# run from the repository: sta -no_init -exit sta/checks.tcl
# LIBERTY lists the Liberty files to read, in order
if {[info exists ::env(LIBERTY)]} {
  set libraries $::env(LIBERTY)
} else {
  set libraries liberty/recoverfit_sg13g2_tt.lib
}
foreach library $libraries {
  read_liberty $library
}
read_verilog sta/cells.v
link_design cells

create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d rst_n set_n scd sce}]
set_output_delay 0 -clock clk [get_ports {q0 q5}]

puts "pulse widths with no transition given"
report_check_types -min_pulse_width -max_count 20 -digits 4

# the clock's own transition times the constraints, the port's input transition the pulse widths
set_clock_transition 0.0186 [get_clocks clk]
set_input_transition 0.0186 [all_inputs]

puts "pulse widths at 0.0186 ns"
report_check_types -min_pulse_width -max_count 20 -digits 4
foreach pin {dfrbp_1/RESET_B sdfbbp_1/RESET_B sdfbbp_1/SET_B sdfbbp_1/SCE} {
  report_checks -to $pin -path_delay min_max -format end -digits 4
}
report_checks -to [get_ports {q0 q5}] -format end -digits 4

puts "clocks on the reset and set nets"
create_clock -name reset -period 4 [get_ports rst_n]
create_clock -name set -period 4 -waveform {1 3} [get_ports set_n]
set_clock_transition 0.0186 [get_clocks {reset set}]
report_checks -to sdfbbp_1/SET_B -path_delay min_max -format end -digits 4
report_check_types -min_pulse_width -max_count 20 -digits 4
