# Options study

Made by `leakwatch options-study --jobs 4`, with the options `gmin=1e-20 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear`.

Every reachable state of the eight cells at each process section's point of least leakage (-40 C, 1.28 V) and at 100 C, 1.95 V, first with the chosen options and then with one option changed at a time. A state moves when its power or a pg current differs from the chosen run by more than 0.1 % or the floor of the chosen state (the larger of 1e-3 of its largest pg current and 1e-15 A). A failure is a state that the checks of every run refuse: not reached, not settled, Kirchhoff's law over the pg pins and the inputs, or the gmin bound.

| options | corner | states | failed | moved | largest move, share of allowed |
|---|---|---|---|---|---|
| as chosen | tt_n40C_1v28 | 104 | 13 | 0 |  |
| as chosen | tt_100C_1v95 | 104 | 0 | 0 |  |
| as chosen | ff_n40C_1v28 | 104 | 9 | 0 |  |
| as chosen | ff_100C_1v95 | 104 | 0 | 0 |  |
| as chosen | ss_n40C_1v28 | 104 | 18 | 0 |  |
| as chosen | ss_100C_1v95 | 104 | 0 | 0 |  |
| as chosen | sf_n40C_1v28 | 104 | 18 | 0 |  |
| as chosen | sf_100C_1v95 | 104 | 0 | 0 |  |
| as chosen | fs_n40C_1v28 | 104 | 11 | 0 |  |
| as chosen | fs_100C_1v95 | 104 | 0 | 0 |  |
| gmin / 10 | tt_n40C_1v28 | 104 | 14 | 0 | 0.828 (dfbbp_1 `CLK&!D&RESET_B&SET_B&Q` VPB) |
| gmin / 10 | tt_100C_1v95 | 104 | 0 | 0 | 0.0364 (nand2_1 `!A&!B` VPB) |
| gmin / 10 | ff_n40C_1v28 | 104 | 10 | 0 | 0.645 (sdfxtp_1 `!CLK&D&SCD&SCE&Q` VPB) |
| gmin / 10 | ff_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| gmin / 10 | ss_n40C_1v28 | 104 | 12 | 4 | 1.11 (dfrtp_4 `CLK&!D&!RESET_B` power) |
| gmin / 10 | ss_100C_1v95 | 104 | 0 | 0 | 0.00457 (edfxtp_1 `CLK&!D&!DE&!Q` VPB) |
| gmin / 10 | sf_n40C_1v28 | 104 | 18 | 4 | 1.28 (dfbbp_1 `CLK&D&RESET_B&SET_B&Q` power) |
| gmin / 10 | sf_100C_1v95 | 104 | 0 | 0 | 1.65e-05 (edfxtp_1 `!CLK&D&DE&!Q` VNB) |
| gmin / 10 | fs_n40C_1v28 | 104 | 8 | 0 | 0.71 (edfxtp_1 `!CLK&D&!DE&!Q` power) |
| gmin / 10 | fs_100C_1v95 | 104 | 0 | 0 | 0.000194 (edfxtp_1 `CLK&!D&!DE&!Q` VPB) |
| abstol / 10 | tt_n40C_1v28 | 104 | 10 | 0 | 0.986 (edfxtp_1 `CLK&!D&!DE&Q` power) |
| abstol / 10 | tt_100C_1v95 | 104 | 0 | 0 | 0.00129 (inv_1 `!A` power) |
| abstol / 10 | ff_n40C_1v28 | 104 | 9 | 0 | 0.541 (dfrtp_4 `CLK&!D&!RESET_B` VPB) |
| abstol / 10 | ff_100C_1v95 | 104 | 0 | 0 | 0.0194 (nand2_1 `!A&!B` VPB) |
| abstol / 10 | ss_n40C_1v28 | 104 | 17 | 2 | 1.01 (dfrtp_4 `CLK&!D&!RESET_B` VPB) |
| abstol / 10 | ss_100C_1v95 | 104 | 0 | 0 | 0.019 (nand2_1 `!A&B` VPB) |
| abstol / 10 | sf_n40C_1v28 | 104 | 11 | 0 | 0.94 (edfxtp_1 `!CLK&!D&DE&Q` power) |
| abstol / 10 | sf_100C_1v95 | 104 | 0 | 0 | 0.0134 (nand2_1 `!A&!B` power) |
| abstol / 10 | fs_n40C_1v28 | 104 | 11 | 0 | 0.657 (edfxtp_1 `CLK&D&!DE&!Q` VPB) |
| abstol / 10 | fs_100C_1v95 | 104 | 0 | 0 | 0.0279 (nand2_1 `A&!B` VPB) |
| reltol / 10 | tt_n40C_1v28 | 104 | 11 | 0 | 0.983 (dfrtp_4 `!CLK&!D&RESET_B&!Q` VPB) |
| reltol / 10 | tt_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| reltol / 10 | ff_n40C_1v28 | 104 | 14 | 0 | 0.876 (dfrtp_4 `CLK&!D&!RESET_B` power) |
| reltol / 10 | ff_100C_1v95 | 104 | 0 | 0 | 0.000509 (dlxtn_2 `!D&GATE_N&Q` VPB) |
| reltol / 10 | ss_n40C_1v28 | 104 | 18 | 2 | 1.01 (dfrtp_4 `!CLK&D&RESET_B&!Q` power) |
| reltol / 10 | ss_100C_1v95 | 104 | 0 | 0 | 0.0191 (sdlclkp_1 `!CLK&!GATE&!SCE` VPB) |
| reltol / 10 | sf_n40C_1v28 | 104 | 14 | 0 | 0.874 (edfxtp_1 `CLK&!D&!DE&Q` power) |
| reltol / 10 | sf_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| reltol / 10 | fs_n40C_1v28 | 104 | 9 | 2 | 1.21 (dfbbp_1 `CLK&D&RESET_B&!SET_B` power) |
| reltol / 10 | fs_100C_1v95 | 104 | 0 | 0 | 0.000832 (edfxtp_1 `!CLK&D&DE&Q` VPB) |
| vntol / 10 | tt_n40C_1v28 | 104 | 14 | 2 | 1.07 (edfxtp_1 `!CLK&D&!DE&!Q` power) |
| vntol / 10 | tt_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| vntol / 10 | ff_n40C_1v28 | 104 | 8 | 0 | 0.794 (dfbbp_1 `CLK&!D&!RESET_B&!SET_B` VPB) |
| vntol / 10 | ff_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| vntol / 10 | ss_n40C_1v28 | 104 | 14 | 2 | 1.06 (edfxtp_1 `CLK&D&!DE&!Q` VPB) |
| vntol / 10 | ss_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| vntol / 10 | sf_n40C_1v28 | 104 | 15 | 0 | 0.802 (edfxtp_1 `CLK&D&!DE&Q` VPB) |
| vntol / 10 | sf_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| vntol / 10 | fs_n40C_1v28 | 104 | 11 | 0 | 0.897 (sdfxtp_1 `!CLK&D&!SCD&SCE&Q` VPB) |
| vntol / 10 | fs_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| itl1 x 10 | tt_n40C_1v28 | 104 | 15 | 0 | 0.549 (dfrtp_4 `!CLK&!D&RESET_B&!Q` VPB) |
| itl1 x 10 | tt_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| itl1 x 10 | ff_n40C_1v28 | 104 | 9 | 0 | 0.794 (dfbbp_1 `CLK&!D&!RESET_B&!SET_B` VPB) |
| itl1 x 10 | ff_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| itl1 x 10 | ss_n40C_1v28 | 104 | 18 | 0 | 0.0382 (nand2_1 `!A&!B` VPB) |
| itl1 x 10 | ss_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| itl1 x 10 | sf_n40C_1v28 | 104 | 22 | 0 | 0.137 (dfrtp_4 `!CLK&!D&!RESET_B` power) |
| itl1 x 10 | sf_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |
| itl1 x 10 | fs_n40C_1v28 | 104 | 11 | 0 | 0.663 (dfrtp_4 `CLK&!D&RESET_B&!Q` VPB) |
| itl1 x 10 | fs_100C_1v95 | 104 | 0 | 0 | 0 (dfbbp_1 `!CLK&!D&!RESET_B&!SET_B` VGND) |

Failures:

- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.62e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.41e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.69e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.27e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.34e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.54e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at ss_n40C_1v28: the pg and input currents sum to 1.69e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.35e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.37e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.41e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.75e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.24e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.49e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.49e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.81e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.96e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 2.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.02e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.21e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.48e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.35e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.66e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.99e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 2.07e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.35e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.43e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.32e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.39e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at ss_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at ss_n40C_1v28: the pg and input currents sum to 1.16e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.21e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.47e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.61e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.09e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at sf_n40C_1v28: the pg and input currents sum to 1.09e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.42e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.87e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.89e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at sf_n40C_1v28: the pg and input currents sum to 1.1e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at sf_n40C_1v28: the pg and input currents sum to 1.35e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.41e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&!D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.55e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.56e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.66e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at ss_n40C_1v28: the pg and input currents sum to 1.28e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at ss_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.17e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.24e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.86e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.25e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.43e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.68e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.19e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.33e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.4e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.07e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.1e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.31e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.4e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.54e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.81e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.36e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.38e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.11e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.46e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.26e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at sf_n40C_1v28: the pg and input currents sum to 1.28e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at sf_n40C_1v28: the pg and input currents sum to 1.29e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.36e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.57e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.6e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at ff_n40C_1v28: the pg and input currents sum to 1.09e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at ff_n40C_1v28: the pg and input currents sum to 1.24e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at fs_n40C_1v28: the pg and input currents sum to 1.17e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at fs_n40C_1v28: the pg and input currents sum to 1.19e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at sf_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 !CLK&D&RESET_B&SET_B&Q at tt_n40C_1v28: the pg and input currents sum to 1.45e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.17e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at fs_n40C_1v28: the pg and input currents sum to 1.1e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.22e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.23e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.1e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.3e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.15e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.27e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.39e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.02e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.05e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.27e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.28e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.94e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.1e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.39e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.4e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.07e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.25e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.39e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at ss_n40C_1v28: the pg and input currents sum to 1.01e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at ss_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.55e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&Q at sf_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&!D&RESET_B&SET_B&Q at sf_n40C_1v28: the pg and input currents sum to 1.43e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.13e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.41e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ff_n40C_1v28: the pg and input currents sum to 1.72e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.34e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at fs_n40C_1v28: the pg and input currents sum to 1.59e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.01e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.02e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.05e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at sf_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at ss_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.08e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.27e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&!RESET_B&SET_B at tt_n40C_1v28: the pg and input currents sum to 1.32e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&!SET_B at ff_n40C_1v28: the pg and input currents sum to 1.12e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&!SET_B at sf_n40C_1v28: the pg and input currents sum to 1.05e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&!SET_B at tt_n40C_1v28: the pg and input currents sum to 1.52e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.04e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at ff_n40C_1v28: the pg and input currents sum to 1.26e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.14e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.18e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at fs_n40C_1v28: the pg and input currents sum to 1.32e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.19e-15 A, above the floor 1e-15 A
- KCL does not close: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.2e-15 A, above the floor 1e-15 A
- KCL does not close: dfrtp_4 !CLK&D&!RESET_B at tt_n40C_1v28: the pg and input currents sum to 1.05e-15 A, above the floor 1e-15 A
- KCL does not close: dfrtp_4 !CLK&D&!RESET_B at tt_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: dfrtp_4 CLK&D&!RESET_B at fs_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: dfrtp_4 CLK&D&RESET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.02e-15 A, above the floor 1e-15 A
- KCL does not close: dfrtp_4 CLK&D&RESET_B&!Q at tt_n40C_1v28: the pg and input currents sum to 1.26e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 !CLK&!D&!DE&!Q at fs_n40C_1v28: the pg and input currents sum to 1.01e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&!D&DE&Q at ss_n40C_1v28: the pg and input currents sum to 1.06e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&!D&DE&Q at ss_n40C_1v28: the pg and input currents sum to 1.07e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&D&DE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.15e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&D&DE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.33e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&D&DE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.5e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&D&DE&Q at ss_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- KCL does not close: edfxtp_1 CLK&D&DE&Q at ss_n40C_1v28: the pg and input currents sum to 1.36e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.02e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.34e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.35e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&!Q at ss_n40C_1v28: the pg and input currents sum to 1.36e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.16e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.17e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&!SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.21e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.36e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 !CLK&D&SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.39e-15 A, above the floor 1e-15 A
- KCL does not close: sdfxtp_1 CLK&D&SCD&!SCE&Q at ss_n40C_1v28: the pg and input currents sum to 1.03e-15 A, above the floor 1e-15 A
- gmin bound exceeded: nand2_1 !A&!B at ss_n40C_1v28: gmin x sum|V| = 1.38e-20 A, more than 0.1 % of 1.73e-18 A
- ngspice failed: dfbbp_1 !CLK&!D&RESET_B&!SET_B at fs_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.008e-08, timestep = 1.41753e-11: trouble with node "vnb#branch"
- ngspice failed: dfbbp_1 CLK&!D&RESET_B&SET_B&Q at fs_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.008e-08, timestep = 1.33938e-11: trouble with node "xdut.a_1364_47#"
- ngspice failed: dfbbp_1 CLK&D&RESET_B&SET_B&!Q at sf_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.006e-08, timestep = 1.51424e-11: trouble with node "xdut.a_1429_21#"
- ngspice failed: dfrtp_4 !CLK&!D&RESET_B&Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.01041e-08, timestep = 8.43966e-12: trouble with node "vd#branch"
- ngspice failed: dfrtp_4 CLK&!D&!RESET_B at sf_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.006e-08, timestep = 1.43396e-11: trouble with node "xdut.a_761_289#"
- ngspice failed: dfrtp_4 CLK&!D&RESET_B&!Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.008e-08, timestep = 1.427e-11: trouble with node "xdut.a_805_47#"
- ngspice failed: dfrtp_4 CLK&!D&RESET_B&Q at ff_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.0088e-08, timestep = 1.52211e-11: trouble with node "xdut.a_805_47#"
- ngspice failed: dfrtp_4 CLK&!D&RESET_B&Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.01041e-08, timestep = 8.43966e-12: trouble with node "vd#branch"
- ngspice failed: dfrtp_4 CLK&D&RESET_B&!Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.008e-08, timestep = 1.427e-11: trouble with node "xdut.a_805_47#"
- ngspice failed: dfrtp_4 CLK&D&RESET_B&Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.01041e-08, timestep = 8.43966e-12: trouble with node "vd#branch"
- ngspice failed: dlxtn_2 D&GATE_N&Q at fs_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00737e-08, timestep = 1.29483e-11: trouble with node "xdut.a_565_413#"
- ngspice failed: dlxtn_2 D&GATE_N&Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00608e-08, timestep = 1.67416e-11: trouble with node "xdut.a_469_47#"
- ngspice failed: edfxtp_1 !CLK&!D&!DE&Q at sf_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00898e-08, timestep = 1.07593e-11: trouble with node "xdut.a_299_47#"
- ngspice failed: edfxtp_1 !CLK&!D&DE&Q at ff_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00916e-08, timestep = 1.71496e-11: trouble with node "vpwr#branch"
- ngspice failed: edfxtp_1 !CLK&D&DE&!Q at ff_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.006e-08, timestep = 1.03028e-11: trouble with node "xdut.a_381_369#"
- ngspice failed: edfxtp_1 CLK&!D&DE&!Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00608e-08, timestep = 1.69457e-11: trouble with node "vnb#branch"
- ngspice failed: edfxtp_1 CLK&!D&DE&Q at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00939e-08, timestep = 9.47729e-12: trouble with node "xdut.a_381_47#"
- ngspice failed: edfxtp_1 CLK&D&DE&!Q at tt_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.00782e-08, timestep = 1.39174e-11: trouble with node "xdut.a_381_369#"
- ngspice failed: sdlclkp_1 CLK&!GATE&!SCE&!GCLK at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.006e-08, timestep = 1.74283e-11: trouble with node "xdut.a_1094_47#"
- ngspice failed: sdlclkp_1 CLK&GATE&!SCE&!GCLK at ss_n40C_1v28: doAnalyses: TRAN:  Timestep too small; time = 5.006e-08, timestep = 1.74283e-11: trouble with node "xdut.a_1094_47#"
- not settled: dfbbp_1 !CLK&D&!RESET_B&SET_B at sf_n40C_1v28: I(VPB) moved from 1.263e-13 A to 1.274e-13 A between t_hold/10 and t_hold, and no op was solved from the seed (op: Error: The operating point could not be simulated successfully.) (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at sf_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) -1.464e-18 A at t_hold/10 and -1.368e-17 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) -1.587e-18 A at t_hold/10 and 6.852e-18 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 2.987e-18 A at t_hold/10 and -2.685e-18 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 3.443e-18 A at t_hold/10 and -8.448e-18 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&!Q at tt_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: dfrtp_4 CLK&!D&RESET_B&Q at ss_n40C_1v28: the seeded operating point holds another state (Q=0.00108 V) (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at sf_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at sf_n40C_1v28: the tightened operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 1.15e-17 A at t_hold/10 and -5.569e-18 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 3.156e-18 A at t_hold/10 and 1.034e-17 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 4.411e-18 A at t_hold/10 and -2.125e-17 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at ss_n40C_1v28: op and transient disagree: I(VPWR) 6.781e-18 A at t_hold/10 and 4.648e-18 A at t_hold, 3.248e-09 A in the seeded operating point (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&!Q at tt_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: dfrtp_4 CLK&D&RESET_B&Q at ss_n40C_1v28: the seeded operating point holds another state (Q=0.00108 V) (hold 100 s)
- not settled: dlxtn_2 D&GATE_N&Q at fs_n40C_1v28: the seeded operating point holds another state (Q=3.07e-11 V) (hold 100 s)
- not settled: dlxtn_2 D&GATE_N&Q at ss_n40C_1v28: the seeded operating point holds another state (Q=2.23e-11 V) (hold 100 s)
- not settled: edfxtp_1 !CLK&!D&!DE&!Q at fs_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: edfxtp_1 !CLK&!D&!DE&Q at sf_n40C_1v28: the seeded operating point holds another state (Q=2.23e-11 V) (hold 100 s)
- not settled: edfxtp_1 !CLK&!D&DE&Q at sf_n40C_1v28: the seeded operating point holds another state (Q=2.23e-11 V) (hold 100 s)
- not settled: edfxtp_1 CLK&!D&!DE&!Q at fs_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: edfxtp_1 CLK&!D&!DE&Q at sf_n40C_1v28: the seeded operating point holds another state (Q=2.23e-11 V) (hold 100 s)
- not settled: edfxtp_1 CLK&!D&DE&Q at sf_n40C_1v28: the seeded operating point holds another state (Q=0.485 V) (hold 100 s)
- not settled: edfxtp_1 CLK&D&DE&Q at sf_n40C_1v28: the seeded operating point holds another state (Q=2.23e-11 V) (hold 100 s)
- not settled: sdfxtp_1 CLK&!D&!SCD&!SCE&!Q at sf_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: sdfxtp_1 CLK&!D&!SCD&SCE&!Q at sf_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: sdfxtp_1 CLK&D&!SCD&!SCE&!Q at sf_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: sdfxtp_1 CLK&D&!SCD&!SCE&!Q at tt_n40C_1v28: the seeded operating point holds another state (Q=1.28 V) (hold 100 s)
- not settled: sdlclkp_1 CLK&!GATE&!SCE&!GCLK at ss_n40C_1v28: the seeded operating point holds another state (GCLK=1.28 V) (hold 100 s)
- not settled: sdlclkp_1 CLK&!GATE&SCE&!GCLK at ss_n40C_1v28: the seeded operating point holds another state (GCLK=1.28 V) (hold 100 s)
- not settled: sdlclkp_1 CLK&!GATE&SCE&!GCLK at ss_n40C_1v28: the tightened operating point holds another state (GCLK=1.28 V) (hold 100 s)
- not settled: sdlclkp_1 CLK&GATE&!SCE&!GCLK at ss_n40C_1v28: the seeded operating point holds another state (GCLK=1.28 V) (hold 100 s)

Moves beyond the allowance:

- gmin / 10: dfrtp_4 `CLK&!D&!RESET_B` at ss_n40C_1v28, power: 1.16744e-13 against 1.15322e-13, 1.11 times the allowed
- gmin / 10: dfrtp_4 `CLK&!D&!RESET_B` at ss_n40C_1v28, VPB: 9.12097e-14 against 9.01062e-14, 1.1 times the allowed
- gmin / 10: dfrtp_4 `CLK&D&!RESET_B` at ss_n40C_1v28, power: 1.78717e-13 against 1.77423e-13, 1.01 times the allowed
- gmin / 10: dfrtp_4 `CLK&D&!RESET_B` at ss_n40C_1v28, VPB: 1.39613e-13 against 1.38605e-13, 1.01 times the allowed
- gmin / 10: dfbbp_1 `CLK&D&RESET_B&SET_B&Q` at sf_n40C_1v28, power: 1.9645e-13 against 1.94812e-13, 1.28 times the allowed
- gmin / 10: dfbbp_1 `CLK&D&RESET_B&SET_B&Q` at sf_n40C_1v28, VPB: 1.40114e-13 against 1.38846e-13, 1.27 times the allowed
- gmin / 10: edfxtp_1 `CLK&D&!DE&Q` at sf_n40C_1v28, power: 1.4421e-13 against 1.45538e-13, 1.04 times the allowed
- gmin / 10: edfxtp_1 `CLK&D&!DE&Q` at sf_n40C_1v28, VPB: 1.036e-13 against 1.04619e-13, 1.02 times the allowed
- abstol / 10: dfrtp_4 `CLK&!D&!RESET_B` at ss_n40C_1v28, power: 1.16744e-13 against 1.1546e-13, 1 times the allowed
- abstol / 10: dfrtp_4 `CLK&!D&!RESET_B` at ss_n40C_1v28, VPB: 9.12097e-14 against 9.0196e-14, 1.01 times the allowed
- reltol / 10: dfrtp_4 `!CLK&D&RESET_B&!Q` at ss_n40C_1v28, power: 1.63521e-13 against 1.62228e-13, 1.01 times the allowed
- reltol / 10: dfrtp_4 `!CLK&D&RESET_B&!Q` at ss_n40C_1v28, VPB: 1.27711e-13 against 1.2671e-13, 1 times the allowed
- reltol / 10: dfbbp_1 `CLK&D&RESET_B&!SET_B` at fs_n40C_1v28, power: 1.78852e-13 against 1.80399e-13, 1.21 times the allowed
- reltol / 10: dfbbp_1 `CLK&D&RESET_B&!SET_B` at fs_n40C_1v28, VPB: 1.39249e-13 against 1.40451e-13, 1.2 times the allowed
- vntol / 10: edfxtp_1 `!CLK&D&!DE&!Q` at tt_n40C_1v28, power: 7.13863e-14 against 7.00221e-14, 1.07 times the allowed
- vntol / 10: edfxtp_1 `!CLK&D&!DE&!Q` at tt_n40C_1v28, VPB: 5.56316e-14 against 5.45832e-14, 1.05 times the allowed
- vntol / 10: edfxtp_1 `CLK&D&!DE&!Q` at ss_n40C_1v28, power: 6.52138e-14 against 6.38768e-14, 1.04 times the allowed
- vntol / 10: edfxtp_1 `CLK&D&!DE&!Q` at ss_n40C_1v28, VPB: 5.09525e-14 against 4.98942e-14, 1.06 times the allowed
