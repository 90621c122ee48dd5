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
at tt_025C_1v80. `leakwatch characterize --corner` accepts other corners, but none of them is
characterised and judged yet, and each stands on `signoff/pending`.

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
reads 0.0176 pW, where the kit's SPICE netlist read 0.0587 pW (the kit-median report of
nand2_1, and *everystate_leakwatch — architecture*, §3).

The kit's SPICE netlist is still read, to check the extraction. Each extracted cell must have
the same ports in the same order, the same devices (type, `w`, `l`, count), and every `ad`,
`as`, `pd` and `ps` above zero, or the cell fails by name. Magic writes the capacitor lines in
a different order on each run, so they are sorted and renumbered, and two extractions are
byte-identical. Nothing is written beside the kit's files. signoff simulates the same
extraction (`parasitics = "c"`).

## Loop deck

The transients run in loop sessions (`decks/state_loop.sp`, with one block per state from
`decks/state_block.sp`). One ngspice session serves one cell and one process section, at most
120 blocks, so the device models load once per session. The deck loads the kit's
`libs.tech/combined/sky130.lib.spice` at the section's name, with the kit's spinit.

Each block sets its corner's temperature and supply, loads the write plan into the input
sources and runs a transient from power-up, with every node of the cell at 0 V in the
initial operating point. After the last write the inputs hold until t_hold, 10 s at first.
The hold is sampled at 50 points, so t_hold/10 and t_hold are both read. The block echoes one
`STATE` line with the pg currents at t_hold and their change since t_hold/10, the input
currents and every node voltage.
A transient stops at 20,000 time points, which fails that state by name. The states of the
built cells took 90 to 245 points at tt_025C_1v80 (the `points` column of the state tables
that `leakwatch characterize` wrote).

The long hold costs almost nothing, because the steps grow once the last edge has passed.
It can grow once, to 100 s. ngspice's smallest step is 1e-11 of its largest, so the 100 ps
write ramps stop a 1000 s hold with "timestep too small" (*everystate_leakwatch —
architecture*, §7.2).

## Op deck

A node between two off transistors can move with a time constant of seconds, far too slowly
for a slope test to see, so the transient writes the state and shows where it is going, and
the value is taken from the DC operating point. The op decks (`decks/op_check.sp` and
`decks/op_point.sp`) hold up to 16 instances of one cell at one corner, one per state. Each
instance has its own supply and input sources and a `.nodeset` on every node at the
transient's final voltage, given as a share of the supply. The seed must be explicit, because
`op` after a `tran` in the same session does not start from the transient's solution.

Each instance is solved twice: at the options' tolerances, and with reltol and vntol divided
by ten. Every op log is read. A note of gmin stepping, source stepping or "Transient op"
means that Newton did not converge from the seed and ngspice solved from elsewhere, possibly
in another state. Such a value is never written or compared. A note voids every instance of
that deck, so each runs again in a deck of its own, where a note voids that instance alone.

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
pin, the currents and the op's note. An op that Newton solved at both tolerances but that the
transient does not approach fails as "op and transient disagree", because one of them sits on
another solution. The state table says which value was written and keeps the transient's
currents at t_hold and t_hold/10 beside the op's.

## Checks

Every state passes these checks, or it fails by name (cell, `when`, corner and the figure):

| check | rule |
|---|---|
| reached | at t_hold every output lies within 10 % of VDD of the rail that the state implies |
| inputs | no input draws more than the floor at t_hold. The models carry no gate current, so an input current is displacement current of a state still moving |
| settled | the written value is a confirmed op or a settled transient, as above |
| KCL | the four written pg currents sum to within the floor |
| gmin bound | gmin × Σ\|V\| over the device junctions stays below 0.1 % of the current drawn from VPWR and VPB |
| floor | every per-pin comparison, here and in `leakwatch verify`, passes within its own bound or within the floor, the larger of 1e-3 of the state's largest pg current and 1e-15 A |

A pin that carries almost nothing reads round-off of either sign, which is why the floor
exists. Its absolute part, 1.8 fW at 1.8 V, lies far below the 1 pW of any bound that uses it.
A cell with a failed state at a corner is left out of both files of that corner.

## Options

Every deck uses one options line, kept in `decks/options.txt`:

    gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear

- gmin lies far below the currents of a cold state. ngspice's default of 1e-12 S adds pA per
  node, and took dlxtn_2 `D&GATE_N&Q` from 8.6 pW to 39.5 pW (*everystate_leakwatch —
  architecture*, §7.4). The gmin bound of each state shows where even 1e-18 S is too large.
- abstol lies below the 1e-15 A floor of every per-pin comparison.
- vntol lies well below ngspice's default of 1 µV, which is the size of the moves that the
  settling test must see.
- itl1 lets Newton run from the seed rather than fall back.
- method=gear, because the trapezoidal rule rings over the long hold. A recorded inv_1 run of
  1 s under the trapezoidal rule (`tests/cases/inv_1_trap_1s.txt`) shows it.

The temperature is not in the options line. Every deck sets its own corner's, because
ngspice's default is 27 C. signoff's `[spice] options` in `signoff/leakwatch.toml` equal this
line, and a test checks that they do. The study that tightens each option at the coldest and
hottest corners is not run yet.

## Cache and job control

Each (cell, section, corner, state) block is kept under `build/cache/` as one JSON entry. An
entry holds the block's `STATE` line or its ngspice error, and both of its ops. The key is the
SHA-256 of the block's deck (the session's preamble with this block alone, file names in place
of paths), the extracted netlist, the kit's spinit, the content of every model file that the
model library includes, the options, `ngspice -v` and a digest of the measurement code, its
deck templates, its thresholds, its holds and its point limit. The key holds contents, not
paths, so a copy of the project elsewhere finds its entries.

- A session is built from the blocks not yet cached.
- An entry is written, by a temporary name and a rename, as soon as its block's ops are done,
  so a run that is killed keeps its finished work.
- A state that ngspice fails with an error of its own is cached as that failure.
- A session that dies keeps its finished blocks and runs again with the others, at most
  twice, and then fails by name. A death is never cached.
- An entry that cannot be read is a miss. A note names it, the block runs again and the entry
  is replaced.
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
| `models_sha256` | every file that the kit's model library includes, by content |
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
neither file of that corner. The written file's header repeats the stamp, and lists the
probabilities per cell.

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
`signoff/pending` with its median. The ring cells' medians are printed and not gated, so the
released file is never empty while they pass their checks. The released tt file is committed
as `libs/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib`.

## Checks after writing

- `leakwatch verify` parses every `when` of a written file back into a state, simulates every
  state again at the file's corner with no cache, and compares power within max(5 %, 1 pW)
  and each `pg_current` within max(5 %, 1 pW / VDD), both within 10 % where the direct power
  is below 20 pW. A pin within the floor passes.
- `leakwatch weighted-mean` recomputes each `cell_leakage_power` from the file's states and
  the header's probabilities, within 0.1 %.
- `leakwatch bank` compares OpenSTA's `report_power` leakage of a register bank mapped by
  Yosys with the project's own weighted sum over the same netlist and duties, within 1 %.

## Not built yet

The corners other than tt_025C_1v80, the sf and fs sections, the options study, the check of
the loop against a plain one-state deck, the corner surrogate and its watch, and the stalled
ring are not built. Each stands on `signoff/pending` with its reason.
