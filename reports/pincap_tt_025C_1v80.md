# Pin capacitance at tt_025C_1v80

Swing capacitance of every input pin at every side state, at tt, 1.80 V and 25 C, output unloaded. The direct value is the mean of the AC input capacitance over a DC sweep of the pin in ngspice. The predicted value solves the cell's small-signal network from the device tables, interpolated between -40 and 27 C. The gate is 5% or 0.1 fF, whichever is larger. The kit columns are the shipped Liberty's capacitance, rise_capacitance and fall_capacitance, for comparison only. Capacitances are in fF. The least Vgs is the lowest Vgs (Vsg for a PMOS) that any device sees over the sweep, with its device.

| cell | pin | side state | direct | predicted | error | kit | kit rise | kit fall | least Vgs (mV) | points |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | - | 4.167 | 4.166 | -0.01% | 4.459 | 4.642 | 4.276 | 0.0 (MIN1) | 124 |
| nor3_1 | A | !B&!C | 2.056 | 2.056 | -0.01% | 2.441 | 2.551 | 2.331 | 0.0 (MP0) | 123 |
| nor3_1 | A | !B&C | 1.848 | 1.848 | +0.00% | 2.441 | 2.551 | 2.331 | -9.2 (MP2) | 73 |
| nor3_1 | A | B&!C | 1.847 | 1.847 | +0.00% | 2.441 | 2.551 | 2.331 | -11.2 (MP1) | 73 |
| nor3_1 | A | B&C | 1.847 | 1.847 | +0.00% | 2.441 | 2.551 | 2.331 | -14.5 (MP2) | 73 |
| nor3_1 | B | !A&!C | 2.062 | 2.061 | -0.04% | 2.380 | 2.530 | 2.231 | 0.0 (MP1) | 129 |
| nor3_1 | B | !A&C | 1.847 | 1.847 | +0.00% | 2.380 | 2.530 | 2.231 | -14.4 (MP2) | 73 |
| nor3_1 | B | A&!C | 1.288 | 1.290 | +0.16% | 2.380 | 2.530 | 2.231 | -11.2 (MP1) | 73 |
| nor3_1 | B | A&C | 1.621 | 1.621 | +0.03% | 2.380 | 2.530 | 2.231 | -14.5 (MP2) | 73 |
| nor3_1 | C | !A&!B | 2.084 | 2.082 | -0.12% | 2.325 | 2.495 | 2.155 | 0.0 (MP2) | 131 |
| nor3_1 | C | !A&B | 1.292 | 1.294 | +0.16% | 2.325 | 2.495 | 2.155 | -14.4 (MP2) | 73 |
| nor3_1 | C | A&!B | 1.298 | 1.301 | +0.17% | 2.325 | 2.495 | 2.155 | -9.2 (MP2) | 73 |
| nor3_1 | C | A&B | 1.292 | 1.294 | +0.16% | 2.325 | 2.495 | 2.155 | -14.5 (MP2) | 73 |

| cell | pin | Liberty capacitance | kit capacitance |
|---|---|---|---|
| inv_2 | A | 4.166 | 4.459 |
| nor3_1 | A | 2.056 | 2.441 |
| nor3_1 | B | 2.061 | 2.380 |
| nor3_1 | C | 2.082 | 2.325 |

The median difference from the kit over these 4 pins is 11.9% (bound 25%).

Every pin and side state is within the gate.

The Liberty value of each pin is the largest predicted value over its side states. The transient charge check of the written Liberty runs in the liberty stage.

Made by `flint-cv pincap --reports reports` at commit 9023f5e.
