# Pin capacitance at ff_n40C_1v95

Swing capacitance of every input pin at every side state, at ff, 1.95 V and -40 C, output unloaded, and of every three-state output at every input state that turns its driver off, swept by a source of its own. The direct value is the mean of the AC input capacitance over a DC sweep of the pin in ngspice. The predicted value solves the cell's small-signal network from the device tables, interpolated between -40 C. The gate is 5% or 0.1 fF, whichever is larger. The kit columns are the shipped Liberty's capacitance, rise_capacitance and fall_capacitance, for comparison only (the kit gives an output no rise or fall value). Capacitances are in fF. The least Vgs is the lowest Vgs (Vsg for a PMOS) that any device sees over the sweep, with its device.

| cell | pin | side state | direct | predicted | error | kit | kit rise | kit fall | least Vgs (mV) | points |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | - | 4.243 | 4.241 | -0.05% | 4.469 | 4.652 | 4.285 | 0.0 (MIP1) | 111 |
| nor3_1 | A | !B&!C | 2.094 | 2.092 | -0.08% | 2.448 | 2.561 | 2.334 | 0.0 (MP0) | 115 |
| nor3_1 | A | !B&C | 1.878 | 1.879 | +0.00% | 2.448 | 2.561 | 2.334 | -0.2 (MP2) | 79 |
| nor3_1 | A | B&!C | 1.877 | 1.877 | +0.00% | 2.448 | 2.561 | 2.334 | -0.1 (MP1) | 79 |
| nor3_1 | A | B&C | 1.878 | 1.878 | +0.00% | 2.448 | 2.561 | 2.334 | -0.4 (MP2) | 79 |
| nor3_1 | B | !A&!C | 2.098 | 2.095 | -0.12% | 2.389 | 2.541 | 2.237 | 0.0 (MP1) | 119 |
| nor3_1 | B | !A&C | 1.877 | 1.877 | +0.00% | 2.389 | 2.541 | 2.237 | -0.4 (MP2) | 79 |
| nor3_1 | B | A&!C | 1.305 | 1.306 | +0.05% | 2.389 | 2.541 | 2.237 | -0.1 (MP1) | 79 |
| nor3_1 | B | A&C | 1.635 | 1.635 | +0.01% | 2.389 | 2.541 | 2.237 | -0.4 (MP2) | 79 |
| nor3_1 | C | !A&!B | 2.121 | 2.116 | -0.23% | 2.332 | 2.507 | 2.158 | 0.0 (MP2) | 129 |
| nor3_1 | C | !A&B | 1.310 | 1.311 | +0.05% | 2.332 | 2.507 | 2.158 | -0.4 (MP2) | 79 |
| nor3_1 | C | A&!B | 1.316 | 1.317 | +0.05% | 2.332 | 2.507 | 2.158 | -0.2 (MP2) | 79 |
| nor3_1 | C | A&B | 1.310 | 1.311 | +0.05% | 2.332 | 2.507 | 2.158 | -0.4 (MP2) | 79 |
| a21oi_2 | A1 | !A2&!B1 | 3.075 | 3.077 | +0.05% | 4.455 | 4.628 | 4.282 | -0.5 (MNA0) | 79 |
| a21oi_2 | A1 | !A2&B1 | 3.746 | 3.746 | +0.00% | 4.455 | 4.628 | 4.282 | 0.0 (MNA0) | 79 |
| a21oi_2 | A1 | A2&!B1 | 4.191 | 4.190 | -0.03% | 4.455 | 4.628 | 4.282 | 0.0 (MNA0) | 117 |
| a21oi_2 | A1 | A2&B1 | 3.755 | 3.755 | +0.00% | 4.455 | 4.628 | 4.282 | -0.3 (MPB0) | 79 |
| a21oi_2 | A2 | !A1&!B1 | 3.744 | 3.744 | +0.00% | 4.837 | 5.062 | 4.613 | -0.5 (MNA0) | 79 |
| a21oi_2 | A2 | !A1&B1 | 3.744 | 3.744 | +0.00% | 4.837 | 5.062 | 4.613 | 0.0 (MNA0) | 79 |
| a21oi_2 | A2 | A1&!B1 | 4.077 | 4.075 | -0.04% | 4.837 | 5.062 | 4.613 | 0.0 (MPA0) | 111 |
| a21oi_2 | A2 | A1&B1 | 3.755 | 3.755 | +0.00% | 4.837 | 5.062 | 4.613 | -0.3 (MPB0) | 79 |
| a21oi_2 | B1 | !A1&!A2 | 4.243 | 4.238 | -0.10% | 4.489 | 4.764 | 4.215 | -0.5 (MNA0) | 114 |
| a21oi_2 | B1 | !A1&A2 | 4.243 | 4.236 | -0.16% | 4.489 | 4.764 | 4.215 | 0.0 (MPB0) | 122 |
| a21oi_2 | B1 | A1&!A2 | 4.243 | 4.236 | -0.16% | 4.489 | 4.764 | 4.215 | 0.0 (MPB0) | 122 |
| a21oi_2 | B1 | A1&A2 | 2.627 | 2.628 | +0.05% | 4.489 | 4.764 | 4.215 | -0.3 (MPB0) | 79 |
| mux2i_1 | A0 | !A1&!S | 2.122 | 2.120 | -0.09% | 2.211 | 2.319 | 2.103 | -0.5 (MNA10) | 117 |
| mux2i_1 | A0 | !A1&S | 1.536 | 1.537 | +0.05% | 2.211 | 2.319 | 2.103 | -0.5 (MNA00) | 79 |
| mux2i_1 | A0 | A1&!S | 2.122 | 2.120 | -0.09% | 2.211 | 2.319 | 2.103 | -0.4 (MPA11) | 117 |
| mux2i_1 | A0 | A1&S | 1.304 | 1.304 | +0.05% | 2.211 | 2.319 | 2.103 | -0.4 (MPA01) | 79 |
| mux2i_1 | A1 | !A0&!S | 1.536 | 1.537 | +0.05% | 2.268 | 2.375 | 2.161 | -0.5 (MNA10) | 79 |
| mux2i_1 | A1 | !A0&S | 2.122 | 2.120 | -0.09% | 2.268 | 2.375 | 2.161 | -0.5 (MNA00) | 117 |
| mux2i_1 | A1 | A0&!S | 1.304 | 1.304 | +0.05% | 2.268 | 2.375 | 2.161 | -0.4 (MPA11) | 79 |
| mux2i_1 | A1 | A0&S | 2.122 | 2.120 | -0.09% | 2.268 | 2.375 | 2.161 | -0.4 (MPA01) | 117 |
| mux2i_1 | S | !A0&!A1 | 3.994 | 3.992 | -0.04% | 4.685 | 4.870 | 4.500 | -0.5 (MNA00) | 94 |
| mux2i_1 | S | !A0&A1 | 4.161 | 4.159 | -0.04% | 4.685 | 4.870 | 4.500 | 0.0 (MNA00) | 113 |
| mux2i_1 | S | A0&!A1 | 3.992 | 3.991 | -0.04% | 4.685 | 4.870 | 4.500 | 0.0 (MPA01) | 94 |
| mux2i_1 | S | A0&A1 | 3.999 | 3.997 | -0.04% | 4.685 | 4.870 | 4.500 | -0.4 (MPA11) | 94 |
| xor2_1 | A | !B | 3.969 | 3.969 | -0.02% | 4.355 | 4.520 | 4.189 | 0.0 (MNaoi11) | 124 |
| xor2_1 | A | B | 3.916 | 3.915 | -0.02% | 4.355 | 4.520 | 4.189 | -0.4 (MPnor1) | 95 |
| xor2_1 | B | !A | 3.469 | 3.467 | -0.04% | 4.309 | 4.480 | 4.139 | 0.0 (MNaoi11) | 146 |
| xor2_1 | B | A | 3.406 | 3.406 | +0.00% | 4.309 | 4.480 | 4.139 | -0.4 (MPnor1) | 105 |
| ebufn_2 | A | !TE_B | 1.381 | 1.380 | -0.07% | 1.882 | 1.956 | 1.808 | 0.0 (I5) | 119 |
| ebufn_2 | A | TE_B | 1.381 | 1.380 | -0.07% | 1.882 | 1.956 | 1.808 | -0.3 (MN0) | 119 |
| ebufn_2 | TE_B | !A | 3.340 | 3.339 | -0.03% | 4.065 | 4.377 | 3.752 | -0.1 (MP1) | 93 |
| ebufn_2 | TE_B | A | 3.341 | 3.340 | -0.03% | 4.065 | 4.377 | 3.752 | -0.5 (MN0) | 93 |
| ebufn_2 | Z | !A&TE_B | 3.964 | 3.971 | +0.18% | 2.843 | - | - | -0.4 (MP1) | 84 |
| ebufn_2 | Z | A&TE_B | 4.768 | 4.771 | +0.06% | 2.843 | - | - | -0.5 (MN0) | 84 |

| cell | pin | Liberty capacitance | kit capacitance |
|---|---|---|---|
| inv_2 | A | 4.241 | 4.469 |
| nor3_1 | A | 2.092 | 2.448 |
| nor3_1 | B | 2.095 | 2.389 |
| nor3_1 | C | 2.116 | 2.332 |
| a21oi_2 | A1 | 4.190 | 4.455 |
| a21oi_2 | A2 | 4.075 | 4.837 |
| a21oi_2 | B1 | 4.238 | 4.489 |
| mux2i_1 | A0 | 2.120 | 2.211 |
| mux2i_1 | A1 | 2.120 | 2.268 |
| mux2i_1 | S | 4.159 | 4.685 |
| xor2_1 | A | 3.969 | 4.355 |
| xor2_1 | B | 3.467 | 4.309 |
| ebufn_2 | A | 1.380 | 1.882 |
| ebufn_2 | TE_B | 3.340 | 4.065 |
| ebufn_2 | Z | 4.771 | 2.843 |

The median difference from the kit over these 15 pins is 11.2% (bound 25%).

Every pin and side state is within the gate.

The Liberty value of each pin is the largest predicted value over its side states. The transient charge check of the written Liberty runs in the liberty stage.

Made by `flint-cv pincap sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__ebufn_2 --corner ff_n40C_1v95 --workers 6` at commit ebfa60a.
