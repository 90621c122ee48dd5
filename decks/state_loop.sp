leakwatch state loop: {{cell}} in process section {{section}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.options {{options}}

* SUPPLIES AND INPUTS
VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0
{{input_sources}}

Xdut {{dut_ports}} {{subckt}}

* Fixed power-up: every cell node is held at 0 V in the initial operating point only, so a
* block never depends on the block before it.
.ic {{ics}}

.control
set num_threads=1
{{blocks}}
echo END
quit
.endc
.end
