# inv_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 39.4 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `A` 2.708 pW; least: `!A` 0.2049 pW
- cell_leakage_power: 1.456 pW as written; plain mean of the states 1.456 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!A` | `!A` | 0.2049 | 0.1958 | +4.6 | 0.1138 | -6.939e-06 | 0 | X0 nfet_01v8 w=0.65 channel | 0.1131 |
| `A` | `A` | 2.708 | 10.46 | -74.1 | 0.004571 | 1.5 | 100 | X1 pfet_01v8_hvt w=1 GIDL | 1.499 |
