leakwatch op check: {{cell}} in process section {{section}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.options {{options}}
.param vdd={{vdd}}

* ONE INSTANCE PER STATE
* Each .nodeset gives a node's voltage at the end of its transient as a share of vdd, so the
* seed follows the supply when a point alters it.
{{instances}}

.control
set num_threads=1
{{points}}
echo END
quit
.endc
.end
