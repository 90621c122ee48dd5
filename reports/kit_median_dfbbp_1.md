# dfbbp_1: states against the kit's tt_025C_1v80 leakage_power

Made by `leakwatch kit-median --limit-pct 25`, from leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib.

- median of abs(relative error): 63.1 % (the limit for the six cells of use case 1 is 25 %)
- worst state: `CLK&D&RESET_B&SET_B&!Q` 29.97 pW; least: `!CLK&!D&!RESET_B&!SET_B` 12.61 pW
- cell_leakage_power: 21.58 pW as written; plain mean of the states 22.03 pW

GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a share of the current drawn from VPWR and VPB. The dominant device carries the greatest current of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed operating point, and the device names are those of the kit's layout as extracted; w is in um. A state written from its settled transient has no solved operating point to break down.

| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % | dominant device | its pA |
|---|---|---|---|---|---|---|---|---|---|
| `!CLK&!D&!RESET_B&!SET_B` | `!SET_B&!RESET_B&!CLK&!D&Q&!Q_N` | 12.61 | 12.43 | +1.4 | 0.3165 | 6.689 | 95 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&!RESET_B&SET_B` | `SET_B&!RESET_B&!CLK&!D&!Q&Q_N` | 19.17 | 11.35 | +68.9 | 0.2874 | 10.36 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&RESET_B&!SET_B` | `!SET_B&RESET_B&!CLK&!D&Q&!Q_N` | 15.1 | 13.7 | +10.2 | 0.2703 | 8.117 | 97 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&RESET_B&SET_B&!Q` | `SET_B&RESET_B&!CLK&!D&!Q&Q_N` | 21.71 | 13.7 | +58.5 | 0.2719 | 11.79 | 98 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&!D&RESET_B&SET_B&Q` | `SET_B&RESET_B&!CLK&!D&Q&!Q_N` | 22.07 | 15.14 | +45.8 | 0.4319 | 11.83 | 96 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!RESET_B&!SET_B` | `!SET_B&!RESET_B&!CLK&D&Q&!Q_N` | 20.58 | 12.3 | +67.3 | 0.2471 | 11.19 | 98 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&!RESET_B&SET_B` | `SET_B&!RESET_B&!CLK&D&!Q&Q_N` | 24.7 | 11.47 | +115.3 | 0.2616 | 13.46 | 98 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&RESET_B&!SET_B` | `!SET_B&RESET_B&!CLK&D&Q&!Q_N` | 23.03 | 13.17 | +74.9 | 0.1804 | 12.61 | 99 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&RESET_B&SET_B&!Q` | `SET_B&RESET_B&!CLK&D&!Q&Q_N` | 23.5 | 14.61 | +60.8 | 0.4862 | 12.57 | 96 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `!CLK&D&RESET_B&SET_B&Q` | `SET_B&RESET_B&!CLK&D&Q&!Q_N` | 23.81 | 15.49 | +53.6 | 0.611 | 12.61 | 95 | X17 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!RESET_B&!SET_B` | `!SET_B&!RESET_B&CLK&!D&Q&!Q_N` | 16.77 | 12.92 | +29.8 | 0.3217 | 8.994 | 96 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&!RESET_B&SET_B` | `SET_B&!RESET_B&CLK&!D&!Q&Q_N` | 19.3 | 11.67 | +65.4 | 0.3625 | 10.36 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&RESET_B&!SET_B` | `!SET_B&RESET_B&CLK&!D&Q&!Q_N` | 19.22 | 13.78 | +39.5 | 0.255 | 10.42 | 98 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&RESET_B&SET_B&!Q` | `SET_B&RESET_B&CLK&!D&!Q&Q_N` | 21.85 | 14.02 | +55.8 | 0.347 | 11.79 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&!D&RESET_B&SET_B&Q` | `SET_B&RESET_B&CLK&!D&Q&!Q_N` | 20 | 16.11 | +24.1 | 0.6856 | 10.42 | 94 | X13 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&!RESET_B&!SET_B` | `!SET_B&!RESET_B&CLK&D&Q&!Q_N` | 24.74 | 12.5 | +97.9 | 0.2504 | 13.49 | 98 | X30 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&!RESET_B&SET_B` | `SET_B&!RESET_B&CLK&D&!Q&Q_N` | 27.42 | 12.67 | +116.4 | 0.3772 | 14.86 | 97 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&RESET_B&!SET_B` | `!SET_B&RESET_B&CLK&D&Q&!Q_N` | 27.19 | 13.37 | +103.4 | 0.1837 | 14.92 | 99 | X30 pfet_01v8_hvt w=0.42 GIDL | 4.497 |
| `CLK&D&RESET_B&SET_B&!Q` | `SET_B&RESET_B&CLK&D&!Q&Q_N` | 29.97 | 15.02 | +99.5 | 0.3618 | 16.29 | 98 | X10 pfet_01v8_hvt w=0.42 GIDL | 2.249 |
| `CLK&D&RESET_B&SET_B&Q` | `SET_B&RESET_B&CLK&D&Q&!Q_N` | 27.96 | 15.7 | +78.2 | 0.6143 | 14.92 | 96 | X30 pfet_01v8_hvt w=0.42 GIDL | 4.497 |

Impossible combinations (12, not simulated):

| inputs | stored | rule |
|---|---|---|
| CLK=0 D=0 RESET_B=0 SET_B=0 | IQ=0 | clear and preset both asserted force IQ=1 (clear_preset_var1) |
| CLK=0 D=0 RESET_B=0 SET_B=1 | IQ=1 | asserted clear forces IQ=0 |
| CLK=0 D=0 RESET_B=1 SET_B=0 | IQ=0 | asserted preset forces IQ=1 |
| CLK=0 D=1 RESET_B=0 SET_B=0 | IQ=0 | clear and preset both asserted force IQ=1 (clear_preset_var1) |
| CLK=0 D=1 RESET_B=0 SET_B=1 | IQ=1 | asserted clear forces IQ=0 |
| CLK=0 D=1 RESET_B=1 SET_B=0 | IQ=0 | asserted preset forces IQ=1 |
| CLK=1 D=0 RESET_B=0 SET_B=0 | IQ=0 | clear and preset both asserted force IQ=1 (clear_preset_var1) |
| CLK=1 D=0 RESET_B=0 SET_B=1 | IQ=1 | asserted clear forces IQ=0 |
| CLK=1 D=0 RESET_B=1 SET_B=0 | IQ=0 | asserted preset forces IQ=1 |
| CLK=1 D=1 RESET_B=0 SET_B=0 | IQ=0 | clear and preset both asserted force IQ=1 (clear_preset_var1) |
| CLK=1 D=1 RESET_B=0 SET_B=1 | IQ=1 | asserted clear forces IQ=0 |
| CLK=1 D=1 RESET_B=1 SET_B=0 | IQ=0 | asserted preset forces IQ=1 |
