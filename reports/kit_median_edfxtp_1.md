# edfxtp_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 53.3 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `CLK&D&DE&Q` 23.28 pW; least: `!CLK&!D&!DE&!Q` 10.72 pW
- cell_leakage_power: 15.37 pW as written; plain mean of the states 15.37 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!CLK&!D&!DE&!Q` | `!CLK&!D&!DE&!Q` | 10.72 | 11.45 | -6.4 | 0.147 | 5.807 | 97 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `!CLK&!D&!DE&Q` | `!CLK&!D&!DE&Q` | 14.12 | 6.793 | +107.8 | 0.335 | 7.508 | 96 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&DE&!Q` | `!CLK&!D&DE&!Q` | 13.24 | 12.15 | +9.0 | 0.1224 | 7.235 | 98 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `!CLK&!D&DE&Q` | `!CLK&!D&DE&Q` | 12.4 | 6.992 | +77.4 | 0.2545 | 6.637 | 96 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!DE&!Q` | `!CLK&D&!DE&!Q` | 10.75 | 11.66 | -7.8 | 0.1675 | 5.807 | 97 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `!CLK&D&!DE&Q` | `!CLK&D&!DE&Q` | 16.55 | 5.466 | +202.9 | 0.3314 | 8.865 | 96 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&DE&!Q` | `!CLK&D&DE&!Q` | 17.59 | 14.4 | +22.2 | 0.2386 | 9.536 | 98 | X16 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&DE&Q` | `!CLK&D&DE&Q` | 19.08 | 7.869 | +142.5 | 0.3067 | 10.29 | 97 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!DE&!Q` | `CLK&!D&!DE&!Q` | 10.75 | 11.83 | -9.1 | 0.168 | 5.807 | 97 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `CLK&!D&!DE&Q` | `CLK&!D&!DE&Q` | 18.31 | 6.978 | +162.4 | 0.3363 | 9.836 | 97 | X5 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&!D&DE&!Q` | `CLK&!D&DE&!Q` | 13.28 | 12.53 | +6.0 | 0.1434 | 7.235 | 98 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `CLK&!D&DE&Q` | `CLK&!D&DE&Q` | 14.25 | 7.189 | +98.2 | 0.399 | 7.516 | 95 | X11 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&!DE&!Q` | `CLK&D&!DE&!Q` | 10.79 | 12.04 | -10.4 | 0.1885 | 5.807 | 97 | X6 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `CLK&D&!DE&Q` | `CLK&D&!DE&Q` | 20.75 | 5.651 | +267.1 | 0.3328 | 11.19 | 97 | X5 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&DE&!Q` | `CLK&D&DE&!Q` | 20.06 | 15.54 | +29.1 | 0.1625 | 10.98 | 99 | X5 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&DE&Q` | `CLK&D&DE&Q` | 23.28 | 8.055 | +189.0 | 0.308 | 12.62 | 98 | X5 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
