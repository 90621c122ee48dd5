# sdfxtp_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 67.7 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `CLK&D&SCD&SCE&!Q` 21.68 pW; least: `CLK&!D&!SCD&!SCE&Q` 10.14 pW
- cell_leakage_power: 16.19 pW as written; plain mean of the states 16.19 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!CLK&!D&!SCD&!SCE&!Q` | `!CLK&!D&!SCD&!SCE&!Q` | 16.53 | 8.454 | +95.6 | 0.2296 | 8.956 | 97 | X25 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&!D&!SCD&!SCE&Q` | `!CLK&!D&!SCD&!SCE&Q` | 12.46 | 9.081 | +37.2 | 0.2948 | 6.626 | 96 | X25 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&!SCD&SCE&!Q` | `!CLK&!D&!SCD&SCE&!Q` | 19.05 | 9.193 | +107.2 | 0.1976 | 10.38 | 98 | X25 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&!D&!SCD&SCE&Q` | `!CLK&!D&!SCD&SCE&Q` | 14.97 | 9.82 | +52.5 | 0.2627 | 8.055 | 97 | X25 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&SCD&!SCE&!Q` | `!CLK&!D&SCD&!SCE&!Q` | 16.58 | 8.94 | +85.5 | 0.2574 | 8.956 | 97 | X25 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&!D&SCD&!SCE&Q` | `!CLK&!D&SCD&!SCE&Q` | 12.51 | 9.567 | +30.7 | 0.3226 | 6.626 | 95 | X25 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&SCD&SCE&!Q` | `!CLK&!D&SCD&SCE&!Q` | 16.93 | 10.92 | +55.0 | 0.3251 | 9.078 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&SCD&SCE&Q` | `!CLK&!D&SCD&SCE&Q` | 12.7 | 10.13 | +25.3 | 0.3043 | 6.749 | 96 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!SCD&!SCE&!Q` | `!CLK&D&!SCD&!SCE&!Q` | 19.29 | 9.776 | +97.3 | 0.353 | 10.36 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!SCD&!SCE&Q` | `!CLK&D&!SCD&!SCE&Q` | 15.06 | 8.99 | +67.5 | 0.3322 | 8.035 | 96 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!SCD&SCE&!Q` | `!CLK&D&!SCD&SCE&!Q` | 19.08 | 9.565 | +99.5 | 0.2181 | 10.38 | 98 | X25 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `!CLK&D&!SCD&SCE&Q` | `!CLK&D&!SCD&SCE&Q` | 15.01 | 10.19 | +47.3 | 0.2833 | 8.055 | 97 | X25 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&SCD&!SCE&!Q` | `!CLK&D&SCD&!SCE&!Q` | 19.28 | 9.319 | +106.9 | 0.3479 | 10.36 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&SCD&!SCE&Q` | `!CLK&D&SCD&!SCE&Q` | 15.05 | 8.533 | +76.4 | 0.327 | 8.035 | 96 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&SCD&SCE&!Q` | `!CLK&D&SCD&SCE&!Q` | 19.36 | 10.57 | +83.1 | 0.3215 | 10.44 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&SCD&SCE&Q` | `!CLK&D&SCD&SCE&Q` | 15.13 | 9.787 | +54.6 | 0.3007 | 8.106 | 96 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!SCD&!SCE&!Q` | `CLK&!D&!SCD&!SCE&!Q` | 12.38 | 8.548 | +44.8 | 0.2492 | 6.627 | 96 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!SCD&!SCE&Q` | `CLK&!D&!SCD&!SCE&Q` | 10.14 | 9.312 | +8.9 | 0.3772 | 5.258 | 93 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!SCD&SCE&!Q` | `CLK&!D&!SCD&SCE&!Q` | 14.89 | 9.287 | +60.3 | 0.2172 | 8.056 | 97 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!SCD&SCE&Q` | `CLK&!D&!SCD&SCE&Q` | 12.66 | 10.05 | +25.9 | 0.3451 | 6.687 | 95 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&SCD&!SCE&!Q` | `CLK&!D&SCD&!SCE&!Q` | 12.43 | 9.034 | +37.6 | 0.277 | 6.627 | 96 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&SCD&!SCE&Q` | `CLK&!D&SCD&!SCE&Q` | 10.19 | 9.798 | +4.0 | 0.405 | 5.258 | 93 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&SCD&SCE&!Q` | `CLK&!D&SCD&SCE&!Q` | 19.24 | 11.07 | +73.8 | 0.2427 | 10.45 | 98 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&SCD&SCE&Q` | `CLK&!D&SCD&SCE&Q` | 16.85 | 10.04 | +67.9 | 0.2847 | 9.078 | 97 | X1 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&!SCD&!SCE&!Q` | `CLK&D&!SCD&!SCE&!Q` | 21.61 | 9.932 | +117.5 | 0.2706 | 11.73 | 98 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&!SCD&!SCE&Q` | `CLK&D&!SCD&!SCE&Q` | 19.22 | 8.895 | +116.1 | 0.3126 | 10.36 | 97 | X1 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&!SCD&SCE&!Q` | `CLK&D&!SCD&SCE&!Q` | 14.93 | 9.659 | +54.6 | 0.2377 | 8.056 | 97 | X22 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&!SCD&SCE&Q` | `CLK&D&!SCD&SCE&Q` | 12.69 | 10.42 | +21.8 | 0.3656 | 6.687 | 95 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&SCD&!SCE&!Q` | `CLK&D&SCD&!SCE&!Q` | 21.6 | 9.475 | +127.9 | 0.2655 | 11.73 | 98 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&SCD&!SCE&Q` | `CLK&D&SCD&!SCE&Q` | 19.21 | 8.438 | +127.7 | 0.3074 | 10.36 | 97 | X1 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&SCD&SCE&!Q` | `CLK&D&SCD&SCE&!Q` | 21.68 | 10.73 | +102.0 | 0.2391 | 11.8 | 98 | X1 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&SCD&SCE&Q` | `CLK&D&SCD&SCE&Q` | 19.29 | 9.692 | +99.0 | 0.2811 | 10.44 | 97 | X1 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
