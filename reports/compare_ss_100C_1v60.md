# Comparison with the kit at ss_100C_1v60

The cells inv_2, nor3_1, a21oi_2, mux2i_1, xor2_1, ebufn_2 at ss, 1.60 V and 100 C are compared with the kit and with direct runs. The error of an entry is ours over the reference less one, and the kit median of a quantity is the median of |error| over its entries. Delay and slew are taken from signoff's reference table, which holds our tables and the kit's at the kit's index points. The pin capacitance of every corner is compared with the kit's shipped tt_025C_1v80 Liberty, as the specification states, and the value of a pin is its Liberty capacitance from our pin capacitance result.

## Kit median

| quantity | entries | median of the absolute error | signoff's figure |
|---|---|---|---|
| delay | 2672 | 17.24% | - |
| slew | 2672 | 13.73% | - |
| delay and slew | 5344 | 15.23% | 15.23% (kit_median_error_ss_100C_1v60_plain_pct) |
| pin capacitance | 15 pins | 14.41% | - |

Our medians and signoff's figure are computed by each on its own, ours from the rows of signoff's reference table, which rounds its values.

The pin capacitance median is 14.41% over 15 pins, against a bound of 25%, so the gate is met.

## Pin capacitance against the tt_025C_1v80 Liberty

Capacitances are in fF. The kit gives a three-state output no rise or fall value.

| cell | pin | ours | kit | kit rise | kit fall | error |
|---|---|---|---|---|---|---|
| inv_2 | A | 4.064 | 4.459 | 4.642 | 4.276 | -8.85% |
| nor3_1 | A | 2.009 | 2.441 | 2.551 | 2.331 | -17.69% |
| nor3_1 | B | 2.012 | 2.380 | 2.530 | 2.231 | -15.46% |
| nor3_1 | C | 2.031 | 2.325 | 2.495 | 2.155 | -12.67% |
| a21oi_2 | A1 | 4.021 | 4.443 | 4.606 | 4.279 | -9.49% |
| a21oi_2 | A2 | 3.925 | 4.830 | 5.052 | 4.609 | -18.73% |
| a21oi_2 | B1 | 4.064 | 4.413 | 4.707 | 4.119 | -7.91% |
| mux2i_1 | A0 | 2.031 | 2.207 | 2.315 | 2.099 | -7.95% |
| mux2i_1 | A1 | 2.031 | 2.260 | 2.364 | 2.155 | -10.11% |
| mux2i_1 | S | 3.983 | 4.653 | 4.829 | 4.476 | -14.41% |
| xor2_1 | A | 3.813 | 4.377 | 4.544 | 4.210 | -12.88% |
| xor2_1 | B | 3.358 | 4.339 | 4.509 | 4.170 | -22.60% |
| ebufn_2 | A | 1.303 | 1.818 | 1.893 | 1.744 | -28.30% |
| ebufn_2 | TE_B | 3.234 | 4.083 | 4.410 | 3.755 | -20.80% |
| ebufn_2 | Z | 5.555 | 2.754 | - | - | +101.71% |

## Tables against direct runs

Our own NLDM results keep, for every table of every arc and side state, the unseen point where interpolation misses its direct run by the most against the gate, and the worst arc of a cell is the record with the largest |error|. signoff's arc items give the table value and its own ngspice runs, at a grid point or between grid points, and name no side state. Their ngspice_ps holds the least and the greatest of those runs, which differ even on an arc with one side state (nor3_1 A to Y). The report does not say what tells the runs apart. We take the greatest, the slower run, which is the conservative end for a late arrival, for slews as for delays.

| cell | worst arc | error | model (ps) | direct (ps) | slew (ps) | load (fF) | largest signoff item | error |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A to Y (no side inputs) rise_transition | +4.27% | 34.56 | 33.14 | 51.18 | 2.86 | inv_2 slew A-Y rise, between | -1.15% |
| nor3_1 | C to Y (!A&!B) fall_transition | +3.81% | 204.13 | 196.64 | 342.6 | 23.34 | nor3_1 delay A-Y rise | -10.53% |
| a21oi_2 | B1 to Y (A1&!A2) rise_transition | +3.82% | 86.35 | 83.17 | 132.4 | 0.7431 | a21oi_2 delay A1-Y rise, between | -9.03% |
| mux2i_1 | A0 to Y (A1&!S) cell_fall | -3.46% | 180.41 | 186.88 | 342.6 | 3.338 | mux2i_1 slew A0-Y@!A1&!S rise | -5.85% |
| xor2_1 | B to X (A) fall_transition | +3.72% | 68.50 | 66.04 | 132.4 | 1.536 | xor2_1 delay B-X@A rise, between | -7.02% |
| ebufn_2 | TE_B to Z three_state_enable (A) cell_rise | -2.82% | 163.81 | 168.57 | 342.6 | 0.7423 | ebufn_2 slew TE_B-Z@A rise, between | +1.22% |

Items whose ngspice runs differ, with the error against each end:

| item | table (ps) | ngspice (ps) | error against the least | against the greatest |
|---|---|---|---|---|
| nor3_1 delay A-Y rise | 170.18 | 174.00 to 190.20 | -2.20% | -10.53% |
| nor3_1 slew A-Y rise | 149.72 | 149.75 to 149.90 | -0.02% | -0.12% |
| nor3_1 delay A-Y rise, between | 344.78 | 352.43 to 367.41 | -2.17% | -6.16% |
| nor3_1 slew A-Y rise, between | 358.06 | 358.50 to 358.65 | -0.12% | -0.16% |
| a21oi_2 delay A1-Y rise | 118.36 | 119.92 to 127.10 | -1.30% | -6.87% |
| a21oi_2 slew A1-Y rise | 68.90 | 68.78 to 68.97 | +0.18% | -0.10% |
| a21oi_2 delay A1-Y rise, between | 205.25 | 211.72 to 225.63 | -3.05% | -9.03% |
| a21oi_2 slew A1-Y rise, between | 99.76 | 92.36 to 99.46 | +8.01% | +0.31% |
| mux2i_1 delay A0-Y@!A1&!S rise | 288.26 | 288.63 to 290.02 | -0.13% | -0.61% |
| mux2i_1 slew A0-Y@!A1&!S rise | 269.03 | 271.17 to 285.75 | -0.79% | -5.85% |
| xor2_1 delay A-X@B rise | 145.50 | 147.81 to 155.14 | -1.56% | -6.21% |
| xor2_1 slew A-X@B rise | 86.92 | 86.91 to 87.00 | +0.01% | -0.09% |
| xor2_1 delay B-X@A rise, between | 318.38 | 322.20 to 342.40 | -1.19% | -7.02% |
| xor2_1 slew B-X@A rise, between | 178.74 | 162.53 to 177.59 | +9.97% | +0.65% |

## Figures

- compare_ss_100C_1v60_kit_tables.png
- compare_ss_100C_1v60_pincap.png
- compare_ss_100C_1v60_unseen.png

Read from reference.ss_100C_1v60.csv and report.json of signoff, and from sky130_fd_sc_hd__tt_025C_1v80.lib of the kit.

Made by `flint-cv compare --job default` at commit 9195c98.
