# sdlclkp_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 42.6 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `CLK&GATE&!SCE&GCLK` 19.04 pW; least: `!CLK&!GATE&!SCE` 8.174 pW
- cell_leakage_power: 13.18 pW as written; plain mean of the states 13.34 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!CLK&!GATE&!SCE` | `!CLK&!GATE&!GCLK&!SCE` | 8.174 | 13.88 | -41.1 | 0.1133 | 4.428 | 97 | X1 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `!CLK&!GATE&SCE` | `!CLK&!GATE&!GCLK&SCE` | 9.779 | 8.765 | +11.6 | 0.1834 | 5.249 | 97 | X7 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&GATE&!SCE` | `!CLK&GATE&!GCLK&!SCE` | 12.22 | 8.609 | +42.0 | 0.185 | 6.606 | 97 | X7 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&GATE&SCE` | `!CLK&GATE&!GCLK&SCE` | 12.22 | 7.887 | +54.9 | 0.1799 | 6.607 | 97 | X7 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!GATE&!SCE&!GCLK` | `CLK&!GATE&!GCLK&!SCE` | 8.262 | 14.53 | -43.1 | 0.1619 | 4.428 | 96 | X1 pfet_01v8_hvt w=1 GIDL | 1.499 |
| `CLK&!GATE&!SCE&GCLK` | `CLK&!GATE&GCLK&!SCE` | 12.59 | 7.08 | +77.9 | 0.3822 | 6.615 | 95 | X8 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!GATE&SCE&!GCLK` | `CLK&!GATE&!GCLK&SCE` | 12.41 | 15.38 | -19.3 | 0.148 | 6.748 | 98 | X8 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!GATE&SCE&GCLK` | `CLK&!GATE&GCLK&SCE` | 16.59 | 6.495 | +155.5 | 0.2823 | 8.935 | 97 | X8 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&GATE&!SCE&!GCLK` | `CLK&GATE&!GCLK&!SCE` | 14.86 | 15.22 | -2.4 | 0.1495 | 8.105 | 98 | X8 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&GATE&!SCE&GCLK` | `CLK&GATE&GCLK&!SCE` | 19.04 | 6.338 | +200.4 | 0.2838 | 10.29 | 97 | X8 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&GATE&SCE&!GCLK` | `CLK&GATE&!GCLK&SCE` | 14.85 | 14.5 | +2.4 | 0.1444 | 8.106 | 98 | X8 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&GATE&SCE&GCLK` | `CLK&GATE&GCLK&SCE` | 19.03 | 5.617 | +238.8 | 0.2787 | 10.29 | 97 | X8 pfet_01v8_hvt w=0.42 GIDL | 4.497 |

Impossible combinations (4, not simulated):

| inputs | stored | rule |
|---|---|---|
| CLK=0 GATE=0 SCE=0 | M0=1 | statetable row CLK=L GATE=L SCE=L forces M0=0 |
| CLK=0 GATE=0 SCE=1 | M0=0 | statetable row CLK=L GATE=L SCE=H forces M0=1 |
| CLK=0 GATE=1 SCE=0 | M0=0 | statetable row CLK=L GATE=H SCE=L forces M0=1 |
| CLK=0 GATE=1 SCE=1 | M0=0 | statetable row CLK=L GATE=H SCE=H forces M0=1 |
