# Kit median at tt_025C_1v80

Made by `leakwatch kit-median --limit-pct 25`.

Every state of the characterised file against the kit's tt leakage_power of the shipped `when` that covers it. The limit applies to the six cells of use case 1; the ring cells' medians are printed, not gated.

| cell | median % | worst state | pW | least state | pW | released |
|---|---|---|---|---|---|---|
| dlxtn_2 | 34.3 | `D&GATE_N&!Q` | 15.21 | `!D&GATE_N&Q` | 6.098 | no |
| inv_1 | 43.6 | `A` | 2.725 | `!A` | 0.2217 | yes |
| nand2_1 | 26.1 | `A&B` | 5.449 | `!A&!B` | 0.05869 | yes |

Recomputed from the released file: 0 cell(s) of use case 1, 0 over the 25 % limit.
