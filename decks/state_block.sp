* BLOCK {{tag}}: {{when}}
echo BEGIN {{tag}}
option temp={{temp}}
alter vpwr dc={{vdd}}
alter vpb dc={{vdd}}
{{alter_inputs}}
tran {{tstep}} {{hold}}
let tend = time[length(time)-1]
set f_tend = $&tend
unlet tend
linearize
{{lets}}
echo STATE {{cell}} {{corner}} {{state}} hold={{hold}} tend=$f_tend {{fields}}
destroy all
