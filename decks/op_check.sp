leakwatch op check: {{cell}} in process section {{section}}
* Rendered by leakwatch/spice.py: one instance of the cell per state, each with its own
* supply and input sources at the state's final levels, and a .nodeset on every node at the
* voltage its transient ended at, as a share of the supply. The session loops over the
* section's corners, so the models load once per cell and section.
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.options {{options}}
.param vdd={{vdd}}

{{instances}}

.control
set num_threads=1
{{points}}
echo END
quit
.endc
.end
