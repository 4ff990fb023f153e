# Transient charge check at tt_025C_1v80

Each pin that a cell's written Liberty gives a capacitance is ramped from 0 to 1.80 V and back, 1 us each way with 0.2 us holds, at tt and 25 C, with the other pins at the side state of the largest direct swing capacitance. The charge of each edge divided by VDD is held to the pin's rise_capacitance or fall_capacitance in that Liberty within 2%. Capacitances are in fF.

| cell | pin | side state | direct | rise_capacitance | rising | error | fall_capacitance | falling | error |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | - | 4.1667 | 4.1664 | 4.1683 | +0.05% | 4.1664 | 4.1679 | +0.04% |
| nor3_1 | A | !B&!C | 2.0560 | 2.0559 | 2.0617 | +0.29% | 2.0559 | 2.0616 | +0.28% |
| nor3_1 | B | !A&!C | 2.0618 | 2.0610 | 2.0636 | +0.13% | 2.0610 | 2.0634 | +0.12% |
| nor3_1 | C | !A&!B | 2.0840 | 2.0816 | 2.0841 | +0.12% | 2.0816 | 2.0839 | +0.11% |

Every edge of every checked pin is within the bound.

4 transient runs in 10.4 s.

Made by `flint-cv liberty --reports reports` at commit 4a32e0e.
