# Pin capacitance at tt_025C_1v80

Swing capacitance of every input pin at every side state, at tt, 1.80 V and 25 C, output unloaded, and of every three-state output at every input state that turns its driver off, swept by a source of its own. The direct value is the mean of the AC input capacitance over a DC sweep of the pin in ngspice. The predicted value solves the cell's small-signal network from the device tables, interpolated between -40 and 27 C. The gate is 5% or 0.1 fF, whichever is larger. The kit columns are the shipped Liberty's capacitance, rise_capacitance and fall_capacitance, for comparison only (the kit gives an output no rise or fall value). Capacitances are in fF. The least Vgs is the lowest Vgs (Vsg for a PMOS) that any device sees over the sweep, with its device.

| cell | pin | side state | direct | predicted | error | kit | kit rise | kit fall | least Vgs (mV) | points |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | - | 4.167 | 4.166 | -0.02% | 4.459 | 4.642 | 4.276 | 0.0 (MIN1) | 124 |
| nor3_1 | A | !B&!C | 2.056 | 2.055 | -0.04% | 2.441 | 2.551 | 2.331 | 0.0 (MP0) | 123 |
| nor3_1 | A | !B&C | 1.848 | 1.848 | +0.00% | 2.441 | 2.551 | 2.331 | -9.2 (MP2) | 73 |
| nor3_1 | A | B&!C | 1.847 | 1.847 | +0.00% | 2.441 | 2.551 | 2.331 | -11.2 (MP1) | 73 |
| nor3_1 | A | B&C | 1.847 | 1.847 | +0.00% | 2.441 | 2.551 | 2.331 | -14.5 (MP2) | 73 |
| nor3_1 | B | !A&!C | 2.062 | 2.061 | -0.06% | 2.380 | 2.530 | 2.231 | 0.0 (MP1) | 129 |
| nor3_1 | B | !A&C | 1.847 | 1.847 | +0.00% | 2.380 | 2.530 | 2.231 | -14.4 (MP2) | 73 |
| nor3_1 | B | A&!C | 1.288 | 1.289 | +0.07% | 2.380 | 2.530 | 2.231 | -11.2 (MP1) | 73 |
| nor3_1 | B | A&C | 1.621 | 1.621 | +0.02% | 2.380 | 2.530 | 2.231 | -14.5 (MP2) | 73 |
| nor3_1 | C | !A&!B | 2.084 | 2.081 | -0.13% | 2.325 | 2.495 | 2.155 | 0.0 (MP2) | 131 |
| nor3_1 | C | !A&B | 1.292 | 1.293 | +0.07% | 2.325 | 2.495 | 2.155 | -14.4 (MP2) | 73 |
| nor3_1 | C | A&!B | 1.298 | 1.299 | +0.08% | 2.325 | 2.495 | 2.155 | -9.2 (MP2) | 73 |
| nor3_1 | C | A&B | 1.292 | 1.293 | +0.07% | 2.325 | 2.495 | 2.155 | -14.5 (MP2) | 73 |
| a21oi_2 | A1 | !A2&!B1 | 3.052 | 3.054 | +0.06% | 4.443 | 4.606 | 4.279 | -13.3 (MNA0) | 73 |
| a21oi_2 | A1 | !A2&B1 | 3.689 | 3.689 | +0.00% | 4.443 | 4.606 | 4.279 | 0.0 (MNA0) | 73 |
| a21oi_2 | A1 | A2&!B1 | 4.123 | 4.122 | -0.03% | 4.443 | 4.606 | 4.279 | 0.0 (MNA0) | 129 |
| a21oi_2 | A1 | A2&B1 | 3.696 | 3.696 | +0.00% | 4.443 | 4.606 | 4.279 | -10.7 (MPB0) | 73 |
| a21oi_2 | A2 | !A1&!B1 | 3.686 | 3.686 | +0.00% | 4.830 | 5.052 | 4.609 | -13.3 (MNA0) | 73 |
| a21oi_2 | A2 | !A1&B1 | 3.686 | 3.686 | +0.00% | 4.830 | 5.052 | 4.609 | 0.0 (MNA0) | 73 |
| a21oi_2 | A2 | A1&!B1 | 4.016 | 4.017 | +0.01% | 4.830 | 5.052 | 4.609 | 0.0 (MPA0) | 122 |
| a21oi_2 | A2 | A1&B1 | 3.695 | 3.695 | +0.00% | 4.830 | 5.052 | 4.609 | -10.7 (MPB0) | 73 |
| a21oi_2 | B1 | !A1&!A2 | 4.168 | 4.166 | -0.04% | 4.413 | 4.707 | 4.119 | -13.3 (MNA0) | 125 |
| a21oi_2 | B1 | !A1&A2 | 4.165 | 4.162 | -0.07% | 4.413 | 4.707 | 4.119 | 0.0 (MPB0) | 127 |
| a21oi_2 | B1 | A1&!A2 | 4.165 | 4.162 | -0.07% | 4.413 | 4.707 | 4.119 | 0.0 (MPB0) | 127 |
| a21oi_2 | B1 | A1&A2 | 2.591 | 2.593 | +0.08% | 4.413 | 4.707 | 4.119 | -10.7 (MPB0) | 73 |
| mux2i_1 | A0 | !A1&!S | 2.084 | 2.083 | -0.05% | 2.207 | 2.315 | 2.099 | -13.3 (MNA10) | 124 |
| mux2i_1 | A0 | !A1&S | 1.525 | 1.526 | +0.06% | 2.207 | 2.315 | 2.099 | -13.3 (MNA00) | 73 |
| mux2i_1 | A0 | A1&!S | 2.084 | 2.083 | -0.05% | 2.207 | 2.315 | 2.099 | -14.4 (MPA11) | 124 |
| mux2i_1 | A0 | A1&S | 1.287 | 1.288 | +0.07% | 2.207 | 2.315 | 2.099 | -14.4 (MPA01) | 73 |
| mux2i_1 | A1 | !A0&!S | 1.525 | 1.526 | +0.06% | 2.260 | 2.364 | 2.155 | -13.3 (MNA10) | 73 |
| mux2i_1 | A1 | !A0&S | 2.084 | 2.083 | -0.05% | 2.260 | 2.364 | 2.155 | -13.3 (MNA00) | 124 |
| mux2i_1 | A1 | A0&!S | 1.287 | 1.288 | +0.07% | 2.260 | 2.364 | 2.155 | -14.4 (MPA11) | 73 |
| mux2i_1 | A1 | A0&S | 2.084 | 2.083 | -0.05% | 2.260 | 2.364 | 2.155 | -14.4 (MPA01) | 124 |
| mux2i_1 | S | !A0&!A1 | 3.927 | 3.926 | -0.01% | 4.653 | 4.829 | 4.476 | -13.3 (MNA00) | 102 |
| mux2i_1 | S | !A0&A1 | 4.093 | 4.093 | -0.00% | 4.653 | 4.829 | 4.476 | -1.5 (MPA11) | 122 |
| mux2i_1 | S | A0&!A1 | 3.926 | 3.925 | -0.01% | 4.653 | 4.829 | 4.476 | 0.0 (MPA01) | 102 |
| mux2i_1 | S | A0&A1 | 3.931 | 3.931 | -0.01% | 4.653 | 4.829 | 4.476 | -14.4 (MPA11) | 102 |
| xor2_1 | A | !B | 3.905 | 3.905 | -0.01% | 4.377 | 4.544 | 4.210 | 0.0 (MNaoi11) | 123 |
| xor2_1 | A | B | 3.855 | 3.855 | +0.00% | 4.377 | 4.544 | 4.210 | -14.4 (MPnor1) | 102 |
| xor2_1 | B | !A | 3.412 | 3.411 | -0.01% | 4.339 | 4.509 | 4.170 | 0.0 (MNaoi11) | 133 |
| xor2_1 | B | A | 3.354 | 3.354 | +0.01% | 4.339 | 4.509 | 4.170 | -14.4 (MPnor1) | 111 |
| ebufn_2 | A | !TE_B | 1.347 | 1.347 | -0.03% | 1.818 | 1.893 | 1.744 | 0.0 (MIN1) | 125 |
| ebufn_2 | A | TE_B | 1.347 | 1.347 | -0.03% | 1.818 | 1.893 | 1.744 | -10.8 (MP1) | 125 |
| ebufn_2 | TE_B | !A | 3.300 | 3.300 | -0.01% | 4.083 | 4.410 | 3.755 | -10.8 (MP1) | 97 |
| ebufn_2 | TE_B | A | 3.301 | 3.301 | -0.01% | 4.083 | 4.410 | 3.755 | -13.3 (MN0) | 97 |
| ebufn_2 | Z | !A&TE_B | 4.313 | 4.322 | +0.21% | 2.754 | - | - | -14.4 (MP1) | 78 |
| ebufn_2 | Z | A&TE_B | 5.151 | 5.154 | +0.07% | 2.754 | - | - | -13.3 (MN0) | 78 |

| cell | pin | Liberty capacitance | kit capacitance |
|---|---|---|---|
| inv_2 | A | 4.166 | 4.459 |
| nor3_1 | A | 2.055 | 2.441 |
| nor3_1 | B | 2.061 | 2.380 |
| nor3_1 | C | 2.081 | 2.325 |
| a21oi_2 | A1 | 4.122 | 4.443 |
| a21oi_2 | A2 | 4.017 | 4.830 |
| a21oi_2 | B1 | 4.166 | 4.413 |
| mux2i_1 | A0 | 2.083 | 2.207 |
| mux2i_1 | A1 | 2.083 | 2.260 |
| mux2i_1 | S | 4.093 | 4.653 |
| xor2_1 | A | 3.905 | 4.377 |
| xor2_1 | B | 3.411 | 4.339 |
| ebufn_2 | A | 1.347 | 1.818 |
| ebufn_2 | TE_B | 3.301 | 4.083 |
| ebufn_2 | Z | 5.154 | 2.754 |

The median difference from the kit over these 15 pins is 12.0% (bound 25%).

Every pin and side state is within the gate.

The Liberty value of each pin is the largest predicted value over its side states. The transient charge check of the written Liberty runs in the liberty stage.

Made by `flint-cv pincap sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__ebufn_2 --corner tt_025C_1v80 --workers 6` at commit ebfa60a.
