# Comparison with the kit at ff_n40C_1v95

The cells inv_2, nor3_1, a21oi_2, mux2i_1, ebufn_2, nand2_1, nor2_1, buf_2 at ff, 1.95 V and -40 C are compared with the kit and with direct runs. The error of an entry is ours over the reference less one, and the kit median of a quantity is the median of |error| over its entries. Delay and slew are taken from signoff's reference table, which holds our tables and the kit's at the kit's index points. The pin capacitance of every corner is compared with the kit's shipped tt_025C_1v80 Liberty, as the specification states, and the value of a pin is its Liberty capacitance from our pin capacitance result.

Left out of the written library at ff_n40C_1v95, and so not compared here: xor2_1. The pending list holds the figure each one misses.

## Kit median

| quantity | entries | median of the absolute error | signoff's figure |
|---|---|---|---|
| delay | 4974 | 15.45% | - |
| slew | 4974 | 7.60% | - |
| delay and slew | 9948 | 10.70% | 10.70% (kit_median_error_ff_n40C_1v95_plain_pct) |
| pin capacitance | 18 pins | 10.90% | - |

Our medians and signoff's figure are computed by each on its own, ours from the rows of signoff's reference table, which rounds its values.

The pin capacitance median is 10.90% over 18 pins, against a bound of 25%, so the gate is met.

## Pin capacitance against the tt_025C_1v80 Liberty

Capacitances are in fF. The kit gives a three-state output no rise or fall value.

| cell | pin | ours | kit | kit rise | kit fall | error |
|---|---|---|---|---|---|---|
| inv_2 | A | 4.241 | 4.459 | 4.642 | 4.276 | -4.88% |
| nor3_1 | A | 2.092 | 2.441 | 2.551 | 2.331 | -14.28% |
| nor3_1 | B | 2.095 | 2.380 | 2.530 | 2.231 | -11.96% |
| nor3_1 | C | 2.116 | 2.325 | 2.495 | 2.155 | -8.97% |
| a21oi_2 | A1 | 4.190 | 4.443 | 4.606 | 4.279 | -5.70% |
| a21oi_2 | A2 | 4.075 | 4.830 | 5.052 | 4.609 | -15.63% |
| a21oi_2 | B1 | 4.238 | 4.413 | 4.707 | 4.119 | -3.96% |
| mux2i_1 | A0 | 2.120 | 2.207 | 2.315 | 2.099 | -3.93% |
| mux2i_1 | A1 | 2.120 | 2.260 | 2.364 | 2.155 | -6.18% |
| mux2i_1 | S | 4.159 | 4.653 | 4.829 | 4.476 | -10.61% |
| ebufn_2 | A | 1.380 | 1.818 | 1.893 | 1.744 | -24.09% |
| ebufn_2 | TE_B | 3.340 | 4.083 | 4.410 | 3.755 | -18.20% |
| ebufn_2 | Z | 4.771 | 2.754 | - | - | +73.25% |
| nand2_1 | A | 2.122 | 2.315 | 2.375 | 2.254 | -8.35% |
| nand2_1 | B | 2.064 | 2.324 | 2.428 | 2.220 | -11.19% |
| nor2_1 | A | 2.097 | 2.373 | 2.467 | 2.279 | -11.63% |
| nor2_1 | B | 2.118 | 2.353 | 2.501 | 2.206 | -9.98% |
| buf_2 | A | 1.380 | 1.727 | 1.807 | 1.647 | -20.09% |

## Tables against direct runs

Our own NLDM results keep, for every table of every arc and side state, the unseen point where interpolation misses its direct run by the most against the gate, and the worst arc of a cell is the record with the largest |error|. signoff's arc items give the table value and its own ngspice runs, at a grid point or between grid points, and name no side state. Their ngspice_ps holds the least and the greatest of those runs, which differ even on an arc with one side state (nor3_1 A to Y). The report does not say what tells the runs apart. We take the greatest, the slower run, which is the conservative end for a late arrival, for slews as for delays.

| cell | worst arc | error | model (ps) | direct (ps) | slew (ps) | load (fF) | largest signoff item | error |
|---|---|---|---|---|---|---|---|---|
| inv_2 | A to Y (no side inputs) rise_transition | +4.31% | 16.65 | 15.97 | 19.78 | 1.855 | inv_2 delay A-Y fall, between | -4.54% |
| nor3_1 | C to Y (!A&!B) cell_fall | -3.34% | 33.90 | 35.08 | 51.18 | 4.401 | nor3_1 slew A-Y@!B&!C rise | +4.91% |
| a21oi_2 | B1 to Y (!A1&!A2) cell_fall | -3.65% | 31.32 | 32.51 | 51.18 | 8.224 | a21oi_2 delay A1-Y@A2&!B1 rise, between | -5.63% |
| mux2i_1 | A0 to Y (!A1&!S) fall_transition | +3.39% | 35.64 | 34.48 | 51.18 | 3.375 | mux2i_1 slew A0-Y@!A1&!S rise | -6.26% |
| ebufn_2 | A to Z (!TE_B) cell_rise | -3.24% | 97.49 | 100.76 | 342.6 | 0.782 | ebufn_2 delay A-Z@!TE_B fall, between | -2.00% |
| nand2_1 | A to Y (B) cell_fall | -3.73% | 367.01 | 381.25 | 894.8 | 38.75 | nand2_1 delay A-Y@B fall | +3.09% |
| nor2_1 | A to Y (!B) fall_transition | +3.19% | 37.51 | 36.35 | 51.18 | 8.216 | nor2_1 delay A-Y@!B rise | -1.85% |
| buf_2 | A to X (no side inputs) cell_rise | -3.60% | 97.67 | 101.32 | 342.6 | 2.495 | buf_2 delay A-X rise, between | -2.91% |

Items whose ngspice runs differ, with the error against each end:

| item | table (ps) | ngspice (ps) | error against the least | against the greatest |
|---|---|---|---|---|
| a21oi_2 delay A1-Y@A2&!B1 rise, between | 104.37 | 106.15 to 110.61 | -1.68% | -5.63% |
| a21oi_2 slew A1-Y@A2&!B1 rise, between | 67.52 | 63.80 to 67.08 | +5.83% | +0.64% |
| mux2i_1 delay A0-Y@!A1&!S rise | 58.99 | 59.32 to 59.52 | -0.55% | -0.89% |
| mux2i_1 slew A0-Y@!A1&!S rise | 83.37 | 85.14 to 88.93 | -2.08% | -6.26% |

## Figures

- compare_ff_n40C_1v95_kit_tables.png
- compare_ff_n40C_1v95_pincap.png
- compare_ff_n40C_1v95_unseen.png

Read from reference.ff_n40C_1v95.csv and report.json of signoff, and from sky130_fd_sc_hd__tt_025C_1v80.lib of the kit.

Made by `flint-cv --build /var/tmp/run9 compare --job default --reports /tmp/cmp9` at commit f8888a0.
