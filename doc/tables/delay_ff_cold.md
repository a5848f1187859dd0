Made by benches/tables/make_tables.sh from benches/tables/delay.sp at corner ff_cold (-40 C).

## FO4 delay and input capacitance

| cell | VDD (V) | rise (ps) | fall (ps) | mean (ps) | Cin (fF) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.45 | 136.9 | 103.8 | 120.3 | 1.92 |
| sky130_fd_sc_hd__inv_1 | 1.53 | 120.1 | 86.8 | 103.4 | 1.96 |
| sky130_fd_sc_hd__inv_1 | 1.71 | 97.0 | 61.9 | 79.4 | 2.03 |
| sky130_fd_sc_hd__inv_1 | 1.80 | 89.8 | 54.3 | 72.0 | 2.05 |
| sky130_fd_sc_hd__inv_1 | 1.89 | 84.3 | 47.9 | 66.1 | 2.08 |
| sky130_fd_sc_hd__inv_2 | 1.45 | 136.9 | 103.8 | 120.3 | 3.85 |
| sky130_fd_sc_hd__inv_2 | 1.53 | 120.1 | 86.8 | 103.4 | 3.92 |
| sky130_fd_sc_hd__inv_2 | 1.71 | 97.0 | 61.9 | 79.4 | 4.05 |
| sky130_fd_sc_hd__inv_2 | 1.80 | 89.8 | 54.3 | 72.0 | 4.11 |
| sky130_fd_sc_hd__inv_2 | 1.89 | 84.3 | 47.9 | 66.1 | 4.16 |
| sky130_fd_sc_hd__inv_4 | 1.45 | 136.9 | 103.8 | 120.3 | 7.70 |
| sky130_fd_sc_hd__inv_4 | 1.53 | 120.1 | 86.8 | 103.4 | 7.84 |
| sky130_fd_sc_hd__inv_4 | 1.71 | 97.0 | 61.9 | 79.4 | 8.10 |
| sky130_fd_sc_hd__inv_4 | 1.80 | 89.8 | 54.3 | 72.0 | 8.22 |
| sky130_fd_sc_hd__inv_4 | 1.89 | 84.3 | 47.9 | 66.1 | 8.32 |
| inv_custom | 1.45 | 99.6 | 90.4 | 95.0 | 3.56 |
| inv_custom | 1.53 | 88.5 | 78.9 | 83.7 | 3.62 |
| inv_custom | 1.71 | 71.8 | 62.0 | 66.9 | 3.73 |
| inv_custom | 1.80 | 66.2 | 56.2 | 61.2 | 3.77 |
| inv_custom | 1.89 | 61.7 | 51.7 | 56.7 | 3.81 |

## Supply sensitivity

| cell | VDD (V) | d(rise)/dV (ps/V) | d(fall)/dV (ps/V) | d(mean)/dV (ps/V) | (1/mean) d(mean)/dV (1/V) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.45 | -249.0 | -248.4 | -248.7 | -2.067 |
| sky130_fd_sc_hd__inv_1 | 1.71 | -92.2 | -94.1 | -93.1 | -1.172 |
| sky130_fd_sc_hd__inv_2 | 1.45 | -249.0 | -248.4 | -248.7 | -2.067 |
| sky130_fd_sc_hd__inv_2 | 1.71 | -92.2 | -94.1 | -93.2 | -1.173 |
| sky130_fd_sc_hd__inv_4 | 1.45 | -249.0 | -248.4 | -248.7 | -2.067 |
| sky130_fd_sc_hd__inv_4 | 1.71 | -92.2 | -94.2 | -93.2 | -1.173 |
| inv_custom | 1.45 | -160.0 | -166.8 | -163.4 | -1.720 |
| inv_custom | 1.71 | -70.3 | -72.2 | -71.2 | -1.064 |
