# Leakage of a mapped netlist in OpenSTA 3.1.0, with every duty that the project's own sum
# uses. leakwatch bank writes the duties file and sets the environment.
read_liberty $env(LEAKWATCH_LIB)
read_verilog $env(LEAKWATCH_NETLIST)
link_design $env(LEAKWATCH_TOP)
source $env(LEAKWATCH_DUTIES)

# CLOCKS AND INPUT PORTS
# The clock's duty comes from its waveform: OpenSTA takes no activity on a clock port.
# set_case_analysis is not used, because after create_clock on the same port it crashes 3.1.0.
foreach port $clocks {
  create_clock -name $port -period 10 [get_ports $port]
}
foreach {port duty} $input_duties {
  set_power_activity -input_ports [get_ports $port] -duty $duty -activity 0.01
}

# PINS WHOSE DUTY OPENSTA WOULD TAKE OTHERWISE
# Register outputs and inputs tied to a constant: each gets the project's duty where OpenSTA
# propagates another, and both values are printed.
foreach {pin duty} $pin_duties {
  set own [lindex [get_property [get_pins $pin] activity] 1]
  if {abs($own - $duty) > 1e-6} {
    set_power_activity -pins [get_pins $pin] -duty $duty -activity 0
    puts "pin $pin opensta $own set $duty"
  } else {
    puts "pin $pin opensta $own kept"
  }
}

report_power -digits 8
report_power -instances [get_cells *] -digits 8
