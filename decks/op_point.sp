* POINT {{corner}}
echo BEGIN {{corner}}
{{supply}}
option temp={{temp}}
option reltol={{reltol}} vntol={{vntol}}
op
{{lets}}
* The same point again from the same seed, with reltol and vntol tightened; its log is read
* on its own, so a fallback in either op is seen.
echo BEGIN {{corner}} tight
option reltol={{reltol_tight}} vntol={{vntol_tight}}
op
{{lets_tight}}
