# Method

We characterise the leakage of a standard cell one state at a time. For every state that a
write sequence can reach from power-up, ngspice drives the cell into that state, holds it
until it has settled, and reads the current of each of the four pg pins (VPWR, VPB, VNB,
VGND). The value that passes the checks is kept in a state table, one per cell and corner,
and the Liberty writer turns the state tables of every built cell into two files per corner.
Everything comes from the process kit through `$PDK_ROOT`: the cell layouts, the device
models and the kit's spinit, the footprints of the hd LEF, and the header and the functions
of the shipped Liberty. No number from a shipped table is written. The shipped tt leakage is
read only to compare with it.

The design is set out in *everystate_leakwatch — architecture*. This note describes what is
built. The cells are the six sequential cells dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_2,
sdlclkp_1 and dfrtp_4, and the two ring cells inv_1 and nand2_1. All eight are characterised
at the 16 corners for which the kit ships an hd Liberty file, and a run can ask for any other
point of a process section inside the box of direct runs (see Corners).

## States

The function model of a cell is read from the kit's tt Liberty (`function`, `ff`, `latch` and
`statetable` with its internal pin M0 for sdlclkp_1). Its variables are the input pins and
each stored variable. Every combination of input levels and stored values is classified:

- A combination is *impossible* where the present inputs force the stored value to the other
  level (a transparent latch with Q different from D, an asserted clear with Q high). It is
  listed in the cell's kit-median report with the rule that forbids it, and never simulated.
- Every other combination is *reachable* and is simulated. A state that the circuit does not
  end in is a failure, never a number.

The built cells have 104 reachable states: dfbbp_1 20, sdfxtp_1 32, edfxtp_1 16, dlxtn_2 6,
sdlclkp_1 12, dfrtp_4 12, inv_1 2 and nand2_1 4.

Each state's `when` names every input, and names a stored variable only where the inputs
leave it free, through the output that shows it (dlxtn_2: `!D&!GATE_N` and `D&GATE_N&!Q`).
sdlclkp_1 names its latch through GCLK with CLK high, as the kit does (`CLK&GATE&!SCE&GCLK`).
With minimal strings the duties that OpenSTA gives a flop's `when` groups sum to one and
equal the weights below where the pin duties are equal. Inside the project a state is
identified by its full assignment (`s01_0` is D=0, GATE_N=1 and a stored 0 for dlxtn_2), and
the `when` is only its rendering. A written file holds exactly one `when` per reachable state,
and a reader rejects a second group that covers a state already covered, because OpenSTA
would sum both.

## Write plans

At power-up every stored variable is unknown. A breadth-first search over sets of possible
assignments finds the shortest input sequence that ends in the target state from every
power-up value, so each free stored variable is written by a capturing edge or an
asynchronous control before the target is applied. Inputs change one at a time, one change
per 50 ns step, with 100 ps ramps at the corner's supply. The step is ten times the slowest
setup or minimum pulse width in the kit's slowest Liberty. A cell whose function the planner
cannot write fails by name. No cell has a fixed sequence of its own.

## Netlist

Each run extracts the layouts of all eight cells from the kit's `mag` views in one Magic
session (`decks/extract.tcl`, with the kit's `sky130A.magicrc`) into `build/netlists/`. The
extraction keeps the junction area and perimeter of every device and no resistance. The
kit's SPICE netlist gives each device `w` and `l` only, and BSIM4 then gives every
reverse-biased junction a fixed default current. On the extracted layout nand2_1 `!A&!B`
reads 0.01752 pW, where the kit's SPICE netlist read 0.0587 pW (the kit-median report of
nand2_1, and *everystate_leakwatch — architecture*, §3).

The kit's SPICE netlist is still read, to check the extraction. Each extracted cell must have
the same ports in the same order, the same devices (type, `w`, `l`, count), and every `ad`,
`as`, `pd` and `ps` above zero, or the cell fails by name. Magic writes the capacitor lines in
a different order on each run, so they are sorted and renumbered, and two extractions are
byte-identical. Nothing is written beside the kit's files. signoff simulates the same
extraction (`parasitics = "c"`).

## Model section

ngspice reads the includes of every section of `libs.tech/combined/sky130.lib.spice` when a
deck asks for one of them, and that load costs far more than the simulation of a small cell.
Every deck therefore loads a copy of the one section it needs. `leakwatch/sections.py` copies
the `.lib <section>` … `.endl <section>` block of the kit's file verbatim, with every file it
names made absolute, to `build/models/<first 12 hex digits of the library's SHA-256>/<section>.lib.spice`.
The copy is written once, by a temporary name and a rename, so runs that share a build folder
never read half a file. The folder is named by the library's digest, so two model libraries
in one build folder keep separate copies. A missing library or section fails by name.

One state of each of the eight cells, run in a loop deck that loads the copy, prints a
`STATE` line equal at every printed digit to the same deck loading the kit's whole file. In
the report *leakwatch bench* an empty loop session loads in 0.567 s of one core with the
copy and in 9.38 s with the whole file.

## Loop deck

The transients run in loop sessions (`decks/state_loop.sp`, with one block per state from
`decks/state_block.sp`). One ngspice session serves one cell and one process section at every
corner of that section that the run asks for, at most 120 blocks, so the section loads once
per session. Each session runs with the kit's spinit as `.spiceinit`.

Each block echoes a marker (`BEGIN <corner>.<state>`), sets its corner's temperature
(`option temp`) and supply (`alter` of VPWR and VPB), loads the write plan into the input
sources and runs a transient from power-up, with every node of the cell at 0 V in the
initial operating point. A block therefore does not depend on the block before it, whatever
corner that block ran at. A dlxtn_2 block run after a block of another corner prints the same
`STATE` line, at every digit, as a fresh deck of that block alone. After the last write the
inputs hold until t_hold, 10 s at first. The hold is sampled at 50 points, so t_hold/10 and
t_hold are both read. The block echoes one `STATE` line with the pg currents at t_hold and
their change since t_hold/10, the input currents and every node voltage. Loop decks never
run `op`.

A transient stops at 20,000 time points, which fails that state by name. The long hold costs
almost nothing, because the steps grow once the last edge has passed. It can grow once, to
100 s. ngspice's smallest step is 1e-11 of its largest, so the 100 ps write ramps stop a
1000 s hold with "timestep too small" (*everystate_leakwatch — architecture*, §7.2).

## Op deck

A node between two off transistors can move with a time constant of seconds, far too slowly
for a slope test to see, so the transient writes the state and shows where it is going, and
the value is taken from the DC operating point. Each state has an op deck of its own for each
process section (`decks/op_check.sp`, with one point per corner from `decks/op_point.sp`). It
holds one instance of the cell in that state, with its own supply and input sources, and a
`.nodeset` on every node at the end of the transient. Each node's seed is a parameter
(`seed<k>`), given as a share of the supply (`.nodeset v(node)={seed<k>*vdd}`). The seed must
be explicit, because `op` after a `tran` in the same session does not start from the
transient's solution.

The deck loops over the corners of its section at which the state is asked for, each seeded
from that corner's own transient. The first corner is the deck as loaded. Each later corner
moves the supply and every seed by `alterparam` and then runs `reset`, which reloads the
circuit. `reset` drops every option set in the control block, so each point sets
`option temp` and its tolerances again after it. A state's op thus never shares a deck with
another state. Solved beside deck-mates, an op differed from the same op solved alone by up
to 1.4e-4, so the written value depended on what the cache held (*Design review of
architecture revision 1*, section "Review of steps 1 to 4 (revision 5)", R56). With a deck per state, dlxtn_2 at two tt corners
writes the same values, at every digit, from an empty cache and with one state's entry removed
at either corner.

Each point is solved twice, at the options' tolerances and with reltol and vntol divided by
ten. The first op prints the pg currents, the input currents, the outputs and the channel,
GIDL and junction currents of every device. The op decks set `gminsteps=0 srcsteps=0` and
`optran 1 0 0 0 0 0`, so ngspice runs Newton from the seed and nothing else. It does no gmin
or source stepping, whose answer may lie in another state, and no transient op, which ran for
minutes at -40 C even when bounded to 10 ns. A point that Newton does not solve prints
"Error: The operating point could not be simulated successfully.", which voids that point.
Note that ngspice may still print the failed point's result line with the previous point's
values, so the error line, not the result line, decides.

## Reading the logs

Every deck runs under `stdbuf -o0 -e0` with stdout and stderr merged into one pipe. ngspice
writes its notes to stderr unbuffered and its echoes to stdout through a buffer, so without
this a later point's note can land inside an earlier point's block. Every op is preceded by
an echoed marker (`BEGIN <corner>` and `BEGIN <corner> tight`), and every transient by
`BEGIN <corner>.<state>`. A note or an error belongs to the last marker before it.

- An error in a loop block fails that state, and its result line is not read. An error
  outside every block stops the run.
- An error, or a note of gmin stepping, source stepping or "Transient op", after an op's
  marker voids that corner's op alone. Such a value is never written or compared. The other
  corners of the deck keep their ops, as a recorded dlxtn_2 op deck over ss_100C_1v60,
  ss_n40C_1v28 and ss_100C_1v40 shows, whose middle corner Newton does not solve.
- A result line counts only once the next marker follows it, so a session killed inside a
  line leaves nothing half read.

## Written value

A state's value is its *confirmed op* where there is one, and its *settled transient*
otherwise.

- **Confirmed op.** Newton solved both ops from the seed, both hold every output at the rail
  that the transient reached, the tightened op gives every pg current within 0.1 % (or the
  floor) of the op's, and the transient approaches the op. At t_hold each pg current lies
  within 0.1 % (or the floor) of the op's, or it is at most half as far from it as at
  t_hold/10.
- **Settled transient.** Where Newton did not solve an op from the seed, the transient's
  currents at t_hold are written, provided every pg current moved by less than 0.1 % (or the
  floor) between t_hold/10 and t_hold.

When neither holds, the state runs again once with a 100 s hold, and then fails, naming the
pin, the currents and the op's note. An op that Newton solved at both tolerances but that
holds another state, or that the settled transient does not approach, is not a confirmed op
either. The latter fails as "op and transient disagree", because one of them sits on another
solution. The state table says which value was written and keeps the transient's currents at
t_hold and t_hold/10 beside the op's.

## Checks

Every state passes these checks, or it fails by name (cell, `when`, corner and the figure):

| check | rule |
|---|---|
| reached | at t_hold every output lies within 10 % of VDD of the rail that the state implies |
| inputs | no input draws more than the floor at t_hold. The models carry no gate current, so an input current is displacement current of a state still moving |
| settled | the written value is a confirmed op or a settled transient, as above |
| KCL | the written pg currents and the input currents of the same run (the op's or the transient's) sum to within the floor |
| gmin bound | gmin × Σ\|V\| over the device junctions stays below 0.1 % of the current drawn from VPWR and VPB |
| floor | every per-pin comparison, here and in `leakwatch verify`, passes within its own bound or within the floor, the larger of 1e-3 of the state's largest pg current and 1e-15 A |

A pin that carries almost nothing reads round-off of either sign, which is why the floor
exists. Its absolute part, 1.8 fW at 1.8 V, lies far below the 1 pW of any bound that uses it.
A cell with a failed state at a corner is left out of both files of that corner.

## Options

Every deck uses one options line, kept in `decks/options.txt`:

    gmin=1e-20 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear

- gmin lies far below the currents of a cold state. ngspice's default of 1e-12 S adds pA per
  node, and took dlxtn_2 `D&GATE_N&Q` from 8.6 pW to 39.5 pW (*everystate_leakwatch —
  architecture*, §7.4). At 1e-18 S inv_1 `!A` and several nand2_1 states failed the gmin
  bound at -40 C, and at 1e-21 and 1e-22 S Newton solved more cold flops onto another state
  (report *Options probes*). At 1e-20 S the ring cells meet the bound at every corner but two
  (nand2_1 at ss_n40C_1v44 and ss_n40C_1v76).
- abstol lies below the 1e-15 A floor of every per-pin comparison.
- vntol lies well below ngspice's default of 1 µV, which is the size of the moves that the
  settling test must see.
- itl1 lets Newton run from the seed rather than fail.
- method=gear, because the trapezoidal rule rings over the long hold. A recorded inv_1 run of
  1 s under the trapezoidal rule (`tests/cases/inv_1_trap_1s.txt`) shows it.

Tighter tolerances were probed and rejected (report *Options probes*, written by hand from
the runs' failure lines). reltol 1e-5 stopped 20 cold transients with "timestep too small",
and reltol 1e-6 with vntol 1e-8, or any chgtol, stopped them at the first edges at
tt_025C_1v80 too. abstol 1e-17 and 1e-18 left Kirchhoff failures in the cold states written
from transients.

The temperature is not in the options line. Every deck sets its own corner's, because
ngspice's default is 27 C. signoff's `[spice] options` in `signoff/leakwatch.toml` equal this
line, and a test checks that they do.

**Options study.** `leakwatch options-study` runs every state of the eight cells at each
process section's point of least leakage (-40 C, 1.28 V) and at 100 C, 1.95 V, for tt, ff,
ss, sf and fs, first with the options line and then with one change at a time: gmin, abstol,
reltol or vntol divided by ten, or itl1 times ten. A state moves when its power or one of its
pg currents differs from the run with the chosen options by more than 0.1 % of that value or
the floor of the chosen state. The study also lists every failure of every run. It exits 0
with no failure and no move, 1 with either, and 2 when it could not run, and writes report
*Options study*. With the chosen options no state fails or moves at any 100 C point. At each
-40 C point 9 to 18 of the 104 states fail, and at most four states a point move just past
the allowance, the largest by 1.28 times the allowed (report *Options study*).

## Corners

`leakwatch characterize` runs every shipped corner unless `--corner` names others, and always
runs tt_025C_1v80, where the kit median is taken. A corner is a shipped name, or a point of a
process section at a supply from 1.28 to 1.95 V and a temperature from -40 to 125 C, the
device models' range. Anything else exits 2 before a deck is written. A corner with no
shipped file takes the tt file's header with its own name, supply and temperature.

A cell that fails a check at a corner is left out of both files of that corner and kept in
every other. It stands on `signoff/pending` as `leakwatch:liberty:<cell>/<corner>/present`
with its failures and figures, and signoff's liberty check judges its absence against that
row. In the run of all 16 corners every state passes at both tt corners, at the four 100 C
corners and at ff at -40 C from 1.65 V up. The 33 rows of left-out cells all stand at -40 C:
sdfxtp_1 at ff_n40C_1v56, and the six sequential cells and nand2_1 at ss corners at -40 C.
In that run inv_1 passes at every corner, so every released file holds at least one cell.

The gate benches (the kit median, verify, the weighted mean and the bank) run at
tt_025C_1v80, where every cell is present. Each judges the cells present in the file it
reads, and an absent cell is judged by signoff's own liberty check against its pending row,
so no bench repeats that check.

## Cache and job control

Each (cell, section, corner, state) block is kept under `build/cache/` as one JSON entry. An
entry holds the block's `STATE` line or its ngspice error, and both ops of its corner. The key
is the SHA-256 of the block's deck (the session's preamble with this block alone, with file
names in place of paths), the extracted netlist, the kit's spinit, the digest of the model
section (its block and every file it reads, by content), the options, `ngspice -v` and a
digest of the measurement code, its deck templates, its thresholds, its holds and its point
limit. The key holds contents, not paths, so a copy of the project or of its build folder
elsewhere finds every entry.

- A run is built from the blocks not yet cached. Their loop sessions run first, then one op
  deck per state and section over the corners of those blocks.
- An entry is written, by a temporary name and a rename, as soon as its state's op deck has
  ended, so a run that is killed keeps its finished work. A block that printed no `STATE` line
  is written once the loop sessions have ended.
- A state that ngspice fails with an error of its own is cached as that failure.
- A session that dies keeps its finished blocks and runs again with the others, at most
  twice, and then fails by name. A death is never cached.
- An entry that cannot be read is a miss. A note names it, the block runs again and the entry
  is replaced by one equal to the old in full.
- `--no-cache` reads no entry and writes fresh ones.

Sessions run in a process pool, one worker per core unless `--jobs` says otherwise, each with
its own run folder (`build/runs/worker-N/`) and `set num_threads=1`. Workers and their ngspice
processes end with the run that started them. Progress goes to stderr.

## State tables and the stale rule

Each cell and corner has a state table, `build/results/<corner>/<cell>.csv`. It begins with
`# key: value` stamp lines that say what it was made from:

| key | holds |
|---|---|
| `netlist_sha256` | the extracted netlist of the cell |
| `models_sha256` | the corner's section of the kit's model library: its block and every file it reads, by content |
| `spinit_sha256` | the kit's spinit |
| `ngspice_sha256` | the text of `ngspice -v` |
| `options` | the options line |
| `measurement_digest` | the measurement code, deck templates, thresholds, holds and point limit |
| `probabilities` | the input probabilities that the cell's weights take, where not 0.5 |

A state table is current when the first six keys equal those of the run that reads it. A
library file is written from the state tables of every built cell at that corner and at
tt_025C_1v80, and only where each is present and current. A run of one cell, or with new
probabilities, therefore refreshes that cell's tables and rewrites the files with the other
cells' tables as they stand. Where a table is missing or stale, the run names it and writes
neither file of that corner. The written file's header repeats the stamp, names the section,
and lists the probabilities per cell.

After the stamp, each row holds one reachable state:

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
| `floor_A`, `kcl_residual_A`, `gmin_bound_A` | A | the comparison floor, the sum over the pg pins and the inputs, gmin × Σ\|V\| |
| `GIDL_A`, `dominant_*` | A | the op's gate-induced drain leakage and its largest device current |
| `failure` | | why the state was not written |

## The leakage_power convention

The `leakage_power` of a state is the power drawn from the positive supply through VPWR and
the n-well pin VPB together, VDD × (I_VPWR + I_VPB), with `related_pg_pin : "VPWR"`. OpenSTA
3.1.0 sums `leakage_power` groups per primary power pin and ignores groups related to VPB,
while in the hd rows the tap cells tie VPB to VPWR and VPB carries most of the leakage
(dlxtn_2 `D&GATE_N&Q` at tt_025C_1v80: VPWR 0.30 pA, VPB 4.36 pA in its kit-median report).
Booking VPB's power to VPWR keeps it in OpenSTA's sum.

The split by pin is in each state's `leakage_current` group, one `pg_current` per pg pin,
signed into the cell, so that the group closes Kirchhoff's law as written. Values use the
header's own units (`leakage_power_unit` 1nW, `current_unit` 1mA). Pins carry direction,
`function`, `clock` and the clock-gating attributes, and no capacitance, timing or internal
power. No `gate_leakage` is written, because the installed models carry no gate current.

## Weights

`cell_leakage_power` is the sum over the reachable states of weight × `leakage_power`. The
weights follow *Power Dissipation and Timing in CMOS Circuits*, §2.5, the equilibrium
probability of a signal (the fraction of time it is 1), with the inputs taken as
statistically independent.

- Each input is 1 with probability 0.5 unless `--probability` says otherwise.
- A stored variable that the inputs force has probability 1 for its forced value.
- A free stored variable takes the equilibrium probability of its next-state function under
  the same inputs: 0.5 for dfrtp_4, dfbbp_1, sdfxtp_1 and dlxtn_2, the fixed point of
  p = 0.25 + 0.5p (0.5) for edfxtp_1, and P(GATE|SCE) = 0.75 for sdlclkp_1's latch.

A state's weight is the product, and a cell's weights must sum to 1 within 1e-12.
`--probability dfrtp_4:D=0.2` sets one cell's pin, and a bare `D=0.2` applies to every cell
of the run that has the pin, the cell-specific form winning. The probabilities are kept in
the cell's state table, and the library header records them per cell ("input probabilities
of <cell>: A=0.2"), so `leakwatch weighted-mean` reads each cell's probabilities from the
file it checks.

## The two libraries

Each corner gets two files, written by the same writer from the same state tables:

| file | holds | read by |
|---|---|---|
| `build/lib/characterised/leakwatch_sky130_fd_sc_hd__<corner>.lib` | every cell whose states all passed the checks at that corner | power work, `leakwatch verify`, the OpenSTA bank, signoff's `characterised` variant |
| `build/lib/released/leakwatch_sky130_fd_sc_hd__<corner>.lib` | the same, less each sequential cell whose kit median at tt_025C_1v80 exceeds the limit | signoff's `released` variant |

The kit median of a cell is the median over its states of abs(written − kit) / kit, each
state of the characterised tt file against the kit's tt `leakage_power` of the shipped `when`
that covers it. The limit is `kit_median_limit_pct` of the locked specification, 25 %. The
kit median exists only at tt_025C_1v80, but the same device models serve every corner, so a
miss there removes the cell from the released file of every corner. Such a cell stands on
`signoff/pending` with its median, one row for all corners
(`leakwatch-released:liberty:<cell>/*/present`). The ring cells' medians are printed and not
gated, so the released file is never empty while one of them passes its checks. The released
tt file is committed as `libs/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib`.

`leakwatch write` rewrites both files of every corner (or of each `--corner`) from the state
tables alone, by the same writer, and simulates nothing. It still extracts the netlists in one
Magic run, to tell the tables current. signoff's three writer faults build with it, so a
patched copy of the project rewrites its libraries from the copied tables.

## Checks after writing

- `leakwatch verify` parses every `when` of a written file back into a state, simulates every
  state again at the file's corner with no cache, and compares power within max(5 %, 1 pW)
  and each `pg_current` within max(5 %, 1 pW / VDD), both within 10 % where the direct power
  is below 20 pW. A pin within the floor passes.
- `leakwatch weighted-mean` recomputes each `cell_leakage_power` from the file's states and
  the header's probabilities, within 0.1 %.
- `leakwatch bank` compares OpenSTA's `report_power` leakage of a register bank mapped by
  Yosys with the project's own weighted sum over the same netlist and duties, within 1 %.

verify and weighted-mean exit 1 on a miss. With `--bench` they exit 0 and leave the verdict
to the printed `misses`, because signoff takes a bench that exits otherwise as one that gave
no figure.

## Not built yet

The sf and fs sections, which ship no Liberty file, are run by the options study but not
written into libraries. The check of the loop against a plain one-state deck, the training
grid, the corner surrogate and its watch, and the stalled ring are not built. Each stands on
`signoff/pending` with its reason.
