# Input capacitance of CMOS inverters

Application 1 of the IISME laboratory on the dynamic regime of CMOS gates (section IV) on sky130: the input capacitance against Vin from 0 to VDD with the output unloaded, its minimum and maximum and the Vin of each. Direct is the AC input capacitance of the pin capacitance sweep (three frequencies within 1%, a lower band where they disagree at 1 MHz); predicted (inv_2 only) solves the cell's small-signal network from the device tables at the same Vin points. The maximum is located by bisection on the sign of the slope to 5 mV in at most 8 steps. The minimum lies on a flat stretch, so its Vin is given with the stretch where C stays within 1% of it; on equal values the lowest Vin is reported. Gate (inv_2): minimum and maximum within 5% or 0.1 fF and the Vin of the maximum within 25 mV. Capacitances in fF, voltages in V.

| inverter | sizes (W/L um, bin) | source | min Cin | Vin at min (flat stretch) | max Cin | Vin at max | switching Vin |
|---|---|---|---|---|---|---|---|
| inv_2 tt_025C_1v80 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | direct | 3.104 | 1.5750 (1.475 to 1.725) | 12.03 | 0.8363 | 0.8444 |
| inv_2 tt_025C_1v80 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | predicted | 3.106 | 1.6000 (1.475 to 1.750) | 12.02 | 0.8363 | 0.8444 |
| inv_2 ss_100C_1v60 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | direct | 3.098 | 1.4750 (1.350 to 1.600) | 13.41 | 0.7805 | 0.7844 |
| inv_2 ss_100C_1v60 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | predicted | 3.112 | 1.5000 (1.350 to 1.600) | 13.23 | 0.7805 | 0.7844 |
| inv_2 ff_n40C_1v95 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | direct | 3.118 | 1.6750 (1.575 to 1.800) | 9.799 | 0.8599 | 0.8801 |
| inv_2 ff_n40C_1v95 | MIN1 0.65/0.15 nshort_model.40, MIP1 1/0.15 phighvt_model.32 | predicted | 3.118 | 1.6500 (1.575 to 1.800) | 9.795 | 0.8599 | 0.8801 |
| nfet_01v8/pfet_01v8 Wn 1 um k 2 at 1.8 V | N 1/0.15 nshort_model.32, P 2/0.15 pshort_model.32 | direct | 2.909 | 1.8000 (1.750 to 1.800) | 6.596 | 0.9135 | 0.9339 |
| nfet_01v8/pfet_01v8 Wn 1 um k 3 at 1.8 V | N 1/0.15 nshort_model.32, P 3/0.15 pshort_model.24 | direct | 3.584 | 1.8000 (1.750 to 1.800) | 7.603 | 0.9385 | 0.9627 |
| nfet_01v8/pfet_01v8 Wn 2 um k 2 at 1.8 V | N 2/0.15 nshort_model.32, P 4/0.15 pshort_model.24 | direct | 5.754 | 1.8000 (1.750 to 1.800) | 13.6 | 0.8984 | 0.9167 |
| nfet_01v8/pfet_01v8 Wn 2 um k 3 at 1.8 V | N 2/0.15 nshort_model.32, P 6/0.15 pshort_model.16 | direct | 7.105 | 1.8000 (1.750 to 1.800) | 15.58 | 0.9234 | 0.9469 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 1 um k 2 at 3.3 V | N 1/0.5 nhv_model.42, P 2/0.5 phv_model.35 | direct | 3.296 | 2.9750 (2.850 to 3.125) | 16.4 | 1.5697 | 1.5667 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 1 um k 3 at 3.3 V | N 1/0.5 nhv_model.42, P 3/0.5 phv_model.28 | direct | 4.093 | 2.9750 (2.850 to 3.100) | 21.7 | 1.6750 | 1.6748 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 2 um k 2 at 3.3 V | N 2/0.5 nhv_model.42, P 4/0.5 phv_model.28 | direct | 6.611 | 2.9500 (2.825 to 3.125) | 31.69 | 1.5822 | 1.5749 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 2 um k 3 at 3.3 V | N 2/0.5 nhv_model.42, P 6/0.5 phv_model.28 | direct | 8.238 | 2.9500 (2.825 to 3.100) | 40.34 | 1.7021 | 1.6946 |

The laboratory's table, direct values:

| inverter | | minimum | maximum |
|---|---|---|---|
| inv_2 tt_025C_1v80 | Cin (fF) | 3.104 | 12.03 |
| | Vin (V) | 1.5750 | 0.8363 |
| inv_2 ss_100C_1v60 | Cin (fF) | 3.098 | 13.41 |
| | Vin (V) | 1.4750 | 0.7805 |
| inv_2 ff_n40C_1v95 | Cin (fF) | 3.118 | 9.799 |
| | Vin (V) | 1.6750 | 0.8599 |
| nfet_01v8/pfet_01v8 Wn 1 um k 2 at 1.8 V | Cin (fF) | 2.909 | 6.596 |
| | Vin (V) | 1.8000 | 0.9135 |
| nfet_01v8/pfet_01v8 Wn 1 um k 3 at 1.8 V | Cin (fF) | 3.584 | 7.603 |
| | Vin (V) | 1.8000 | 0.9385 |
| nfet_01v8/pfet_01v8 Wn 2 um k 2 at 1.8 V | Cin (fF) | 5.754 | 13.6 |
| | Vin (V) | 1.8000 | 0.8984 |
| nfet_01v8/pfet_01v8 Wn 2 um k 3 at 1.8 V | Cin (fF) | 7.105 | 15.58 |
| | Vin (V) | 1.8000 | 0.9234 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 1 um k 2 at 3.3 V | Cin (fF) | 3.296 | 16.4 |
| | Vin (V) | 2.9750 | 1.5697 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 1 um k 3 at 3.3 V | Cin (fF) | 4.093 | 21.7 |
| | Vin (V) | 2.9750 | 1.6750 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 2 um k 2 at 3.3 V | Cin (fF) | 6.611 | 31.69 |
| | Vin (V) | 2.9500 | 1.5822 |
| nfet_g5v0d10v5/pfet_g5v0d10v5 Wn 2 um k 3 at 3.3 V | Cin (fF) | 8.238 | 40.34 |
| | Vin (V) | 2.9500 | 1.7021 |

## Second simulation

A transient ramp of inv_2 A from 0 to VDD in 20 us at tt_025C_1v80; C is the charge into A over 5 mV either side of the Vin of each extreme over twice that, against the mean of the AC curve over the same window. Bound 2%.

| extreme | Vin | AC | ramp | difference |
|---|---|---|---|---|
| maximum | 0.8363 | 12.02 | 12.02 | +0.03% |
| minimum | 1.5750 | 3.104 | 3.104 | -0.00% |

## Problems

none

Made by `flint-cv cin --workers 8` at commit 5da897e. Curves with both extremes marked: build/reports/cin_INVERTER.png.
