leakwatch state loop: {{cell}} in process section {{section}}
* Rendered by leakwatch/spice.py: one ngspice session over at most 120 (corner, state) blocks
* of one cell, so the models load once. Each block sets the corner's temperature and supply,
* writes the state with the plan's PWL vectors from every cell node at 0 V, holds it to
* t_hold and echoes one STATE line.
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
