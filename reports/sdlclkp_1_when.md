Made by `.venv/bin/python sta/icg_when.py --lib build/lib/characterised/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib` from the repository root.

# sdlclkp_1: `when` strings with GCLK or M0

sdlclkp_1 is written with one `leakage_power` group for each of its 12 reachable states. With CLK high the latch M0 holds, so the stored value is named in the `when`, either through GCLK (GCLK = CLK·M0, the kit's form and the writer's) or through the internal pin M0. The M0 file is the characterised file with GCLK replaced by M0 in the 16 `when` strings of sdlclkp_1 and nowhere else.

OpenSTA 3.1.0 reads one file at a time with `sta/icg.v`, a single instance (gate0), through `sta/icg_when.tcl`. CLK has a 10 ns clock whose waveform gives it a 0.5 duty, because OpenSTA refuses an activity on a clock port. GATE and SCE get their duties from `set_power_activity -input_ports`. The OpenSTA figure is the instance's leakage from `report_power`. The project's sum is weight × `leakage_power` over the states read from the same file, with the weights of `leakwatch.probability.weights` (inputs independent, M0 free with the equilibrium P(GATE|SCE) while CLK is high). The written `cell_leakage_power` is 13.18 pW.

## Leakage of the instance

| form | GATE duty | OpenSTA pW | project sum pW | difference % |
|---|---|---|---|---|
| GCLK | 0.5 | 12.12 | 13.18 | -8.0 |
| M0 | 0.5 | 12.26 | 13.18 | -7.0 |
| GCLK | 0.9 | 14.09 | 15.14 | -6.9 |
| M0 | 0.9 | 14.45 | 15.14 | -4.5 |

## Weight of each state

The table gives, at GATE duty 0.5, the duty that OpenSTA puts on each `when` against the project's weight of the same state. OpenSTA prints these duties with two decimals (debug `power` level 2). They are written here as the nearest multiple of 1/32, and with them the sum of duty × `leakage_power`, plus `cell_leakage_power` times one less the sum of the duties, gives OpenSTA's figure above to within 0.01 % in both forms.

| state (GCLK form) | leakage_power pW | project weight | OpenSTA duty, GCLK form | OpenSTA duty, M0 form |
|---|---|---|---|---|
| `!CLK&!GATE&!SCE` | 8.174 | 0.125 | 0.125 | 0.125 |
| `!CLK&!GATE&SCE` | 9.779 | 0.125 | 0.125 | 0.125 |
| `!CLK&GATE&!SCE` | 12.22 | 0.125 | 0.125 | 0.125 |
| `!CLK&GATE&SCE` | 12.22 | 0.125 | 0.125 | 0.125 |
| `CLK&!GATE&!SCE&!GCLK` | 8.263 | 0.03125 | 0.09375 | 0.125 |
| `CLK&!GATE&!SCE&GCLK` | 12.6 | 0.09375 | 0.03125 | 0.125 |
| `CLK&!GATE&SCE&!GCLK` | 12.41 | 0.03125 | 0.09375 | 0.125 |
| `CLK&!GATE&SCE&GCLK` | 16.59 | 0.09375 | 0.03125 | 0 |
| `CLK&GATE&!SCE&!GCLK` | 14.86 | 0.03125 | 0.09375 | 0.125 |
| `CLK&GATE&!SCE&GCLK` | 19.04 | 0.09375 | 0.03125 | 0.125 |
| `CLK&GATE&SCE&!GCLK` | 14.85 | 0.03125 | 0.09375 | 0.125 |
| `CLK&GATE&SCE&GCLK` | 19.03 | 0.09375 | 0.03125 | 0 |
| sum | | 1 | 1 | 1.25 |

`cell_leakage_power` is therefore added with the weight 0 in the GCLK form and -0.25 in the M0 form.

## Pin duties

OpenSTA propagates to GCLK the duty P(CLK)·P(GATE) of a clock gate, while the cell gives P(CLK)·P(M0).

| GATE duty | P(M0) | GCLK duty in OpenSTA | P(CLK)·P(M0) |
|---|---|---|---|
| 0.5 | 0.75 | 0.250 (propagated) | 0.375 |
| 0.9 | 0.95 | 0.450 (propagated) | 0.475 |

`set_power_activity -pins` was then given on GCLK or on M0 of gate0.

| form | pin | duty set | GATE duty | OpenSTA pW | project sum pW | difference % | GCLK duty after | annotated pins of gate0 |
|---|---|---|---|---|---|---|---|---|
| GCLK | GCLK | 0.375 | 0.5 | 12.39 | 13.18 | -6.0 | 0.375 (user) | gate0/GCLK |
| GCLK | GCLK | 0.75 | 0.5 | 13.18 | 13.18 | +0.0 | 0.750 (user) | gate0/GCLK |
| M0 | M0 | 0.75 | 0.5 | 12.26 | 13.18 | -7.0 | 0.250 (propagated) | gate0/M0 |
| GCLK | GCLK | 0.475 | 0.9 | 14.14 | 15.14 | -6.6 | 0.475 (user) | gate0/GCLK |
| GCLK | GCLK | 0.95 | 0.9 | 15.14 | 15.14 | +0.0 | 0.950 (user) | gate0/GCLK |
| M0 | M0 | 0.95 | 0.9 | 14.45 | 15.14 | -4.5 | 0.450 (propagated) | gate0/M0 |

OpenSTA's messages over all runs:

- Warning 310: activity cannot be set on clock ports.

## Signoff

Every figure in this report comes from one characterised tt file, which holds all eight cells and was written by `leakwatch characterize --jobs 4` into scratch build and output folders. This section and the next are not made by the script: they were written from two signoff 1.6c runs, one for each form. Each ran from the root of a scratch copy of the project (its tracked files and `signoff/`), with the form's file placed at both `build/lib/characterised/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib` and `build/lib/released/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib`, and with the project's venv first on PATH:

    signoff run signoff/leakwatch.toml -D set=characterised --only liberty,arcs -v

Both runs ended in `SIGNOFF FAIL`, with liberty failed (28 of 32 items passed) and arcs passed (31 of 31). The four failed items are the pending rows of dfbbp_1, sdfxtp_1, edfxtp_1 and sdlclkp_1 `present`, which signoff asks to remove because those cells are now in the file. The items of sdlclkp_1, and those of the whole file, are:

| check | item | GCLK form | M0 form |
|---|---|---|---|
| liberty | `tt_025C_1v80/opensta` (0 complaints from OpenSTA) | pass | pass |
| liberty | `tt_025C_1v80/yosys` (Yosys read the files) | pass | pass |
| liberty | `tt_025C_1v80/conditions` (0 conditions differ) | pass | pass |
| liberty | `tt_025C_1v80/listed` (0 cells unchecked) | pass | pass |
| liberty | `sdlclkp_1/tt_025C_1v80/pins` (0 pins disagree) | pass | pass |
| liberty | `sdlclkp_1/tt_025C_1v80/tables` (0 of 0 tables) | pass | pass |
| liberty | `sdlclkp_1/tt_025C_1v80/senses` (0 arcs against the function) | pass | pass |
| liberty | `pending/sdlclkp_1/tt_025C_1v80/present` (nothing fails under the row) | fail | fail |
| arcs | `sdlclkp_1/tt_025C_1v80/leakage/mean` (13.18 pW, states 8.174 to 19.04 pW) | pass | pass |
| arcs | `leakage/!CLK&!GATE&!SCE` (Liberty 8.174 pW, ngspice 8.174 pW) | pass | pass |
| arcs | `leakage/CLK&GATE&!SCE&GCLK`, or `&M0` (Liberty 19.04 pW, ngspice 19.04 pW) | pass | pass |
| arcs | `leakage/CLK&!GATE&!SCE&GCLK`, or `&M0` (Liberty 12.6 pW, ngspice 12.59 pW) | pass | pass |

The liberty check notes that the file leaves out the sdlclkp_1 arcs (CLK rise to GCLK rise, CLK fall to GCLK fall and two more), and the arcs check notes that `leakage_current` is not simulated and that leakage is compared only roughly. The leakage decks that signoff wrote for sdlclkp_1 are identical in the two runs, apart from the copy's folder, and both drive GCLK high in the two CLK-high states. Signoff therefore reads M0 in a `when` as the stored value, exactly as it reads GCLK.

## Choice

Neither form is read as meant by OpenSTA 3.1.0, while signoff reads both as meant. With GCLK in the strings, OpenSTA gives GCLK the clock-gate duty P(CLK)·P(GATE) and then multiplies it with the duty of CLK as if the two were independent. The CLK-high states get 0.09375 for GCLK low and 0.03125 for GCLK high, the reverse of the project's 0.03125 and 0.09375, and the instance reads 8.0 % low at GATE duty 0.5. The sign follows the file, because the M0-high states leak more here. With M0 in the strings, OpenSTA gives the CLK-high states 0.125 or 0 with no regard to the level of M0, the duties of all states sum to 1.25, and `cell_leakage_power` enters with a weight of -0.25. A duty set on M0 with `set_power_activity -pins` is accepted without a message and listed as annotated, but it leaves the figure unchanged, so no setting repairs this form. We keep the GCLK form, which is the kit's form and the one the writer produces today. Its error has a single cause, its duties still sum to one, and a designer who needs the leakage right can set the duty of GCLK to P(M0), which brought OpenSTA to the project's sum at both GATE duties. That setting misstates the gated clock's own duty, so it belongs in a leakage-only run.
