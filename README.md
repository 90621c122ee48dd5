# everystate_leakwatch

`leakwatch` characterises the leakage of sky130 hd standard cells state by state in ngspice
and writes it as Liberty that OpenSTA and Yosys read. For every state that a write sequence
can reach from power-up, it drives the cell into that state on the kit's layout as extracted
by Magic, holds it until it has settled, solves its DC operating point in a deck of its own
seeded from the transient, and reads the current of each pg pin (VPWR, VPB, VNB, VGND). Every
deck loads a copy of the one process section it needs from the kit's model library. Each
state gets a `leakage_power` and a `leakage_current` group, and each cell a
probability-weighted `cell_leakage_power`. Everything comes from the kit through `$PDK_ROOT`,
and no number from a shipped table is written. The method in full is in `doc/method.md`.

The cells dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_2, sdlclkp_1, dfrtp_4, inv_1 and nand2_1 are
characterised at the 16 corners of the kit's hd Liberty files. The corner surrogate, its
watch and the stalled ring are not built yet and stand on `signoff/pending`.

## Set-up

The machine must provide `python3` (3.11 or newer), ngspice, Magic, OpenSTA (`sta`), Yosys,
`signoff` (the machine's own sign-off tool) and the sky130A kit under `$PDK_ROOT`. Two
commands do the rest:

    make characterize
    make test

`make characterize` creates `.venv`, installs the package into it and runs `leakwatch
characterize`, which writes both libraries of every shipped corner (`JOBS=N` sets the
workers, default one per core). `make test` runs `pytest -q tests`, then `leakwatch
characterize` (its exit 1, a cell left out at some corner, passes, and exit 2 stops), then
`signoff run signoff/leakwatch.toml` and the same with `-D set=characterised`, which judge
each absent cell against its row on `signoff/pending`. Only a last line `SIGNOFF PASS` is a
sign-off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with
its reason. CI runs `.ci/run`, which checks the tools, then runs `signoff lock` and
`make test`.

## Using the files

Each corner gets two files, `build/lib/characterised/` and `build/lib/released/`
`leakwatch_sky130_fd_sc_hd__<corner>.lib`. The characterised file holds every cell whose
states all passed the checks at that corner, and the released file also leaves out each
sequential cell that misses its kit median. Use the characterised file for power work,
because OpenSTA links a cell that its file lacks as a black box with no leakage.

`leakage_power` is VDD × (I_VPWR + I_VPB) with `related_pg_pin : "VPWR"`, because OpenSTA
ignores groups related to VPB, which carries most of the leakage. `leakage_current` holds one
`pg_current` per pin, signed into the cell. The files hold no timing, pin capacitance or
internal power. Yosys `dfflibmap` maps flops and latches onto them (`sta/bank.ys`), but
`abc -liberty` cannot map logic, and OpenSTA alone finds no timing path.

**Beside the kit's timing file.** Read the kit's file first and this one last, because
OpenSTA links each cell to the file read last (`sta/kit_timing.tcl`). OpenSTA then prints 110
warnings (`Warning 1111`, one per timing group that this file lacks), `report_power` drops
switching and internal power to zero, and delays come out short for lack of load (report
*The kit's timing file beside the characterised file in OpenSTA*).

**Duties.** OpenSTA takes an input tied to a constant at duty 0.5, so such a pin needs
`set_power_activity -pins` at 0 or 1. It also takes sdlclkp_1's GCLK as independent of CLK,
so one sdlclkp_1 reads 8.0 % below its `cell_leakage_power` at duty 0.5 (report *sdlclkp_1:
`when` strings with GCLK or M0*). The register bank of `sta/bank.v` reads 112.707 pW in
OpenSTA 3.1.0 and in the project's own sum (`leakwatch bank`).

## Commands

Every command takes `--kit K`, a kit folder under `$PDK_ROOT` (default sky130A). A corner is a
shipped name or a point of a process section at 1.28 to 1.95 V and -40 to 125 C
(`sf_n40C_1v28`). Bad input (an unknown cell or kit, a missing or garbled file or model
section, a corner outside that box, a count or limit that is not positive) prints one line
and exits 2, with nothing written half.

**`leakwatch characterize [--corner C]... [--cell X]... [--probability CELL:PIN=P | PIN=P]...
[--limit-pct N] [--jobs N] [--no-cache] [--build DIR] [--out DIR]`** simulates every reachable
state of the cells asked for (default all eight) at each `--corner` (default every shipped
corner) and at tt_025C_1v80, writes their state tables under `--build` (default `build`, as
`results/<corner>/<cell>.csv`, whose columns `doc/method.md` lists), prints
`<cell>_median_pct`, and writes both files of each corner under `--out` (default
`build/lib`). `--limit-pct` sets the kit-median limit (default the locked 25 %).
`--probability dfrtp_4:D=0.2` sets one cell's pin, and a bare `D=0.2` every cell of the run
that has the pin. The cell form wins, and the header records them. `--no-cache` reads no
cache entry and writes fresh ones.

A file is written from the state tables of all eight cells, and only where each is current,
that is made from the same extracted netlist, model section (by content), kit spinit,
`ngspice -v`, options and measurement code, as its stamp lines say. A missing or stale table
is named and neither file of that corner is written. A cell with a failed state at a corner
is left out of both files of that corner. Exit 0 when every asked cell is written at every
corner, 1 when one is not (named on the last line), and 2 for bad input, a run that could not
finish, or a folder that cannot be written.

| command and options | does | exit |
|---|---|---|
| `write [--corner C]... [--limit-pct N] [--build DIR] [--out DIR]` | rewrites both files of each corner (default every shipped one) from the state tables, simulating nothing (one Magic run extracts the netlists to tell the tables current) | 0 every corner's files written (a cell left out for a failed state is named in them), 1 a corner not written, 2 bad input or could not run |
| `kit-median --limit-pct N [--characterised F] [--released F] [--results DIR] [--reports DIR]` | compares each state of both tt files with the kit's tt tables, writes the reports, and prints `<cell>_median_pct` and `released_over_limit` | 0 ran, 2 bad input |
| `verify [--lib F] [--cell X]... [--jobs N] [--build DIR] [--bench]` | simulates every `when` of a written file (default the characterised tt file) again with no cache, and compares power and each `pg_current` (with `--cell`, of those cells only). With `--bench` (here and below) a miss exits 0, because signoff takes a nonzero exit as no figure | 0 no miss, 1 a miss, 2 could not run |
| `weighted-mean [--lib F] [--bench]` | recomputes each `cell_leakage_power` from the file's states and the header's probabilities, within 0.1 % | 0 no miss, 1 a miss, 2 could not run |
| `bank [--duties F] [--icg-duties F] [--build DIR]` | maps `sta/bank.v` with Yosys, and prints OpenSTA's leakage, the project's sum with the same duties and `difference_pct` | 0 ran, 2 could not run |
| `options-study [--cell X]... [--jobs N] [--build DIR] [--report F]` | runs every state at each process section's (-40 C, 1.28 V) and (100 C, 1.95 V) with the options, then with gmin, abstol, reltol or vntol divided by ten or itl1 times ten, and reports each failure and each move past 0.1 % or the floor (default `reports/options_study.md`) | 0 no failure or move, 1 a failure or a move, 2 could not run |
| `bench [--corner C]... [--cell X]... [--jobs N] [--sample N] [--report F]` | times four `characterize` runs against their budgets, the model load, and each cell at tt_025C_1v80 and ss_n40C_1v28 in loops and in fresh processes | 0 ran, 2 could not run |

## Options

Every deck uses `gmin=1e-20 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear`
(`decks/options.txt`). gmin sits at 1e-20 S because at 1e-18 S the ring cells failed the gmin
bound at -40 C, while at 1e-21 and 1e-22 S Newton settled more cold flops on another state
(report *Options study* and report *Options probes*).

## Results at tt_025C_1v80

From `leakwatch characterize` then `leakwatch kit-median --limit-pct 25` (report *Kit median
at tt_025C_1v80*, with each cell's worst and least state, and one report per cell). Every
state was written from its confirmed op after the first 10 s hold.

| cell | reachable states | kit median | released |
|---|---|---|---|
| dfbbp_1 | 20 of 32 | 63.1 % | no |
| sdfxtp_1 | 32 of 32 | 67.7 % | no |
| edfxtp_1 | 16 of 16 | 53.3 % | no |
| dlxtn_2 | 6 of 8 | 34.4 % | no |
| sdlclkp_1 | 12 of 16 | 42.6 % | no |
| dfrtp_4 | 12 of 16 | 112.3 % | no |
| inv_1 | 2 of 2 | 39.4 % (not gated) | yes |
| nand2_1 | 4 of 4 | 30.2 % (not gated) | yes |

The six sequential cells miss their kit median with the installed models. Gate-induced
drain leakage of off pfet_01v8_hvt devices into VPB carries 89 to 99 % of each of their
states' current (the per-cell reports). They leave the released files of every corner and
stand on `signoff/pending` with their medians. Nothing was tuned towards the kit.

## Results at every corner

From `leakwatch characterize` over all 16 corners (the files under `build/lib/` and
the rows of `signoff/pending`). Every state passed at both tt corners, the four 100 C corners
and ff at -40 C from 1.65 V up. At the other seven corners some cells were left out:

| corner | characterised file | left out (failed states) |
|---|---|---|
| ff_n40C_1v56 | all but sdfxtp_1 | sdfxtp_1 (1) |
| ss_n40C_1v28 | inv_1, nand2_1 | the six sequential cells (18) |
| ss_n40C_1v35 | inv_1, nand2_1 | the six sequential cells (42) |
| ss_n40C_1v40 | dfbbp_1, inv_1, nand2_1 | the other five sequential cells (10) |
| ss_n40C_1v44 | inv_1 | the six sequential cells, nand2_1 (40) |
| ss_n40C_1v60 | dfbbp_1, sdfxtp_1, inv_1, nand2_1 | edfxtp_1, dlxtn_2, sdlclkp_1, dfrtp_4 (8) |
| ss_n40C_1v76 | dfbbp_1, sdfxtp_1, edfxtp_1, inv_1 | dlxtn_2, sdlclkp_1, dfrtp_4, nand2_1 (10) |

The released file of every corner holds inv_1, and nand2_1 too except at ss_n40C_1v44 and
ss_n40C_1v76. At -40 C, 45 to 87 of the 104 states of each corner were written from their
settled transients, because Newton did not solve their ops from the seed. The failures are
Kirchhoff's law in such states (1.03 to 3.03 fA against the 1 fA floor), seeded ops that
Newton solved onto another state (dlxtn_2, sdlclkp_1, dfrtp_4), ops and transients that
disagree (dfrtp_4), two dfrtp_4 transients stopped with "timestep too small", and the gmin
bound in nand2_1. Each left-out cell stands on `signoff/pending` with its failures.

## Run time

From `leakwatch bench --jobs 2` on two cores (report *leakwatch bench*), each run of
`leakwatch characterize` in a process of its own:

| run | wall time | budget |
|---|---|---|
| tt_025C_1v80, eight cells, empty cache | 25.8 s | 30 s |
| ss_n40C_1v28, the tt tables cached | 39.2 s | 60 s |
| all 16 corners, empty cache | 243.7 s | 600 s |
| all 16 corners again, cache full | 6.7 s | |

The largest process of these runs peaked at 177 MiB. Loading the section's copy took 0.567 s
of one core against 9.38 s for the kit's whole model library. The cells ran 0.91 to 2.23
states per core-second, ops included.

## Layout

| path | contents |
|---|---|
| `leakwatch/` | the package and its command line |
| `decks/` | the Magic extraction script, the ngspice templates and the options line |
| `sta/` | the register bank and clock gate, the sdlclkp_1 `when` measurement, `kit_timing.tcl` |
| `signoff/` | `leakwatch.toml`, the locked `leakwatch.limits.toml` and `pending` |
| `libs/` | the released tt file, as `make characterize` writes it |
| `reports/` | the kit median, the bench, the options study and probes, the sdlclkp_1 `when` forms, the kit-timing pairing |
| `doc/` | `method.md`, the method in full, and `design_review.rst`, the review table |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` (the bugs that signoff plants) |
