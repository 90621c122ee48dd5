# leakwatch bench

Made by `leakwatch bench --jobs 2`, with 2 worker(s). CPU seconds are those of the ngspice processes, from the operating system's own count.

## Library runs

`leakwatch characterize` in a process of its own, with the same workers.

| run | wall s | budget s | within | exit |
|---|---|---|---|---|
| tt library of eight cells, empty cache | 25.8 | 30 | yes | 0 |
| ss_n40C_1v28, the tt tables cached | 39.2 | 60 | yes | 1 |
| all 16 shipped corners, empty cache | 243.7 | 600 | yes | 1 |
| all 16 shipped corners again, cache full | 6.7 |  |  | 1 |

The largest process of these runs peaked at 177 MiB resident (budget 1024 MiB a worker). Exit 1 means that a cell failed a check at some corner and was left out of that corner's files.

## Model load

A loop session that loads the models and one cell and simulates nothing, median of 3: 0.567 s of one core with the section's copy, 9.38 s with the kit's whole library.

## Cells, with no cache entry read or written

| cell | corner | states | 100 s holds | failed | states per core-second | s per state | model load s | loop s per state | fresh process s per state | fresh over loop | ngspice peak MiB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dfbbp_1 | tt_025C_1v80 | 20 | 0 | 0 | 2.09 | 0.477 | 0.362 | 0.099 | 0.453 | 4.58 | 62 |
| dfbbp_1 | ss_n40C_1v28 | 20 | 0 | 3 | 0.991 | 1.01 | 0.342 | 0.386 | 0.733 | 1.9 | 62 |
| sdfxtp_1 | tt_025C_1v80 | 32 | 0 | 0 | 2.23 | 0.448 | 0.325 | 0.0809 | 0.39 | 4.81 | 62 |
| sdfxtp_1 | ss_n40C_1v28 | 32 | 0 | 4 | 1.46 | 0.687 | 0.54 | 0.136 | 0.668 | 4.93 | 63 |
| edfxtp_1 | tt_025C_1v80 | 16 | 0 | 0 | 1.77 | 0.566 | 0.384 | 0.129 | 0.556 | 4.31 | 63 |
| edfxtp_1 | ss_n40C_1v28 | 16 | 0 | 3 | 1.31 | 0.761 | 0.351 | 0.237 | 0.595 | 2.51 | 63 |
| dlxtn_2 | tt_025C_1v80 | 6 | 0 | 0 | 2.15 | 0.465 | 0.468 | 0.093 | 0.547 | 5.88 | 63 |
| dlxtn_2 | ss_n40C_1v28 | 6 | 0 | 1 | 1.17 | 0.855 | 0.409 | 0.274 | 0.536 | 1.95 | 63 |
| sdlclkp_1 | tt_025C_1v80 | 12 | 0 | 0 | 1.67 | 0.598 | 0.44 | 0.0939 | 0.57 | 6.07 | 63 |
| sdlclkp_1 | ss_n40C_1v28 | 12 | 0 | 3 | 0.93 | 1.08 | 0.518 | 0.297 | 0.613 | 2.06 | 63 |
| dfrtp_4 | tt_025C_1v80 | 12 | 0 | 0 | 1.68 | 0.595 | 0.42 | 0.13 | 0.492 | 3.78 | 63 |
| dfrtp_4 | ss_n40C_1v28 | 12 | 0 | 4 | 0.911 | 1.1 | 0.556 | 0.267 | 0.682 | 2.55 | 63 |
| inv_1 | tt_025C_1v80 | 2 | 0 | 0 | 1.34 | 0.746 | 0.406 | 0.227 | 0.461 | 2.03 | 63 |
| inv_1 | ss_n40C_1v28 | 2 | 0 | 0 | 1.47 | 0.681 | 0.39 | 0.273 | 0.473 | 1.73 | 63 |
| nand2_1 | tt_025C_1v80 | 4 | 0 | 0 | 1.83 | 0.547 | 0.512 | 0.126 | 0.486 | 3.84 | 63 |
| nand2_1 | ss_n40C_1v28 | 4 | 0 | 0 | 1.69 | 0.59 | 0.526 | 0.112 | 0.39 | 3.49 | 63 |

- states per core-second: the states of the cell at that corner over the CPU seconds of its loop and op sessions (the second hold included); s per state is its inverse.
- loop s per state: the loop sessions' CPU seconds, their model load included, over the states.
- fresh process s per state: one ngspice process per state (a loop deck of that state alone), over 4 states of each cell spread over its list; fresh over loop is its ratio to the loop's figure.
- extraction of the built cells, one Magic run: 0.74 s of wall time.
- peak resident size of a worker's Python process: 63 MiB; of its ngspice processes: 63 MiB.
