# everystate_leakwatch

`leakwatch` characterises the leakage of sky130 hd standard cells state by state in ngspice
and writes it as Liberty that OpenSTA and Yosys read. For every state that a write sequence
can reach from power-up, it drives the cell into that state on the kit's layout as extracted
by Magic, holds it until it has settled, and reads the current of each pg pin (VPWR, VPB, VNB,
VGND). Each state gets a `leakage_power` and a `leakage_current` group, and each cell a
probability-weighted `cell_leakage_power`. Everything comes from the kit through `$PDK_ROOT`,
and no number from a shipped table is written. The method in full is in `doc/method.md`.
The cells dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_2, sdlclkp_1, dfrtp_4, inv_1 and nand2_1 are
characterised at tt_025C_1v80. Other corners, the corner surrogate with its watch, and the
stalled ring are not built yet and stand on `signoff/pending`.

## Set-up

The machine must provide `python3` (3.11 or newer), ngspice, Magic, OpenSTA (`sta`), Yosys,
`signoff` (the machine's own sign-off tool) and the sky130A kit under `$PDK_ROOT`. Two
commands do the rest:

    make characterize
    make test

`make characterize` creates `.venv`, installs the package into it and runs `leakwatch
characterize`, which writes both tt libraries. `make characterize JOBS=N` sets the workers
(default one per core). `make test` runs `pytest -q tests`, then `make characterize`, then
`signoff run signoff/leakwatch.toml` and the same with `-D set=characterised`. Only a last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending` with its reason, and it is not a sign-off. CI runs `.ci/run`, which checks
the tools, then runs `signoff lock` and `make test`.

## Using the files

Each corner gets two files, `build/lib/characterised/` and `build/lib/released/`
`leakwatch_sky130_fd_sc_hd__<corner>.lib`. The characterised file holds every cell whose
states all passed the checks, and the released file leaves out each sequential cell that
misses its kit median. Use the characterised file for power work, because OpenSTA links a
cell that its file lacks as a black box with no leakage.

`leakage_power` is VDD × (I_VPWR + I_VPB) with `related_pg_pin : "VPWR"`, because OpenSTA
ignores groups related to VPB, which carries most of the leakage. The split by pin is in
`leakage_current`, one `pg_current` per pin, signed into the cell.

The files hold leakage only, with no timing, pin capacitance or internal power. Yosys
`dfflibmap` maps flops and latches onto them (as `sta/bank.ys` does), but `abc -liberty`
cannot map logic, and OpenSTA alone finds no timing path.

**Beside the kit's timing file.** OpenSTA links each cell to the file read last, so read the
kit's file first and this one last (`sta/kit_timing.tcl`). Reading the characterised tt file
then prints 110 warnings (`Warning 1111`, one for each timing group of the kit's file that
this file lacks), and `report_power` drops switching and internal power to zero, because this
file has no pin capacitance and no internal power. Leakage comes from this file, and delays
come out short for lack of load. On a four-cell netlist the leakage read 36.86 pW against
26.41 pW with the kit's file alone, and a path through inv_1 and nand2_1 took 0.031 ns against
0.051 ns. With the released file read last, the cells that it leaves out keep the kit's
leakage and power, and no warning names them (report *The kit's timing file beside the
characterised file in OpenSTA*).

**Duties.** OpenSTA takes an input tied to a constant at duty 0.5, so such a pin needs
`set_power_activity -pins` at 0 or 1. The register bank of `sta/bank.v` reads 112.707 pW in
OpenSTA 3.1.0 and in the project's own sum (`leakwatch bank`). OpenSTA takes sdlclkp_1's GCLK
as independent of CLK, so one sdlclkp_1 reads 8.0 % below its `cell_leakage_power` at duty
0.5 (report *sdlclkp_1: `when` strings with GCLK or M0*).

## Commands

Every command takes `--kit K`, a kit folder under `$PDK_ROOT` (default sky130A). Bad input
(an unknown cell or kit, a missing or garbled file, a corner outside 1.28 to 1.95 V and -40 to
100 C, a count or limit that is not positive) prints one line and exits 2, with nothing
written half.

**`leakwatch characterize [--corner C]... [--cell X]... [--probability CELL:PIN=P | PIN=P]...
[--limit-pct N] [--jobs N] [--no-cache] [--build DIR] [--out DIR]`** simulates every reachable
state of the cells asked for (default all eight) at tt_025C_1v80 and each `--corner`, writes
their state tables under `--build` (default `build`), prints `<cell>_median_pct`, and writes
both files of each corner under `--out` (default `build/lib`). `--limit-pct` sets the
kit-median limit (default the locked 25 %). `--probability dfrtp_4:D=0.2` sets one cell's
pin, and a bare `D=0.2` every cell of the run that has the pin. The cell-specific form wins,
and the header records them ("input probabilities of <cell>: A=0.2"). `--no-cache` reads no
cache entry and writes fresh ones. An unreadable entry is a miss: a note names it, the block
runs again and the entry is replaced.

A file is written from the state tables of all eight cells, and only where each is present
and current. A state table is current only if it was made from the same extracted netlist,
model files (every file the model library includes, by content), kit spinit, `ngspice -v`,
options and measurement code. Its `# key: value` stamp lines name each (`netlist_sha256`,
`models_sha256`, `spinit_sha256`, `ngspice_sha256`, `options`, `measurement_digest`,
`probabilities`), and so does the library header. A missing or stale table is named and
neither file of that corner is written. Exit 0 when every asked cell is written, 1 when one is
not (a failed state, or another cell's table missing or stale), named on the last line, and 2
for bad input, a run that could not finish, or a folder that cannot be written (one line
naming the path and the cells not written).

| command and options | does | exit |
|---|---|---|
| `kit-median --limit-pct N [--characterised F] [--released F] [--results DIR] [--reports DIR]` | compares each state of both tt files with the kit's tt tables, writes the reports, and prints `<cell>_median_pct` and `released_over_limit` (released cells over the limit) | 0 ran, 2 bad input |
| `verify [--lib F] [--cell X]... [--jobs N] [--build DIR]` | simulates every `when` of a written file (default the characterised tt file) again with no cache, and compares power and each `pg_current`. `--cell` limits the run to those cells | 0 no miss, 1 a miss, 2 could not run |
| `weighted-mean [--lib F]` | recomputes each `cell_leakage_power` from the file's states and the header's probabilities, within 0.1 % | 0 no miss, 1 a miss, 2 could not run |
| `bank [--duties F] [--icg-duties F] [--build DIR]` | maps `sta/bank.v` with Yosys, and prints OpenSTA's leakage, the project's sum with the same duties and `difference_pct` | 0 ran, 2 could not run |
| `bench [--corner C]... [--cell X]... [--jobs N] [--sample N] [--report F]` | times the cells at tt_025C_1v80 and ss_n40C_1v28 with no cache, and a sample in fresh processes, and writes the report | 0 ran, 2 could not run |

## State tables

`build/results/<corner>/<cell>.csv` holds the stamp lines, then one row per reachable state.

| column | unit | holds |
|---|---|---|
| `cell`, `corner`, `when` | | the state as written |
| `state` | | `s`, the input bits, `_`, the stored bits (dlxtn_2 `s01_0`: D=0, GATE_N=1, stored 0) |
| `hold_s`, `points` | s | the hold and the transient's time points |
| `written_from` | | `op` (the confirmed op) or `transient` (the settled transient) |
| `I_VPWR_A`, `I_VPB_A`, `I_VNB_A`, `I_VGND_A` | A | the written pg currents, signed into the cell |
| `power_W` | W | VDD × (I_VPWR + I_VPB) |
| `tran_*_A`, `tran10_*_A`, `op_*_A` | A | the transient's currents at t_hold and t_hold/10, and the op's |
| `tight_difference_A`, `op_note` | A | the tightened op's largest difference, and why no op was confirmed |
| `floor_A`, `kcl_residual_A`, `gmin_bound_A` | A | the comparison floor, the sum of the pg currents, gmin × Σ\|V\| |
| `GIDL_A`, `dominant_*` | A | the op's gate-induced drain leakage and its largest device current |
| `failure` | | why the state was not written |

## Results at tt_025C_1v80

From `leakwatch characterize` then `leakwatch kit-median --limit-pct 25` (report *Kit median
at tt_025C_1v80* and one report per cell). Every state was written from its confirmed op
after the first 10 s hold.

| cell | states | kit median | worst state (pW) | least state (pW) | released |
|---|---|---|---|---|---|
| dfbbp_1 | 20 of 32 | 63.1 % | `CLK&D&RESET_B&SET_B&!Q` 29.97 | `!CLK&!D&!RESET_B&!SET_B` 12.61 | no |
| sdfxtp_1 | 32 of 32 | 67.7 % | `CLK&D&SCD&SCE&!Q` 21.68 | `CLK&!D&!SCD&!SCE&Q` 10.14 | no |
| edfxtp_1 | 16 of 16 | 53.3 % | `CLK&D&DE&Q` 23.28 | `!CLK&!D&!DE&!Q` 10.72 | no |
| dlxtn_2 | 6 of 8 | 34.4 % | `D&GATE_N&!Q` 15.04 | `!D&GATE_N&Q` 5.925 | no |
| sdlclkp_1 | 12 of 16 | 42.6 % | `CLK&GATE&!SCE&GCLK` 19.04 | `!CLK&!GATE&!SCE` 8.174 | no |
| dfrtp_4 | 12 of 16 | 112.3 % | `CLK&D&RESET_B&!Q` 28.44 | `CLK&!D&RESET_B&Q` 16.20 | no |
| inv_1 | 2 of 2 | 39.4 % (not gated) | `A` 2.708 | `!A` 0.2049 | yes |
| nand2_1 | 4 of 4 | 30.2 % (not gated) | `A&B` 5.414 | `!A&!B` 0.0176 | yes |

The six sequential cells miss their kit median with the installed models (34 to 112 %
against 25 %). Gate-induced drain leakage of off pfet_01v8_hvt devices into VPB carries 89 to
99 % of each of their states' current (the per-cell reports). They stay in the characterised
files, leave the released ones and stand on `signoff/pending` with their medians. Nothing was
tuned towards the kit. The kit's older model set misses too: the design review measured,
through the project's method on the extracted layout and not in a run of this repository,
medians of dfbbp_1 30.7 %, sdfxtp_1 37.5 %, edfxtp_1 54.0 %, dlxtn_2 25.9 %, sdlclkp_1 44.9 %
and dfrtp_4 78.4 %.

From `leakwatch bench --jobs 2` (report *leakwatch bench*), `leakwatch characterize` of the
eight cells took 148.3 s of wall time on two cores into an empty build folder and 3.9 s with
its cache full. A looped dfrtp_4 state costs 0.50 s of one core against 5.9 s in a fresh
process. No state needed the 100 s hold. At ss_n40C_1v28, not characterised yet, 4 dfbbp_1,
3 sdfxtp_1, 1 inv_1 and 3 nand2_1 states failed.

## Layout

| path | contents |
|---|---|
| `leakwatch/` | the package and its command line |
| `decks/` | the Magic extraction script, the ngspice templates and the options line |
| `sta/` | the register bank and clock gate, the sdlclkp_1 `when` measurement, `kit_timing.tcl` |
| `signoff/` | `leakwatch.toml`, the locked `leakwatch.limits.toml` and `pending` |
| `libs/` | the released tt file, as `make characterize` writes it |
| `reports/` | the kit median, the bench, the sdlclkp_1 `when` forms, the kit-timing pairing |
| `doc/` | `method.md`, the method in full, and `design_review.rst`, the review table |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` (the bugs that signoff plants) |
