# FILES
# Run from the repository root. LEAKWATCH_LIB names another written file.
set kit_lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set own_lib build/lib/characterised/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib
if {[info exists env(LEAKWATCH_LIB)]} {
  set own_lib $env(LEAKWATCH_LIB)
}

# DESIGN
set channel [file tempfile verilog kit_timing.v]
puts $channel {module kit_timing (clk, rst_n, gate_n, a, b, d, y, q_latch, q_flop);
  input clk, rst_n, gate_n, a, b, d;
  output y, q_latch, q_flop;
  wire a_n;
  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(a_n));
  sky130_fd_sc_hd__nand2_1 gate (.A(a_n), .B(b), .Y(y));
  sky130_fd_sc_hd__dlxtn_2 latch (.D(d), .GATE_N(gate_n), .Q(q_latch));
  sky130_fd_sc_hd__dfrtp_4 flop (.CLK(clk), .D(q_latch), .RESET_B(rst_n), .Q(q_flop));
endmodule}
close $channel

# The netlist is read again for each link, because linking consumes it.
proc report_design {label verilog} {
  puts "==== $label"
  read_verilog $verilog
  link_design kit_timing
  create_clock -name clk -period 10 [get_ports clk]
  set_input_delay 0 -clock clk [get_ports {rst_n gate_n a b d}]
  set_output_delay 0 -clock clk [all_outputs]
  report_checks -from [get_ports a] -to [get_ports y] -fields {cap slew} -digits 4
  report_power -digits 6
  report_power -instances [get_cells *] -digits 6
}

# Warnings are captured so that they can be counted, then printed as OpenSTA wrote them.
proc read_counted {path} {
  sta::redirect_string_begin
  read_liberty $path
  set text [sta::redirect_string_end]
  puts -nonewline $text
  puts "warnings reading [file tail $path]: [llength [regexp -all -inline -line {^Warning} $text]]"
}

# KIT FILE ALONE
read_counted $kit_lib
report_design "kit file alone" $verilog

# KIT FILE, THEN THE CHARACTERISED FILE
read_counted $own_lib
report_design "kit file, then [file tail $own_lib]" $verilog

file delete $verilog
