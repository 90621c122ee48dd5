# Kit median at tt_025C_1v80

Made by `leakwatch kit-median --limit-pct 25`.

Every state of the characterised file against the kit's tt leakage_power of the shipped `when` that covers it. The limit applies to the six cells of use case 1; the ring cells' medians are printed, not gated.

| cell | median % | worst state | pW | least state | pW | released |
|---|---|---|---|---|---|---|
| dfbbp_1 | 63.1 | `CLK&D&RESET_B&SET_B&!Q` | 29.97 | `!CLK&!D&!RESET_B&!SET_B` | 12.61 | no |
| sdfxtp_1 | 67.7 | `CLK&D&SCD&SCE&!Q` | 21.68 | `CLK&!D&!SCD&!SCE&Q` | 10.14 | no |
| edfxtp_1 | 53.3 | `CLK&D&DE&Q` | 23.28 | `!CLK&!D&!DE&!Q` | 10.72 | no |
| dlxtn_2 | 34.4 | `D&GATE_N&!Q` | 15.04 | `!D&GATE_N&Q` | 5.925 | no |
| sdlclkp_1 | 42.6 | `CLK&GATE&!SCE&GCLK` | 19.04 | `!CLK&!GATE&!SCE` | 8.174 | no |
| dfrtp_4 | 112.3 | `CLK&D&RESET_B&!Q` | 28.44 | `CLK&!D&RESET_B&Q` | 16.2 | no |
| inv_1 | 39.4 | `A` | 2.708 | `!A` | 0.2049 | yes |
| nand2_1 | 30.2 | `A&B` | 5.414 | `!A&!B` | 0.01752 | yes |

Recomputed from the released file: 0 cell(s) of use case 1, 0 over the 25 % limit.
