# inv_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 43.6 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `A` 2.725 pW; least: `!A` 0.2217 pW
- cell_leakage_power: 1.473 pW as written; plain mean of the states 1.473 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's seeded operating point; w is in um.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!A` | `!A` | 0.2217 | 0.1958 | +13.2 | 0.1232 | -1.388e-05 | 0 | X0 nfet_01v8 w=0.65 channel | 0.1131 |
| `A` | `A` | 2.725 | 10.46 | -73.9 | 0.004573 | 1.509 | 99 | X1 pfet_01v8_hvt w=1 GIDL | 1.499 |
