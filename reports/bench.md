# leakwatch bench

Made by `leakwatch bench --jobs 2`, with 2 worker(s) and no cache entry read or written. CPU seconds are those of the ngspice processes, from the operating system's own count.

| cell | corner | states | 100 s holds | failed | states per core-second | s per state | model load s | loop s per state | fresh process s per state | fresh over loop | ngspice peak MiB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dlxtn_2 | tt_025C_1v80 | 6 | 0 | 0 | 0.469 | 2.13 | 5.88 | 1.07 | 6.59 | 6.18 | 98 |
| dlxtn_2 | ss_n40C_1v28 | 6 | 0 | 0 | 0.0916 | 10.9 | 6.84 | 1.09 | 6.46 | 5.92 | 97 |
| dfrtp_4 | tt_025C_1v80 | 12 | 0 | 0 | 0.668 | 1.5 | 7.19 | 0.601 | 7.49 | 12.5 | 255 |
| dfrtp_4 | ss_n40C_1v28 | 12 | 0 | 0 | 0.0737 | 13.6 | 5.52 | 0.761 | 6.03 | 7.91 | 255 |
| inv_1 | tt_025C_1v80 | 2 | 0 | 0 | 0.171 | 5.85 | 5.56 | 2.83 | 5.59 | 1.98 | 77 |
| inv_1 | ss_n40C_1v28 | 2 | 0 | 1 | 0.178 | 5.62 | 6.33 | 2.7 | 7.85 | 2.9 | 77 |
| nand2_1 | tt_025C_1v80 | 4 | 0 | 0 | 0.33 | 3.03 | 6.55 | 1.42 | 7.69 | 5.42 | 77 |
| nand2_1 | ss_n40C_1v28 | 4 | 0 | 3 | 0.097 | 10.3 | 7.24 | 1.65 | 8.16 | 4.93 | 77 |

- states per core-second: the states of the cell at that corner over the CPU seconds of its loop and op sessions (the second hold and the ops run alone included); s per state is its inverse.
- loop s per state: the loop sessions' CPU seconds, their one model load included, over the states.
- fresh process s per state: one ngspice process per state (a loop deck of that state alone), over 4 states of each cell spread over its list; fresh over loop is its ratio to the loop's figure.
- extraction of the built cells, one Magic run: 0.57 s of wall time.
- `leakwatch characterize` of the built cells at tt_025C_1v80: 40.5 s of wall time into an empty build folder, 3.5 s again with its cache full.
- peak resident size of a worker's Python process: 61 MiB; of its ngspice processes: 255 MiB.
