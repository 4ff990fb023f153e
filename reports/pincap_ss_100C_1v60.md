# Pin capacitance at ss_100C_1v60

Swing capacitance of every input pin at every side state, at ss, 1.60 V and 100 C, output unloaded, and of every three-state output at every input state that turns its driver off, swept by a source of its own. The direct value is the mean of the AC input capacitance over a DC sweep of the pin in ngspice. The predicted value solves the cell's small-signal network from the device tables, interpolated between 27 and 125 C. The gate is 5% or 0.1 fF, whichever is larger. The kit columns are the shipped Liberty's capacitance, rise_capacitance and fall_capacitance, for comparison only (the kit gives an output no rise or fall value). Capacitances are in fF. The least Vgs is the lowest Vgs (Vsg for a PMOS) that any device sees over the sweep, with its device.

| cell | pin | side state | direct | predicted | error | kit | kit rise | kit fall | least Vgs (mV) | points |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | - | 4.071 | 4.064 | -0.16% | 4.455 | 4.609 | 4.300 | 0.0 (MIN1) | 126 |
| nor3_1 | A | !B&!C | 2.013 | 2.009 | -0.18% | 2.450 | 2.536 | 2.364 | 0.0 (MP0) | 123 |
| nor3_1 | A | !B&C | 1.807 | 1.806 | -0.03% | 2.450 | 2.536 | 2.364 | -12.2 (MP2) | 65 |
| nor3_1 | A | B&!C | 1.806 | 1.805 | -0.04% | 2.450 | 2.536 | 2.364 | -16.4 (MP1) | 65 |
| nor3_1 | A | B&C | 1.806 | 1.805 | -0.04% | 2.450 | 2.536 | 2.364 | -19.5 (MP2) | 65 |
| nor3_1 | B | !A&!C | 2.015 | 2.012 | -0.17% | 2.387 | 2.511 | 2.263 | 0.0 (MP1) | 124 |
| nor3_1 | B | !A&C | 1.806 | 1.805 | -0.04% | 2.387 | 2.511 | 2.263 | -18.7 (MP2) | 65 |
| nor3_1 | B | A&!C | 1.272 | 1.277 | +0.41% | 2.387 | 2.511 | 2.263 | -16.4 (MP1) | 65 |
| nor3_1 | B | A&C | 1.600 | 1.602 | +0.11% | 2.387 | 2.511 | 2.263 | -19.5 (MP2) | 65 |
| nor3_1 | C | !A&!B | 2.034 | 2.031 | -0.19% | 2.331 | 2.474 | 2.187 | 0.0 (MP2) | 127 |
| nor3_1 | C | !A&B | 1.275 | 1.280 | +0.40% | 2.331 | 2.474 | 2.187 | -18.7 (MP2) | 65 |
| nor3_1 | C | A&!B | 1.283 | 1.289 | +0.47% | 2.331 | 2.474 | 2.187 | -12.2 (MP2) | 65 |
| nor3_1 | C | A&B | 1.275 | 1.280 | +0.40% | 2.331 | 2.474 | 2.187 | -19.5 (MP2) | 65 |
| a21oi_2 | A1 | !A2&!B1 | 3.018 | 3.021 | +0.09% | 4.465 | 4.595 | 4.334 | -14.0 (MNA0) | 65 |
| a21oi_2 | A1 | !A2&B1 | 3.609 | 3.608 | -0.02% | 4.465 | 4.595 | 4.334 | 0.0 (MPB0) | 65 |
| a21oi_2 | A1 | A2&!B1 | 4.031 | 4.021 | -0.24% | 4.465 | 4.595 | 4.334 | 0.0 (MNA0) | 125 |
| a21oi_2 | A1 | A2&B1 | 3.612 | 3.611 | -0.03% | 4.465 | 4.595 | 4.334 | -12.9 (MPB0) | 65 |
| a21oi_2 | A2 | !A1&!B1 | 3.605 | 3.604 | -0.03% | 4.861 | 5.053 | 4.670 | -14.0 (MNA0) | 65 |
| a21oi_2 | A2 | !A1&B1 | 3.605 | 3.604 | -0.03% | 4.861 | 5.053 | 4.670 | 0.0 (MPB0) | 65 |
| a21oi_2 | A2 | A1&!B1 | 3.930 | 3.925 | -0.11% | 4.861 | 5.053 | 4.670 | 0.0 (MPA0) | 120 |
| a21oi_2 | A2 | A1&B1 | 3.612 | 3.611 | -0.03% | 4.861 | 5.053 | 4.670 | -12.9 (MPB0) | 65 |
| a21oi_2 | B1 | !A1&!A2 | 4.071 | 4.064 | -0.17% | 4.435 | 4.684 | 4.185 | -14.0 (MNA0) | 123 |
| a21oi_2 | B1 | !A1&A2 | 4.071 | 4.064 | -0.17% | 4.435 | 4.684 | 4.185 | 0.0 (MPB0) | 125 |
| a21oi_2 | B1 | A1&!A2 | 4.071 | 4.064 | -0.17% | 4.435 | 4.684 | 4.185 | 0.0 (MPB0) | 125 |
| a21oi_2 | B1 | A1&A2 | 2.560 | 2.572 | +0.45% | 4.435 | 4.684 | 4.185 | -12.9 (MPB0) | 65 |
| mux2i_1 | A0 | !A1&!S | 2.035 | 2.031 | -0.20% | 2.225 | 2.319 | 2.131 | -14.0 (MNA10) | 125 |
| mux2i_1 | A0 | !A1&S | 1.509 | 1.510 | +0.09% | 2.225 | 2.319 | 2.131 | -14.0 (MNA00) | 65 |
| mux2i_1 | A0 | A1&!S | 2.035 | 2.031 | -0.20% | 2.225 | 2.319 | 2.131 | -18.7 (MPA11) | 125 |
| mux2i_1 | A0 | A1&S | 1.272 | 1.277 | +0.40% | 2.225 | 2.319 | 2.131 | -18.7 (MPA01) | 65 |
| mux2i_1 | A1 | !A0&!S | 1.509 | 1.510 | +0.09% | 2.274 | 2.368 | 2.181 | -14.0 (MNA10) | 65 |
| mux2i_1 | A1 | !A0&S | 2.035 | 2.031 | -0.20% | 2.274 | 2.368 | 2.181 | -14.0 (MNA00) | 125 |
| mux2i_1 | A1 | A0&!S | 1.272 | 1.277 | +0.40% | 2.274 | 2.368 | 2.181 | -18.7 (MPA11) | 65 |
| mux2i_1 | A1 | A0&S | 2.035 | 2.031 | -0.20% | 2.274 | 2.368 | 2.181 | -18.7 (MPA01) | 125 |
| mux2i_1 | S | !A0&!A1 | 3.837 | 3.833 | -0.10% | 4.666 | 4.806 | 4.525 | -14.0 (MNA10) | 102 |
| mux2i_1 | S | !A0&A1 | 3.988 | 3.983 | -0.13% | 4.666 | 4.806 | 4.525 | -3.3 (MPA11) | 118 |
| mux2i_1 | S | A0&!A1 | 3.836 | 3.832 | -0.10% | 4.666 | 4.806 | 4.525 | 0.0 (MPA01) | 102 |
| mux2i_1 | S | A0&A1 | 3.840 | 3.836 | -0.11% | 4.666 | 4.806 | 4.525 | -18.7 (MPA11) | 102 |
| xor2_1 | A | !B | 3.818 | 3.813 | -0.12% | 4.411 | 4.560 | 4.263 | 0.0 (MNaoi11) | 115 |
| xor2_1 | A | B | 3.771 | 3.768 | -0.07% | 4.411 | 4.560 | 4.263 | -18.7 (MPnor1) | 104 |
| xor2_1 | B | !A | 3.354 | 3.358 | +0.14% | 4.382 | 4.521 | 4.243 | 0.0 (MPnor1) | 130 |
| xor2_1 | B | A | 3.291 | 3.291 | +0.01% | 4.382 | 4.521 | 4.243 | -18.7 (MPnor1) | 111 |
| ebufn_2 | A | !TE_B | 1.306 | 1.303 | -0.19% | 1.783 | 1.844 | 1.722 | 0.0 (MIN1) | 126 |
| ebufn_2 | A | TE_B | 1.306 | 1.303 | -0.19% | 1.783 | 1.844 | 1.722 | -17.6 (MP1) | 126 |
| ebufn_2 | TE_B | !A | 3.236 | 3.232 | -0.11% | 4.150 | 4.435 | 3.866 | -17.6 (MP1) | 89 |
| ebufn_2 | TE_B | A | 3.237 | 3.234 | -0.10% | 4.150 | 4.435 | 3.866 | -14.0 (MN0) | 89 |
| ebufn_2 | Z | !A&TE_B | 4.677 | 4.687 | +0.21% | 2.605 | - | - | -18.9 (MP1) | 71 |
| ebufn_2 | Z | A&TE_B | 5.556 | 5.555 | -0.02% | 2.605 | - | - | -14.0 (MN0) | 70 |

| cell | pin | Liberty capacitance | kit capacitance |
|---|---|---|---|
| inv_2 | A | 4.064 | 4.455 |
| nor3_1 | A | 2.009 | 2.450 |
| nor3_1 | B | 2.012 | 2.387 |
| nor3_1 | C | 2.031 | 2.331 |
| a21oi_2 | A1 | 4.021 | 4.465 |
| a21oi_2 | A2 | 3.925 | 4.861 |
| a21oi_2 | B1 | 4.064 | 4.435 |
| mux2i_1 | A0 | 2.031 | 2.225 |
| mux2i_1 | A1 | 2.031 | 2.274 |
| mux2i_1 | S | 3.983 | 4.666 |
| xor2_1 | A | 3.813 | 4.411 |
| xor2_1 | B | 3.358 | 4.382 |
| ebufn_2 | A | 1.303 | 1.783 |
| ebufn_2 | TE_B | 3.234 | 4.150 |
| ebufn_2 | Z | 5.555 | 2.605 |

The median difference from the kit over these 15 pins is 14.6% (bound 25%).

Every pin and side state is within the gate.

The Liberty value of each pin is the largest predicted value over its side states. The transient charge check of the written Liberty runs in the liberty stage.

Made by `flint-cv pincap sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__ebufn_2 --corner ss_100C_1v60 --workers 6` at commit ebfa60a.
