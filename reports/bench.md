# leakwatch bench

Made by `leakwatch bench --jobs 2`, with 2 worker(s) and no cache entry read or written. CPU seconds are those of the ngspice processes, from the operating system's own count.

| cell | corner | states | 100 s holds | failed | states per core-second | s per state | model load s | loop s per state | fresh process s per state | fresh over loop | ngspice peak MiB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dfbbp_1 | tt_025C_1v80 | 20 | 0 | 0 | 0.0981 | 10.2 | 7.08 | 0.436 | 8.39 | 19.3 | 397 |
| dfbbp_1 | ss_n40C_1v28 | 20 | 0 | 4 | 0.0739 | 13.5 | 6.22 | 0.727 | 6.03 | 8.29 | 397 |
| sdfxtp_1 | tt_025C_1v80 | 32 | 0 | 0 | 0.834 | 1.2 | 8.8 | 0.377 | 7 | 18.5 | 313 |
| sdfxtp_1 | ss_n40C_1v28 | 32 | 0 | 3 | 0.0775 | 12.9 | 6.31 | 0.397 | 7.63 | 19.2 | 313 |
| edfxtp_1 | tt_025C_1v80 | 16 | 0 | 0 | 0.826 | 1.21 | 5.68 | 0.532 | 6.23 | 11.7 | 334 |
| edfxtp_1 | ss_n40C_1v28 | 16 | 0 | 0 | 0.082 | 12.2 | 6.2 | 0.526 | 6.43 | 12.2 | 333 |
| dlxtn_2 | tt_025C_1v80 | 6 | 0 | 0 | 0.428 | 2.34 | 6.09 | 1.2 | 5.77 | 4.82 | 98 |
| dlxtn_2 | ss_n40C_1v28 | 6 | 0 | 0 | 0.111 | 9 | 5.46 | 0.979 | 5.51 | 5.62 | 98 |
| sdlclkp_1 | tt_025C_1v80 | 12 | 0 | 0 | 0.995 | 1.01 | 5.38 | 0.472 | 6.03 | 12.8 | 181 |
| sdlclkp_1 | ss_n40C_1v28 | 12 | 0 | 0 | 0.126 | 7.91 | 5.63 | 0.536 | 5.51 | 10.3 | 182 |
| dfrtp_4 | tt_025C_1v80 | 12 | 0 | 0 | 0.845 | 1.18 | 5.47 | 0.497 | 5.93 | 11.9 | 257 |
| dfrtp_4 | ss_n40C_1v28 | 12 | 0 | 0 | 0.0855 | 11.7 | 7.26 | 0.583 | 9.27 | 15.9 | 257 |
| inv_1 | tt_025C_1v80 | 2 | 0 | 0 | 0.121 | 8.28 | 8.42 | 4.04 | 9.95 | 2.47 | 78 |
| inv_1 | ss_n40C_1v28 | 2 | 0 | 1 | 0.118 | 8.5 | 7.91 | 3.97 | 8.19 | 2.06 | 77 |
| nand2_1 | tt_025C_1v80 | 4 | 0 | 0 | 0.27 | 3.71 | 7.16 | 1.73 | 7.26 | 4.19 | 77 |
| nand2_1 | ss_n40C_1v28 | 4 | 0 | 3 | 0.0981 | 10.2 | 6.44 | 2.02 | 6.15 | 3.04 | 77 |

- states per core-second: the states of the cell at that corner over the CPU seconds of its loop and op sessions (the second hold and the ops run alone included); s per state is its inverse.
- loop s per state: the loop sessions' CPU seconds, their one model load included, over the states.
- fresh process s per state: one ngspice process per state (a loop deck of that state alone), over 4 states of each cell spread over its list; fresh over loop is its ratio to the loop's figure.
- extraction of the built cells, one Magic run: 0.76 s of wall time.
- `leakwatch characterize` of the built cells at tt_025C_1v80: 148.3 s of wall time into an empty build folder, 3.9 s again with its cache full.
- peak resident size of a worker's Python process: 64 MiB; of its ngspice processes: 397 MiB.
