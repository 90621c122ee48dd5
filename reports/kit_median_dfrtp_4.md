# dfrtp_4: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 112.3 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `CLK&D&RESET_B&!Q` 28.44 pW; least: `CLK&!D&RESET_B&Q` 16.2 pW
- cell_leakage_power: 23.51 pW as written; plain mean of the states 23.09 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!CLK&!D&!RESET_B` | `!RESET_B&!CLK&!D&!Q` | 24.42 | 11.75 | +107.9 | 0.09778 | 13.47 | 99 | X14 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&!D&RESET_B&!Q` | `RESET_B&!CLK&!D&!Q` | 24.48 | 12.12 | +101.9 | 0.1266 | 13.47 | 99 | X14 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&!D&RESET_B&Q` | `RESET_B&!CLK&!D&Q` | 18.44 | 8.576 | +115.0 | 0.6012 | 9.642 | 94 | X14 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!RESET_B` | `!RESET_B&!CLK&D&!Q` | 26.05 | 12.07 | +115.8 | 0.2175 | 14.25 | 98 | X14 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&RESET_B&!Q` | `RESET_B&!CLK&D&!Q` | 26.09 | 12.24 | +113.2 | 0.2435 | 14.25 | 98 | X14 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&RESET_B&Q` | `RESET_B&!CLK&D&Q` | 19.9 | 7.035 | +182.9 | 0.6322 | 10.42 | 94 | X20 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!RESET_B` | `!RESET_B&CLK&!D&!Q` | 20.23 | 11.6 | +74.4 | 0.09773 | 11.14 | 99 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&RESET_B&!Q` | `RESET_B&CLK&!D&!Q` | 20.32 | 12.4 | +63.9 | 0.1463 | 11.14 | 99 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&RESET_B&Q` | `RESET_B&CLK&!D&Q` | 16.2 | 7.833 | +106.8 | 0.6854 | 8.313 | 92 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&!RESET_B` | `!RESET_B&CLK&D&!Q` | 28.35 | 12.65 | +124.1 | 0.1125 | 15.64 | 99 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&RESET_B&!Q` | `RESET_B&CLK&D&!Q` | 28.44 | 13.45 | +111.5 | 0.161 | 15.64 | 99 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&RESET_B&Q` | `RESET_B&CLK&D&Q` | 24.16 | 7.284 | +231.7 | 0.6141 | 12.81 | 95 | X17 pfet_01v8_hvt w=0.42 GIDL | 4.497 |

Impossible combinations (4, not simulated):

| inputs | stored | rule |
|---|---|---|
| CLK=0 D=0 RESET_B=0 | IQ=1 | asserted clear forces IQ=0 |
| CLK=0 D=1 RESET_B=0 | IQ=1 | asserted clear forces IQ=0 |
| CLK=1 D=0 RESET_B=0 | IQ=1 | asserted clear forces IQ=0 |
| CLK=1 D=1 RESET_B=0 | IQ=1 | asserted clear forces IQ=0 |
