# dlxtn_2: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 34.4 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `D&GATE_N&!Q` 15.04 pW; least: `!D&GATE_N&Q` 5.925 pW
- cell_leakage_power: 10.45 pW as written; plain mean of the states 10.45 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!D&!GATE_N` | `!D&!GATE_N&!Q` | 12.47 | 8.239 | +51.3 | 0.195 | 6.732 | 97 | X4 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!D&GATE_N&!Q` | `!D&GATE_N&!Q` | 12.51 | 8.16 | +53.3 | 0.1927 | 6.757 | 97 | X14 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!D&GATE_N&Q` | `!D&GATE_N&Q` | 5.925 | 7.186 | -17.5 | 0.3632 | 2.929 | 89 | X15 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `D&!GATE_N` | `D&!GATE_N&Q` | 8.384 | 8.107 | +3.4 | 0.3005 | 4.357 | 94 | X15 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `D&GATE_N&!Q` | `D&GATE_N&!Q` | 15.04 | 9.609 | +56.5 | 0.1697 | 8.185 | 98 | X14 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `D&GATE_N&Q` | `D&GATE_N&Q` | 8.384 | 8.013 | +4.6 | 0.3005 | 4.357 | 94 | X15 pfet_01v8_hvt w=1 GIDL | 1.499 |

Impossible combinations (2, not simulated):

| inputs | stored | rule |
|---|---|---|
| D=0 GATE_N=0 | IQ=1 | transparent latch (enable true) forces IQ=data_in=0 |
| D=1 GATE_N=0 | IQ=0 | transparent latch (enable true) forces IQ=data_in=1 |
