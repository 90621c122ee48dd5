# dlxtn_2: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 34.3 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `D&GATE_N&!Q` 15.21 pW; least: `!D&GATE_N&Q` 6.098 pW
- cell_leakage_power: 10.62 pW as written; plain mean of the states 10.63 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's seeded operating point; w is in um.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!D&!GATE_N` | `!D&!GATE_N&!Q` | 12.64 | 8.239 | +53.4 | 0.223 | 6.799 | 96 | X3 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!D&GATE_N&!Q` | `!D&GATE_N&!Q` | 12.68 | 8.16 | +55.4 | 0.2206 | 6.823 | 96 | X6 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!D&GATE_N&Q` | `!D&GATE_N&Q` | 6.098 | 7.186 | -15.1 | 0.4407 | 2.947 | 86 | X19 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `D&!GATE_N` | `D&!GATE_N&Q` | 8.576 | 8.107 | +5.8 | 0.3792 | 4.385 | 91 | X19 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `D&GATE_N&!Q` | `D&GATE_N&!Q` | 15.21 | 9.609 | +58.2 | 0.1886 | 8.259 | 97 | X6 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `D&GATE_N&Q` | `D&GATE_N&Q` | 8.576 | 8.013 | +7.0 | 0.3792 | 4.385 | 91 | X19 pfet_01v8_hvt w=1 GIDL | 1.499 |

Impossible combinations (2, not simulated):

| inputs | stored | rule |
|---|---|---|
| D=0 GATE_N=0 | IQ=1 | transparent latch (enable true) forces IQ=data_in=0 |
| D=1 GATE_N=0 | IQ=0 | transparent latch (enable true) forces IQ=data_in=1 |
