* BLOCK {{tag}}: {{when}}
echo BEGIN {{tag}}
option temp={{temp}}
alter vpwr dc={{vdd}}
alter vpb dc={{vdd}}
{{alter_inputs}}
* The transient stops at a count of time points, never at a time of day; ngspice then
* prints that the condition was met, which fails the state by name.
stop after {{max_points}}
tran {{tstep}} {{hold}}
let tend = time[length(time)-1]
let npoints = length(time)
set f_tend = $&tend
set f_points = $&npoints
unlet tend
unlet npoints
linearize
{{lets}}
echo STATE {{cell}} {{corner}} {{state}} hold={{hold}} tend=$f_tend points=$f_points {{fields}}
destroy all
delete all
