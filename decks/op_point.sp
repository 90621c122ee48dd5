* POINT {{corner}}
echo BEGIN {{corner}}
alterparam vdd={{vdd}}
reset
option temp={{temp}}
op
{{lets}}
