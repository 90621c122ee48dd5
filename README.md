# everystate_leakwatch

`leakwatch` characterises the leakage of sky130 hd standard cells state by state in ngspice
and writes it as Liberty that OpenSTA and Yosys read. For every reachable state of a cell
(each combination of input levels and stored values that a write sequence can reach from
power-up) it drives the cell into that state, holds it until it has settled, and reads the
current of each of the four pg pins (VPWR, VPB, VNB, VGND). Each state gets a `leakage_power`
group and a `leakage_current` group, and the cell a probability-weighted
`cell_leakage_power`. Everything comes from the process kit through `$PDK_ROOT`: the cell
layouts, device models, footprints and the shipped Liberty's header and functions. No
number from a shipped table is written.

The client is a shuttle team that measures ring oscillators and the supply current of
stalled rings. Before each correlation it asks whether a model, option or corner change
moved the simulated side, by how much, and in which cell and state. The design is set out
in *everystate_leakwatch — architecture*, revision 4. What is not built yet stands on
`signoff/pending`.

## Set-up on a fresh machine

The machine must provide Python 3.11 or newer as `python3`, ngspice, Magic, OpenSTA
(`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Two commands do the rest:

    make characterize
    make test

- `make characterize` creates `.venv`, installs the package into it (again whenever
  `pyproject.toml` changes) and runs `leakwatch characterize`, which writes both tt
  libraries of the cells built so far (see below).
- `make test` sets up the same venv, runs the tests (`pytest -q tests`), writes the tt
  libraries, and runs `signoff run signoff/leakwatch.toml` for each of the two variants,
  `released` (the default) and `characterised` (`-D set=characterised`).

`.ci/run` checks that ngspice, magic, sta, yosys, signoff and the kit are there (a missing one
fails by name), installs any Debian package that the steps need and the machine lacks,
fails if an accuracy gate (a `:spec:` row) stands on `signoff/pending`, runs
`signoff lock` and `make test`, and prints each step's wall time and the pending list.

`signoff` judges the written libraries: OpenSTA and Yosys read them, it simulates the logic
of each cell and three leakage states per cell again, and it runs the project's benches
(kit median, verify, weighted mean and the OpenSTA bank) against the specification, and the
three writer faults of `tests/faults/`, each of which must fail its row. Only a last line
`SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its
reason; it is not a sign-off.

## Method

The cells are the six sequential cells of use case 1 (dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_2,
sdlclkp_1, dfrtp_4) and the two ring cells of use case 3 (inv_1, nand2_1). All eight are
built at tt_025C_1v80.

- **States.** The function model is read from the shipped Liberty (`function`, `ff`,
  `latch`, `statetable`). A combination whose stored value the inputs force to the other
  value is impossible and is listed with its rule. Each reachable state's `when` names every
  input, and names the stored value through the output that shows it only where the inputs
  leave it free (dlxtn_2: `!D&!GATE_N`, `D&GATE_N&!Q`).
- **Write plans.** A breadth-first search over sets of stored assignments finds the
  shortest input sequence that ends in the state from every power-up value, one input
  change per 50 ns step with 100 ps ramps.
- **Netlist.** Each run extracts the cells' layouts from the kit's `mag` views in one Magic
  session (`decks/extract.tcl`, with the kit's `sky130A.magicrc`) into `build/netlists/`,
  with the junction areas and perimeters of every device and no resistance. The kit's SPICE
  netlist has no junction geometry, so BSIM4 would give each junction a fixed default
  current. Each extraction must have the kit netlist's ports in the same order, the same
  devices (type, w, l, count) and every `ad`, `as`, `pd` and `ps` above zero, or the cell
  fails by name. The capacitors are sorted and renumbered, so two extractions are
  byte-identical. Nothing is written beside the kit's files.
- **Loop deck** (`decks/state_loop.sp`, one block per state from `decks/state_block.sp`).
  One ngspice session per cell and process section, at most 120 states, so the models load
  once. Each block sets the corner's temperature and supply, writes the state from every
  node at 0 V and holds it for 10 s, and echoes one `STATE` line.
- **Op deck** (`decks/op_check.sp` and `decks/op_point.sp`). One instance per state, each
  with its own sources and a `.nodeset` on every node at the transient's final voltage,
  solved twice at each corner: at the options' tolerances and with reltol and vntol divided
  by ten. Every op log is read. A note of gmin stepping, source stepping or "Transient op"
  means that Newton did not converge from the seed, so every instance of that deck runs
  again in a deck of its own.
- **Written value.** A state's value is its confirmed op where Newton solved both ops from
  the seed, the op holds the outputs at their rails, the tightened op agrees within 0.1 %,
  and the transient approaches the op (at t_hold each pg current within 0.1 % of the op's,
  or half as far from it as at t_hold/10). Where Newton did not solve an op from the seed,
  the transient's currents at t_hold are written, provided every pg current moved by less
  than 0.1 % between t_hold/10 and t_hold. Otherwise the state runs again once with a 100 s
  hold, and then fails, naming the pin and the currents. The state table
  (`build/results/<corner>/<cell>.csv`) says which value was written and keeps the
  transient's currents at t_hold and t_hold/10 beside the op's.
- **Cache.** Each (cell, section, corner, state) block is kept under `build/cache/` as one
  JSON entry holding its `STATE` line or its ngspice error and both of its ops. The key is
  the SHA-256 of the block's deck (the session's preamble with this block alone), the
  extracted netlist, the kit's spinit, every model file that the library includes, the
  options, `ngspice -v` and a digest of the measurement code, its templates and its
  thresholds. A session is built from the blocks not yet cached. A session that dies keeps
  its finished blocks and runs again with the others, at most twice, and a death is never
  cached. The op deck runs per cell and corner, so each instance is seeded from its own
  block's transient. `--no-cache` reads no entry.
- **Checks.** The outputs lie within 10 % of VDD of their rails, no input draws more than
  the floor, Kirchhoff's law closes over the four pg currents, and gmin × Σ|V| over the
  device junctions stays below 0.1 % of the state's current. Every per-pin comparison
  passes within the floor, the larger of 1e-3 of the state's largest pg current and
  1e-15 A. A failure names cell, state and figure, and a cell with a failed state is not
  written.
- **Options** (`decks/options.txt`, equal to `[spice] options` in `signoff/leakwatch.toml`):
  `gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear`. Every deck sets
  its corner's temperature itself. signoff simulates the same extracted layout
  (`parasitics = "c"`).

The `leakage_power` of a state is the power drawn from the positive supply through VPWR and
the n-well pin VPB together, VDD × (I_VPWR + I_VPB), with `related_pg_pin : "VPWR"`.
OpenSTA sums `leakage_power` per primary power pin and ignores groups related to VPB, while
in the hd rows the tap cells tie VPB to VPWR and VPB carries most of the leakage. The split
by pin is in each state's `leakage_current` group, one `pg_current` per pg pin, signed into
the cell. `cell_leakage_power` weights each state by the probability of its inputs (0.5
each unless `--probability PIN=P` says otherwise) and of a free stored value (the
equilibrium probability of its next-state function).

## The two libraries

Each corner gets two files from the same results:

| file | holds |
|---|---|
| `build/lib/characterised/leakwatch_sky130_fd_sc_hd__<corner>.lib` | every cell whose states all passed the checks at that corner |
| `build/lib/released/leakwatch_sky130_fd_sc_hd__<corner>.lib` | the same, less each cell of use case 1 whose kit median at tt_025C_1v80 exceeds the limit |

The kit median exists only at tt_025C_1v80, but the same device models serve every corner,
so a miss there removes the cell from the released file of every corner. The limit is
`kit_median_limit_pct` of the locked specification (25 %). The ring cells are released
whenever their checks pass. `libs/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib` is the
released tt file as `make characterize` writes it.

## Results at tt_025C_1v80

From `leakwatch characterize` and `leakwatch kit-median --limit-pct 25`, whose reports
(a table and a histogram per cell) are under `reports/`. Every state was written from its
confirmed op after the first 10 s hold.

| cell | states | kit median | worst state (pW) | least state (pW) | released |
|---|---|---|---|---|---|
| dfbbp_1 | 20 of 32 | 63.1 % | `CLK&D&RESET_B&SET_B&!Q` 29.97 | `!CLK&!D&!RESET_B&!SET_B` 12.61 | no, over the 25 % limit |
| sdfxtp_1 | 32 of 32 | 67.7 % | `CLK&D&SCD&SCE&!Q` 21.68 | `CLK&!D&!SCD&!SCE&Q` 10.14 | no, over the 25 % limit |
| edfxtp_1 | 16 of 16 | 53.3 % | `CLK&D&DE&Q` 23.28 | `!CLK&!D&!DE&!Q` 10.72 | no, over the 25 % limit |
| dlxtn_2 | 6 of 8 | 34.4 % | `D&GATE_N&!Q` 15.04 | `!D&GATE_N&Q` 5.925 | no, over the 25 % limit |
| sdlclkp_1 | 12 of 16 | 42.6 % | `CLK&GATE&!SCE&GCLK` 19.04 | `!CLK&!GATE&!SCE` 8.174 | no, over the 25 % limit |
| dfrtp_4 | 12 of 16 | 112.3 % | `CLK&D&RESET_B&!Q` 28.44 | `CLK&!D&RESET_B&Q` 16.20 | no, over the 25 % limit |
| inv_1 | 2 of 2 | 39.4 % (printed, not gated) | `A` 2.708 | `!A` 0.2049 | yes |
| nand2_1 | 4 of 4 | 30.2 % (printed, not gated) | `A&B` 5.414 | `!A&!B` 0.0176 | yes |

The installed models do not reproduce the kit's tt tables state by state (the known risk of
the architecture, §9). In every state of the six sequential cells and in the ring cells'
high-leakage states (inv_1 `A`, nand2_1 `A&B`), an off pfet_01v8_hvt leaking gate-induced
drain leakage (GIDL) into VPB is the dominant device, and GIDL makes up 89 to 100 % of the
state's current. The models give such a device 2.25 pA at w=0.42 and 1.50 pA at w=1, so the
dlxtn_2 states whose dominant devices are narrow ones read 51 to 57 % above the kit, every
dfrtp_4 state, whose dominant devices are all w=0.42, 64 to 232 % above it, and inv_1 `A`,
one w=1 device, 74 % below it. The states of dfbbp_1, sdfxtp_1, edfxtp_1 and sdlclkp_1 range
from -43 to +267 % of the kit's. The states carried by off nfets depend on the junction geometry: on
the extracted layout nand2_1 `!A&!B` reads 0.0176 pW, where the kit's SPICE netlist, with
its default junction current, read 0.0587 pW. The six sequential cells therefore stay in
the characterised file and leave the released one, and stand on `signoff/pending` with
their medians. Nothing
in the decks or the options was changed towards the kit.

## Using the files

- **Power work** uses the characterised file. The released file leaves out the cells that
  miss their kit median, and OpenSTA then links such an instance as a black box with no
  leakage (measured with OpenSTA 3.1.0 on an inv_1 and a dlxtn_2: 11.90 pW from the
  characterised tt file, 1.456 pW from the released one, with a black-box warning for
  dlxtn_2).
- **Leakage only.** The files carry no timing, no pin capacitance and no internal power, so
  `abc -liberty` cannot map logic to them and `report_checks` finds no path.
- **Beside the kit's timing.** OpenSTA links each cell to the library read last. Read the
  kit's file first and this one last, and `report_power` gives this file's per-state leakage
  with no internal power, while the timing arcs come from the kit's file. The pin
  capacitances come from this file, which has none, so the delays come out short (a chain
  of two inv_1 at tt: 0.03 ns, against 0.05 ns from the kit's file alone).
- **sdlclkp_1's `when`** names its latch through GCLK, as the kit does
  (`CLK&GATE&!SCE&GCLK`). OpenSTA 3.1.0 gives GCLK the clock gate's duty P(CLK)·P(GATE) and
  takes it as independent of CLK, so its leakage of one sdlclkp_1 reads 8.0 % below the
  weighted `cell_leakage_power` at duty 0.5 on every input. Setting GCLK's duty to P(M0),
  that is P(GATE|SCE), with `set_power_activity -pins` brings it onto the weighted sum; the
  `M0` form is worse, and a duty set on M0 changes nothing (report *sdlclkp_1: when strings
  with GCLK or M0*, `reports/sdlclkp_1_when.md`).
- **A design's leakage in OpenSTA.** The register bank of `sta/bank.v` (two dfrtp_4, one
  with RESET_B tied high, edfxtp_1, dlxtn_2 by `dfflibmap`, and dfbbp_1, sdfxtp_1, inv_1 and
  nand2_1 by name) reads 112.707 pW in OpenSTA 3.1.0 and in the project's weighted sum
  (`leakwatch bank`). OpenSTA takes an input tied to a constant at duty 0.5, so such a pin
  needs `set_power_activity -pins` at 0 or 1, as `sta/bank_power.tcl` does.
- **Comparing two runs.** Until the watch is built, compare the state tables under
  `build/results/<corner>/<cell>.csv` of the two runs. Each begins with `# key: value`
  lines that say what it was made from (the SHA-256 of the extracted netlist, the options,
  a digest of the measurement code and templates, and the input probabilities), then one
  row per reachable state. The columns are listed below.

| column | unit | holds |
|---|---|---|
| `cell`, `corner`, `state`, `when` | | the state's identity; `state` is the full assignment of inputs and stored values |
| `hold_s`, `points` | s, count | the hold of the transient that wrote the state and its time points |
| `written_from` | | `op` (the confirmed op) or `transient` (the settled transient) |
| `I_VPWR_A`, `I_VPB_A`, `I_VNB_A`, `I_VGND_A` | A | the written pg currents, signed into the cell |
| `power_W` | W | VDD × (I_VPWR + I_VPB), the written `leakage_power` |
| `tran_*_A`, `tran10_*_A` | A | the transient's pg currents at t_hold and at t_hold/10 |
| `op_*_A` | A | the op's pg currents where Newton solved it from the seed |
| `tight_difference_A` | A | the largest difference of the tightened op from the op |
| `op_note` | | why no op was confirmed (a fallback or an error in its log) |
| `floor_A`, `kcl_residual_A`, `gmin_bound_A` | A | the floor of the per-pin comparisons, the sum of the four pg currents, gmin × Σ\|V\| |
| `GIDL_A`, `dominant_device`, `dominant_model`, `dominant_mechanism`, `dominant_A` | A | the op's gate-induced drain leakage and its largest single current, by the extraction's device names |
| `failure` | | why the state was not written; empty otherwise |

## Commands

| command | does |
|---|---|
| `leakwatch characterize [--corner C] [--cell X] [--probability PIN=P] [--jobs N] [--no-cache]` | extracts the cells' layouts, simulates every reachable state of the cells asked for (default all built cells) at each corner and at tt_025C_1v80, writes their state tables under `build/results/`, prints `<cell>_median_pct`, and writes both libraries of each corner asked for (default tt_025C_1v80) from the state tables of every built cell |
| `leakwatch verify [--lib FILE] [--cell X] [--jobs N]` | parses every `when` of a written file back into a state, simulates every state again at the file's corner with no cache, and compares power and each `pg_current` with the direct run (check 9.3); prints each miss, the worst comparison, `compared`, `worst_ratio` and `misses` |
| `leakwatch weighted-mean [--lib FILE] [--probability PIN=P]` | recomputes each cell's `cell_leakage_power` as the weighted sum of its states and compares within 0.1 % (check 9.4); prints each miss, `worst_pct` and `misses` |
| `leakwatch bank` | maps `sta/bank.v` with `sta/bank.ys` (Yosys `dfflibmap`) onto the characterised tt file, runs `sta/bank_power.tcl` in OpenSTA with the duties of `sta/bank_duties.txt`, sums the same netlist's states with the same duties, and prints both totals, each instance, every pin whose duty OpenSTA would take otherwise, the sdlclkp_1 line of `sta/icg.v` beside the bank, and `difference_pct` (check 9.5) |
| `leakwatch bench [--corner C] [--cell X] [--jobs N] [--sample N]` | runs every built cell at tt_025C_1v80 and ss_n40C_1v28 with no cache, then a model-load session and a sample of states in fresh processes, then two timed `characterize` runs, and writes `reports/bench.md` |
| `leakwatch kit-median --limit-pct N` | reads both tt files and every built cell's tt state table, writes the per-cell reports and `reports/kit_median.md`, and prints `<cell>_median_pct` for every characterised cell and `released_over_limit`, the count of released cells of use case 1 over the limit |

A corner is a shipped name or a point of a process section (tt, ff, ss, sf, fs) inside the
box that the shipped corners span, 1.28 to 1.95 V and -40 to 100 C. A library file is
written only where the state table of every built cell at that corner and at tt_025C_1v80
is present and current (made from the same netlist, options and measurement code), so a run
of one cell or with new probabilities refreshes that cell's tables and rewrites the files
with the other cells' tables as they stand. Where a table is missing or stale, the command
names it and writes neither file of that corner. A requested cell that is not written (a
failed state, or a file that could not be written) is named on the last line, and the exit
status is 1. Each transient stops at 20,000 time points (about 100 to 170 for a state of
the built cells at tt), which fails that state by name.

The report *leakwatch bench* (`reports/bench.md`, made by `leakwatch bench --jobs 2` under
`taskset -c 2,3`, beside another `leakwatch characterize` on two other cores for its first
minutes) gives the speed of the eight built cells. `leakwatch characterize` of the eight
cells at tt_025C_1v80 took 148.3 s of wall time on two cores into an empty build folder
and 3.9 s again with its cache full; dfbbp_1 takes most of it, since its shared op decks
fall back and each state's op runs again alone. A looped dfrtp_4 state costs 0.50 s of one
core at tt, its share of the model load included, against 5.9 s for a fresh ngspice
process per state. No state needed the 100 s hold at tt_025C_1v80 or ss_n40C_1v28. At
ss_n40C_1v28, which is not characterised yet, 4 of the 20 dfbbp_1 states, 3 of the 32
sdfxtp_1 states, inv_1 `!A` and three nand2_1 states failed (the row `unbuilt:gmin_study`).
The ngspice processes peaked at 397 MiB (dfbbp_1) and a worker's Python process at
64 MiB. The whole bench took 26 min 42 s of wall time (`/usr/bin/time -v`).

Bad input (an unknown cell or kit, a missing file, a garbled `when`, a corner name that
does not parse or lies outside the box, a count or limit that is not positive, a written
file that lacks a `leakage_current` or `pg_current`, ngspice output that does not parse)
prints one line and exits with status 2, with nothing written half.

## Layout

| path | contents |
|---|---|
| `leakwatch/` | kit access, extraction and its check, function model, states, write plans, weights, decks and sessions, measurement, the state table and the cache, the Liberty writer and reader, the kit median, verify and the weighted mean, the OpenSTA bank, the bench, the command line |
| `decks/` | the Magic extraction script (`extract.tcl`), ngspice templates (`state_loop.sp`, `state_block.sp`, `op_check.sp`, `op_point.sp`) and the one options line |
| `signoff/` | `leakwatch.toml`, the locked `leakwatch.limits.toml` (a copy, never edited) and `pending` |
| `libs/` | the released tt sample (generated, its first line names the command) |
| `reports/` | kit-median tables and histograms, the bench, and the measurement of sdlclkp_1's `when` forms (generated, each names its command) |
| `sta/` | the register bank (`bank.v`, `bank.ys`, `bank_power.tcl`, `bank_duties.txt`), the clock gate beside it (`icg.v`, `icg_duties.txt`) and the measurement of sdlclkp_1's `when` forms (`icg_when.py`, `icg_when.tcl`) |
| `doc/design_review.rst` | the project's review table of the design review's findings |
| `tests/` | pytest; `cases/` holds inputs the project writes itself, recorded runs of its own decks among them (`tests/cases/record_runs.py` writes those); `fixtures/` holds files taken from elsewhere; `faults/` holds the deliberate test bugs that signoff plants |
