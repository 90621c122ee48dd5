# Options probes

This report was written by hand from the failure lines of the runs below. No tool generates
it, and it is not regenerated. It records the probes that chose the options line before the
options study (report *Options study*) was run against it.

Each probe is `leakwatch characterize --corner ss_n40C_1v44 --corner ss_n40C_1v35 --corner
ff_n40C_1v56 --jobs 2`, run in a copy of the repository with the options line of
`decks/options.txt` replaced by the line given, on all eight cells and on the engine of this
change (a copy of the asked section of the model library, an op deck per state, Kirchhoff's
law over every source) before the op deck switched off ngspice's transient op, so a point
that Newton did not solve from its seed was voided by the transient op's note rather than by
an error. tt_025C_1v80 is always run as well. The first probe, with the options
as they stood, covered all 16 shipped corners. Every option that a probe does not name keeps
its value from the line before (`abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000
method=gear`).

## Probes

| options changed | result |
|---|---|
| none: `gmin=1e-18` | At all 16 corners, 104 states each. The cold corners failed Kirchhoff's law in sequential states written from settled transients (1.0 to 3.1 fA against the 1 fA floor). The gmin bound failed in inv_1 `!A` at every ss corner at -40 C, and in nand2_1 in two states at each ff corner at -40 C and three at each ss one. The ring cells left those corners' files, and six released ss files at -40 C held no cell. |
| `reltol=1e-5 abstol=1e-18 gmin=1e-21` | 61 Kirchhoff failures, and 20 transients (sdlclkp_1, dfrtp_4) stopped with "timestep too small" at those corners. |
| `reltol=1e-6 vntol=1e-8 abstol=1e-18 gmin=1e-21` | Transients stopped with "timestep too small" at the first edges. Most sequential states failed, at tt_025C_1v80 too. |
| `gmin=1e-21 abstol=1e-17` | 75 Kirchhoff failures, 11 seeded ops that held another state, and 1 gmin-bound failure. |
| `gmin=1e-22` | No gmin-bound failure, but Newton solved seeded ops onto another state (dfrtp_4, dlxtn_2 `D&GATE_N&Q`, sdlclkp_1), and Kirchhoff failures remained. |
| `chgtol=1e-18` or `chgtol=1e-20` added, with `gmin=1e-18` or `gmin=1e-22` | Run on dfbbp_1, inv_1 and nand2_1 at ss_n40C_1v44 only (`--corner ss_n40C_1v44 --cell dfbbp_1 --cell nand2_1 --cell inv_1`): the transient of every state of the three cells stopped with "timestep too small" at the first write edge, at tt_025C_1v80 too. |
| `gmin=1e-20` (chosen) | The ring cells meet the gmin bound at the probed corners but in nand2_1 `A&!B` at ss_n40C_1v44. Kirchhoff failures and seeded ops on another state remain in sequential cells at -40 C. |
| `gmin=1e-21` | As with 1e-20 S, with one more seeded op on another state. |

The run of all 16 corners with `gmin=1e-20` (`leakwatch characterize`, the rows of
`signoff/pending`) also leaves nand2_1 out at ss_n40C_1v76, where two of its states exceed the
bound.

## The hold and Kirchhoff's law

One dfbbp_1 state at ss_n40C_1v44 written from its settled transient was also measured at
both holds. Its Kirchhoff residual was 2.9 fA after the 10 s hold and 1.9 fA after 100 s,
and its VPB current moved by 0.26 % between the two. The longer hold shrinks the residual
but does not bring it under the 1 fA floor.

## Outcome

We keep `gmin=1e-20 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear`. Below
1e-20 S the last nand2_1 state clears the gmin bound only at 1e-22 S, where Newton settles
more cold flops on another state. Tightening reltol, vntol or chgtol stops transients at
the write edges, and lowering abstol does not close Kirchhoff's law in the cold states
written from transients. The states that still fail are left out of their corners' files
and stand on `signoff/pending`.
