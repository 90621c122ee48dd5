# nand2_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 30.2 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `A&B` 5.414 pW; least: `!A&!B` 0.01752 pW
- cell_leakage_power: 1.448 pW as written; plain mean of the states 1.448 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!A&!B` | `!A&!B` | 0.01752 | 0.03006 | -41.7 | 0.009764 | -2.776e-05 | 0 | X1 nfet_01v8 w=0.65 channel | 0.009131 |
| `!A&B` | `!A&B` | 0.2048 | 0.2796 | -26.7 | 0.1138 | -2.082e-05 | 0 | X1 nfet_01v8 w=0.65 channel | 0.1131 |
| `A&!B` | `A&!B` | 0.157 | 0.2199 | -28.6 | 0.08726 | -2.082e-05 | 0 | X1 nfet_01v8 w=0.65 channel | 0.08663 |
| `A&B` | `A&B` | 5.414 | 7.942 | -31.8 | 0.009142 | 2.998 | 100 | X0 pfet_01v8_hvt w=1 GIDL | 1.499 |
