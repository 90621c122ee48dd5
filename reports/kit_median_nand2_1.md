# nand2_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 26.1 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `A&B` 5.449 pW; least: `!A&!B` 0.05869 pW
- cell_leakage_power: 1.484 pW as written; plain mean of the states 1.484 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's seeded operating point; w is in um.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!A&!B` | `!A&!B` | 0.05869 | 0.03006 | +95.2 | 0.03261 | -6.939e-06 | 0 | X3 nfet_01v8 w=0.65 channel | 0.02259 |
| `!A&B` | `!A&B` | 0.2217 | 0.2796 | -20.7 | 0.1232 | -4.163e-05 | 0 | X3 nfet_01v8 w=0.65 channel | 0.1131 |
| `A&!B` | `A&!B` | 0.2083 | 0.2199 | -5.3 | 0.1157 | -4.163e-05 | 0 | X3 nfet_01v8 w=0.65 channel | 0.1057 |
| `A&B` | `A&B` | 5.449 | 7.942 | -31.4 | 0.00914 | 3.018 | 99 | X0 pfet_01v8_hvt w=1 GIDL | 1.499 |
