# DESIGN
# One library is read in each run, so the leakage summed is that library's own.
read_liberty $liberty
read_verilog $verilog
link_design icg
create_clock -name clk -period 10 -waveform {0 5} [get_ports CLK]

# INPUT DUTIES
# OpenSTA 3.1.0 refuses an activity on a clock port (Warning 310) and takes the duty of CLK
# from the clock's waveform, which is 0.5 here. set_case_analysis is not used because it
# crashes 3.1.0 on a port that has a clock.
set_power_activity -input_ports [get_ports CLK] -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports GATE] -activity 0.1 -duty $gate_duty
set_power_activity -input_ports [get_ports SCE] -activity 0.1 -duty 0.5

# PIN DUTIES
if {$gclk_duty ne ""} {
    set_power_activity -pins [get_pins gate0/GCLK] -activity 0.1 -duty $gclk_duty
}
if {$m0_duty ne ""} {
    set_power_activity -pins [get_pins gate0/M0] -activity 0.1 -duty $m0_duty
}

# LEAKAGE
# The power debug level prints the duty that OpenSTA gives each when.
sta::set_debug power 2
report_power -instances [get_cells gate0] -digits 9
sta::set_debug power 0
puts "gclk_activity [get_property [get_pins gate0/GCLK] activity]"
report_activity_annotation -report_annotated
