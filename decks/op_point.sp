* POINT {{corner}}
{{moves}}
* reset drops every option set here, so temperature and tolerances follow it
option temp={{temp}}
option reltol={{reltol}} vntol={{vntol}} gminsteps=0 srcsteps=0
echo BEGIN {{corner}}
op
{{lets}}
* The same point again from the same seed, with reltol and vntol tightened; its log is read
* on its own, so a fallback in either op is seen.
option reltol={{reltol_tight}} vntol={{vntol_tight}}
echo BEGIN {{corner}} tight
op
{{lets_tight}}
