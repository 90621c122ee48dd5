# The kit's timing file beside the characterised file in OpenSTA

Made by `sta -no_init -exit sta/kit_timing.tcl` from the repository root, with OpenSTA 3.1.0. A second run read the released file instead: `LEAKWATCH_LIB=build/lib/released/leakwatch_sky130_fd_sc_hd__tt_025C_1v80.lib sta -no_init -exit sta/kit_timing.tcl`.

The script writes a small netlist (one inv_1 driving one nand2_1, one dlxtn_2 feeding one dfrtp_4) and reads the kit's tt file, `sky130_fd_sc_hd__tt_025C_1v80.lib` under `$PDK_ROOT`. It links the netlist, creates a 10 ns clock on `clk`, sets zero input and output delays and runs `report_checks` from `a` to `y` and `report_power`. It then reads the project's tt file (the characterised one, as written by `leakwatch characterize --jobs 2`), links the same netlist again and repeats both reports. The warnings printed while each file is read are counted by the script. Every input keeps OpenSTA's default activity.

## Totals

| libraries read, in order | warnings | internal W | switching W | leakage W | delay a to y, ns |
|---|---|---|---|---|---|
| kit file alone | 0 | 4.687641e-06 | 5.472360e-08 | 2.641417e-11 | 0.0512 |
| kit file, then characterised file | 110 | 0 | 0 | 3.685901e-11 | 0.0312 |
| kit file, then released file | 6 | 4.613064e-06 | 1.624860e-08 | 2.187417e-11 | 0.0312 |

## Leakage of each instance, pW

| instance | cell | kit file alone | kit, then characterised | kit, then released |
|---|---|---|---|---|
| flop | dfrtp_4 | 10.75 | 23.51 | 10.75 |
| latch | dlxtn_2 | 8.219 | 10.45 | 8.219 |
| inverter | inv_1 | 5.327 | 1.456 | 1.456 |
| gate | nand2_1 | 2.118 | 1.448 | 1.448 |

## Observations

- Every warning is `Warning 1111` ("timing group ... not found in cell"), one for each timing group of the kit's file that the project's file lacks. They are printed while the project's file is read, for all eight cells whatever the netlist holds: dfbbp_1 38, sdfxtp_1 16, dfrtp_4 16, edfxtp_1 12, sdlclkp_1 12, dlxtn_2 10, nand2_1 4 and inv_1 2. By kind there are 20 setup, 20 hold, 18 width, 10 clock-to-Q, 10 set/clear, 6 recovery, 6 removal, 8 combinational, 4 non-sequential setup, 4 non-sequential hold and 4 latch groups.
- Each cell is linked to the file read last. With the characterised file, internal and switching power drop to zero, because that file holds no internal power and no pin capacitance. Each instance's leakage then equals the `cell_leakage_power` of the characterised file, since every input stays at a duty of 0.5.
- The path delay is still computed, but with zero pin capacitance, so it comes out short (0.0312 ns against 0.0512 ns).
- The released file lacks dlxtn_2 and dfrtp_4, so those two instances keep the kit's cell with its own leakage and power while inv_1 and nand2_1 take the project's. The sum then mixes the two sources, and only 6 warnings are printed.
