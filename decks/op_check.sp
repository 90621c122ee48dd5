leakwatch op check: {{cell}} in process section {{section}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.options {{options}}

* ONE INSTANCE OF ONE STATE
* Each .nodeset gives a node's voltage at the end of its corner's transient as a share of
* vdd; a point moves both by alterparam.
{{instance}}

.control
set num_threads=1
* Newton from the seed and nothing else: no gmin or source stepping and no transient op,
* whose answer would never be used and which ran for minutes at -40 C, even bounded to 10 ns.
* A point that Newton does not solve prints an error, which voids it.
optran 1 0 0 0 0 0
{{points}}
echo END
quit
.endc
.end
