# Comparison with the kit at ss_100C_1v60

The cells inv_2, nor3_1, a21oi_2, mux2i_1, xor2_1, ebufn_2, nand2_1, nor2_1, buf_2 at ss, 1.60 V and 100 C are compared with the kit and with direct runs. The error of an entry is ours over the reference less one, and the kit median of a quantity is the median of |error| over its entries. Delay and slew are taken from signoff's reference table, which holds our tables and the kit's at the kit's index points. The pin capacitance of every corner is compared with the kit's shipped tt_025C_1v80 Liberty, as the specification states, and the value of a pin is its Liberty capacitance from our pin capacitance result.

## Kit median

| quantity | entries | median of the absolute error | signoff's figure |
|---|---|---|---|
| delay | 3416 | 15.53% | - |
| slew | 3416 | 12.07% | - |
| delay and slew | 6832 | 14.03% | 14.03% (kit_median_error_ss_100C_1v60_plain_pct) |
| pin capacitance | 20 pins | 14.47% | - |

Our medians and signoff's figure are computed by each on its own, ours from the rows of signoff's reference table, which rounds its values.

The pin capacitance median is 14.47% over 20 pins, against a bound of 25%, so the gate is met.

## Pin capacitance against the tt_025C_1v80 Liberty

Capacitances are in fF. The kit gives a three-state output no rise or fall value.

| cell | pin | ours | kit | kit rise | kit fall | error |
|---|---|---|---|---|---|---|
| inv_2 | A | 4.070 | 4.459 | 4.642 | 4.276 | -8.72% |
| nor3_1 | A | 2.012 | 2.441 | 2.551 | 2.331 | -17.56% |
| nor3_1 | B | 2.015 | 2.380 | 2.530 | 2.231 | -15.34% |
| nor3_1 | C | 2.033 | 2.325 | 2.495 | 2.155 | -12.58% |
| a21oi_2 | A1 | 4.030 | 4.443 | 4.606 | 4.279 | -9.29% |
| a21oi_2 | A2 | 3.929 | 4.830 | 5.052 | 4.609 | -18.64% |
| a21oi_2 | B1 | 4.069 | 4.413 | 4.707 | 4.119 | -7.79% |
| mux2i_1 | A0 | 2.035 | 2.207 | 2.315 | 2.099 | -7.82% |
| mux2i_1 | A1 | 2.035 | 2.260 | 2.364 | 2.155 | -9.98% |
| mux2i_1 | S | 3.989 | 4.653 | 4.829 | 4.476 | -14.28% |
| xor2_1 | A | 3.817 | 4.377 | 4.544 | 4.210 | -12.78% |
| xor2_1 | B | 3.353 | 4.339 | 4.509 | 4.170 | -22.72% |
| ebufn_2 | A | 1.306 | 1.818 | 1.893 | 1.744 | -28.19% |
| ebufn_2 | TE_B | 3.237 | 4.083 | 4.410 | 3.755 | -20.72% |
| ebufn_2 | Z | 5.560 | 2.754 | - | - | +101.90% |
| nand2_1 | A | 2.034 | 2.315 | 2.375 | 2.254 | -12.14% |
| nand2_1 | B | 1.983 | 2.324 | 2.428 | 2.220 | -14.66% |
| nor2_1 | A | 2.014 | 2.373 | 2.467 | 2.279 | -15.11% |
| nor2_1 | B | 2.034 | 2.353 | 2.501 | 2.206 | -13.54% |
| buf_2 | A | 1.305 | 1.727 | 1.807 | 1.647 | -24.41% |

## Tables against direct runs

Our own NLDM results keep, for every table of every arc and side state, the unseen point where interpolation misses its direct run by the most against the gate, and the worst arc of a cell is the record with the largest |error|. signoff's arc items give the table value and its own ngspice runs, at a grid point or between grid points, and name no side state. Their ngspice_ps holds the least and the greatest of those runs, which differ even on an arc with one side state (nor3_1 A to Y). The report does not say what tells the runs apart. We take the greatest, the slower run, which is the conservative end for a late arrival, for slews as for delays.

| cell | worst arc | error | model (ps) | direct (ps) | slew (ps) | load (fF) | largest signoff item | error |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A to Y (no side inputs) rise_transition | +4.27% | 34.56 | 33.14 | 51.18 | 2.86 | inv_2 slew A-Y rise, between | -1.15% |
| nor3_1 | C to Y (!A&!B) fall_transition | +3.81% | 204.13 | 196.64 | 342.6 | 23.34 | nor3_1 delay A-Y@!B&!C rise, between | -9.05% |
| a21oi_2 | B1 to Y (A1&!A2) rise_transition | +3.82% | 86.35 | 83.17 | 132.4 | 0.7431 | a21oi_2 delay A1-Y@A2&!B1 rise, between | -6.64% |
| mux2i_1 | A0 to Y (A1&!S) cell_fall | -3.46% | 180.41 | 186.88 | 342.6 | 3.338 | mux2i_1 slew A0-Y@!A1&!S rise | -5.85% |
| xor2_1 | B to X (A) fall_transition | +3.72% | 68.50 | 66.04 | 132.4 | 1.536 | xor2_1 delay B-X@A rise, between | -7.02% |
| ebufn_2 | TE_B to Z three_state_enable (!A) cell_fall | -3.83% | 223.90 | 232.81 | 342.6 | 0.7966 | ebufn_2 delay TE_B-Z@!A fall | +2.21% |
| nand2_1 | A to Y (B) rise_transition | +4.58% | 33.39 | 31.92 | 51.18 | 0.7453 | nand2_1 slew A-Y@B rise, between | -1.33% |
| nor2_1 | B to Y (!A) fall_transition | +3.52% | 37.02 | 35.76 | 51.18 | 3.375 | nor2_1 delay A-Y@!B rise, between | -1.92% |
| buf_2 | A to X (no side inputs) cell_rise | -2.49% | 225.86 | 231.62 | 342.6 | 0.7996 | buf_2 slew A-X fall, between | +0.77% |

Items whose ngspice runs differ, with the error against each end:

| item | table (ps) | ngspice (ps) | error against the least | against the greatest |
|---|---|---|---|---|
| nor3_1 delay A-Y@!B&!C rise | 482.15 | 486.22 to 518.54 | -0.84% | -7.02% |
| nor3_1 slew A-Y@!B&!C rise | 278.28 | 261.45 to 276.82 | +6.44% | +0.53% |
| nor3_1 delay A-Y@!B&!C rise, between | 354.00 | 359.30 to 389.21 | -1.48% | -9.05% |
| nor3_1 slew A-Y@!B&!C rise, between | 189.01 | 176.19 to 187.34 | +7.28% | +0.89% |
| nor3_1 delay B-Y@!A&!C rise | 198.35 | 203.14 to 213.14 | -2.36% | -6.94% |
| nor3_1 slew B-Y@!A&!C rise | 150.46 | 150.17 to 150.44 | +0.19% | +0.02% |
| nor3_1 delay B-Y@!A&!C rise, between | 170.91 | 174.90 to 183.96 | -2.28% | -7.09% |
| nor3_1 slew B-Y@!A&!C rise, between | 170.17 | 170.41 to 170.42 | -0.14% | -0.15% |
| a21oi_2 delay A1-Y@A2&!B1 rise | 168.34 | 169.66 to 179.84 | -0.78% | -6.40% |
| a21oi_2 slew A1-Y@A2&!B1 rise | 80.36 | 76.44 to 80.09 | +5.12% | +0.33% |
| a21oi_2 delay A1-Y@A2&!B1 rise, between | 152.79 | 155.38 to 163.65 | -1.66% | -6.64% |
| a21oi_2 slew A1-Y@A2&!B1 rise, between | 85.30 | 81.42 to 82.99 | +4.76% | +2.78% |
| a21oi_2 delay A2-Y@A1&!B1 rise, between | 296.93 | 303.26 to 313.64 | -2.09% | -5.33% |
| a21oi_2 slew A2-Y@A1&!B1 rise, between | 163.66 | 156.63 to 160.46 | +4.49% | +2.00% |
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

Made by `flint-cv --build /var/tmp/run9 compare --job default --reports /tmp/cmp9` at commit f8888a0.
