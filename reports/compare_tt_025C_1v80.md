# Comparison with the kit at tt_025C_1v80

The cells inv_2, nor3_1, a21oi_2, mux2i_1, xor2_1, ebufn_2, nand2_1, nor2_1, buf_2 at tt, 1.80 V and 25 C are compared with the kit and with direct runs. The error of an entry is ours over the reference less one, and the kit median of a quantity is the median of |error| over its entries. Delay and slew are taken from signoff's reference table, which holds our tables and the kit's at the kit's index points. The pin capacitance of every corner is compared with the kit's shipped tt_025C_1v80 Liberty, as the specification states, and the value of a pin is its Liberty capacitance from our pin capacitance result.

## Kit median

| quantity | entries | median of the absolute error | signoff's figure |
|---|---|---|---|
| delay | 4058 | 9.78% | - |
| slew | 4058 | 4.80% | - |
| delay and slew | 8116 | 6.74% | 6.74% (kit_median_error_tt_025C_1v80_plain_pct) |
| pin capacitance | 20 pins | 12.37% | - |

Our medians and signoff's figure are computed by each on its own, ours from the rows of signoff's reference table, which rounds its values.

The pin capacitance median is 12.37% over 20 pins, against a bound of 25%, so the gate is met.

## Pin capacitance against the tt_025C_1v80 Liberty

Capacitances are in fF. The kit gives a three-state output no rise or fall value.

| cell | pin | ours | kit | kit rise | kit fall | error |
|---|---|---|---|---|---|---|
| inv_2 | A | 4.166 | 4.459 | 4.642 | 4.276 | -6.56% |
| nor3_1 | A | 2.056 | 2.441 | 2.551 | 2.331 | -15.79% |
| nor3_1 | B | 2.061 | 2.380 | 2.530 | 2.231 | -13.41% |
| nor3_1 | C | 2.081 | 2.325 | 2.495 | 2.155 | -10.48% |
| a21oi_2 | A1 | 4.123 | 4.443 | 4.606 | 4.279 | -7.21% |
| a21oi_2 | A2 | 4.017 | 4.830 | 5.052 | 4.609 | -16.83% |
| a21oi_2 | B1 | 4.166 | 4.413 | 4.707 | 4.119 | -5.59% |
| mux2i_1 | A0 | 2.083 | 2.207 | 2.315 | 2.099 | -5.62% |
| mux2i_1 | A1 | 2.083 | 2.260 | 2.364 | 2.155 | -7.83% |
| mux2i_1 | S | 4.093 | 4.653 | 4.829 | 4.476 | -12.03% |
| xor2_1 | A | 3.905 | 4.377 | 4.544 | 4.210 | -10.78% |
| xor2_1 | B | 3.411 | 4.339 | 4.509 | 4.170 | -21.39% |
| ebufn_2 | A | 1.347 | 1.818 | 1.893 | 1.744 | -25.91% |
| ebufn_2 | TE_B | 3.301 | 4.083 | 4.410 | 3.755 | -19.15% |
| ebufn_2 | Z | 5.154 | 2.754 | - | - | +87.15% |
| nand2_1 | A | 2.084 | 2.315 | 2.375 | 2.254 | -9.97% |
| nand2_1 | B | 2.029 | 2.324 | 2.428 | 2.220 | -12.70% |
| nor2_1 | A | 2.058 | 2.373 | 2.467 | 2.279 | -13.26% |
| nor2_1 | B | 2.081 | 2.353 | 2.501 | 2.206 | -11.55% |
| buf_2 | A | 1.347 | 1.727 | 1.807 | 1.647 | -22.01% |

## Tables against direct runs

Our own NLDM results keep, for every table of every arc and side state, the unseen point where interpolation misses its direct run by the most against the gate, and the worst arc of a cell is the record with the largest |error|. signoff's arc items give the table value and its own ngspice runs, at a grid point or between grid points, and name no side state. Their ngspice_ps holds the least and the greatest of those runs, which differ even on an arc with one side state (nor3_1 A to Y). The report does not say what tells the runs apart. We take the greatest, the slower run, which is the conservative end for a late arrival, for slews as for delays.

| cell | worst arc | error | model (ps) | direct (ps) | slew (ps) | load (fF) | largest signoff item | error |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A to Y (no side inputs) rise_transition | +3.34% | 37.08 | 35.88 | 51.18 | 5.339 | inv_2 slew A-Y fall, between | -1.03% |
| nor3_1 | A to Y (!B&!C) cell_fall | -3.56% | 75.58 | 78.36 | 132.4 | 3.259 | nor3_1 delay A-Y@!B&!C rise, between | -2.67% |
| a21oi_2 | B1 to Y (!A1&A2) fall_transition | +5.12% | 11.26 | 10.71 | 19.78 | 1.574 | a21oi_2 delay A1-Y@A2&!B1 rise | -5.45% |
| mux2i_1 | A0 to Y (!A1&!S) fall_transition | +4.08% | 33.14 | 31.84 | 51.18 | 0.7193 | mux2i_1 slew A0-Y@!A1&!S rise, between | -3.99% |
| xor2_1 | A to X (B) cell_fall | -3.47% | 140.63 | 145.69 | 342.6 | 3.892 | xor2_1 delay B-X@A rise, between | -6.45% |
| ebufn_2 | TE_B to Z three_state_enable (!A) cell_fall | -3.66% | 164.52 | 170.77 | 342.6 | 0.8391 | ebufn_2 slew TE_B-Z@!A fall | -2.25% |
| nand2_1 | A to Y (B) fall_transition | +3.55% | 35.40 | 34.19 | 51.18 | 2.55 | nand2_1 delay A-Y@B rise, between | -1.29% |
| nor2_1 | A to Y (!B) cell_fall | -3.41% | 53.37 | 55.25 | 132.4 | 0.7214 | nor2_1 slew B-Y@!A fall, between | +5.07% |
| buf_2 | A to X (no side inputs) fall_transition | +3.79% | 19.51 | 18.80 | 132.4 | 0.8239 | buf_2 delay A-X rise, between | -2.77% |

Items whose ngspice runs differ, with the error against each end:

| item | table (ps) | ngspice (ps) | error against the least | against the greatest |
|---|---|---|---|---|
| a21oi_2 delay A1-Y@A2&!B1 rise | 145.00 | 147.41 to 153.36 | -1.64% | -5.45% |
| a21oi_2 slew A1-Y@A2&!B1 rise | 83.79 | 79.74 to 82.73 | +5.09% | +1.28% |
| a21oi_2 delay A2-Y@A1&!B1 rise, between | 236.25 | 243.41 to 249.51 | -2.94% | -5.31% |
| a21oi_2 slew A2-Y@A1&!B1 rise, between | 138.82 | 134.76 to 138.10 | +3.01% | +0.52% |
| xor2_1 delay B-X@A rise | 95.72 | 96.97 to 102.11 | -1.29% | -6.26% |
| xor2_1 slew B-X@A rise | 57.89 | 57.59 to 58.08 | +0.53% | -0.31% |
| xor2_1 delay B-X@A rise, between | 128.14 | 131.42 to 136.98 | -2.50% | -6.45% |
| xor2_1 slew B-X@A rise, between | 79.01 | 75.71 to 77.38 | +4.35% | +2.11% |

## Figures

- compare_tt_025C_1v80_kit_tables.png
- compare_tt_025C_1v80_pincap.png
- compare_tt_025C_1v80_unseen.png

Read from reference.tt_025C_1v80.csv and report.json of signoff, and from sky130_fd_sc_hd__tt_025C_1v80.lib of the kit.

Made by `flint-cv --build /var/tmp/run9 compare --job default --reports /tmp/cmp9` at commit f8888a0.
