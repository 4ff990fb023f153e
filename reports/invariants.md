# Invariants of the device tables

Each device table was read back from its written files. The frequency and charge rules are judged at every bias. The saturation, cutoff and linear against saturation rules are judged on the Vsb = 0 plane, and their worst margin on the body-biased planes is shown beside it without gating. Vt is taken from the DC grid by the constant-current method (100 nA x W/L at Vds = 50 mV, Vsb = 0). Voltages are in the device's own frame (Vsg, Vsd and Vbs for a PMOS).

| rule | bound | margin (%) |
|---|---|---|
| frequency | the gate row agrees within 1% of Cgg at 1 MHz over 0.9, 1.0 and 1.1 MHz | the bound less the largest spread |
| charge | Cgs + Cgd + Cgb equals Cgg within 0.1% | the bound less the error |
| saturation | where Vgs > Vt + 0.1 V and Vds > Vgs - Vt + 0.1 V, Cgd is within 10% of Cgd at Vgs = 0 and the same Vds | the bound less the change |
| cutoff | where Vgs < Vt - 0.3 V, Cgb is the largest of Cgs, Cgd and Cgb | Cgb less the larger of Cgs and Cgd, in % of Cgg |
| linear against saturation | where Vgs > Vt + 0.2 V, Cgg at Vds = 0 exceeds Cgg at Vds = VDD (1.8 or 5 V) | the excess, in % of Cgg at VDD |

A positive margin is inside the bound. Each row gives the worst bias over the sizes checked of that flavour, process and temperature, and the size where it lies.

| flavour | process | temp (C) | rule | size | margin (%) | at (V) | met | body-biased margin (%) | at (V) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | ff | -40 | frequency | 0.42/0.15 | +1.000 | 1.8, 1.6, 1.6 | yes | - | - |
| nfet_01v8 | ff | -40 | charge | 0.65/0.35 | +0.100 | 0.85, 1.9, 1.2 | yes | - | - |
| nfet_01v8 | ff | -40 | saturation | 0.65/0.75 | -17.934 | 0.8, 0.3, 0 | MISS | -23.954 (0.65/0.75) | 0.8, 0.3, -0.1 |
| nfet_01v8 | ff | -40 | cutoff | 0.5/0.15 | -2.206 | 0.45, 0, 0 | MISS | -7.400 (0.9/0.15) | 0.4, 1.95, 1.95 |
| nfet_01v8 | ff | -40 | linear-against-saturation | 0.9/0.15 | +14.136 | 0.95, 1.8, 0 | yes | +9.709 (0.9/0.15) | 0.95, 1.8, 1.95 |
| nfet_01v8 | ff | 27 | frequency | 0.42/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8 | ff | 27 | charge | 0.65/0.35 | +0.100 | 0.9, 0.9, 1.2 | yes | - | - |
| nfet_01v8 | ff | 27 | saturation | 0.65/0.75 | -19.657 | 0.75, 0.3, 0 | MISS | -25.864 (0.65/0.75) | 0.75, 0.3, -0.1 |
| nfet_01v8 | ff | 27 | cutoff | 0.9/0.15 | -13.361 | 0.4, 0, 0 | MISS | -14.551 (0.9/0.15) | 0.4, 0, -0.1 |
| nfet_01v8 | ff | 27 | linear-against-saturation | 0.65/0.15 | +13.571 | 0.9, 1.8, 0 | yes | +10.284 (0.65/0.15) | 0.9, 1.8, 1.95 |
| nfet_01v8 | ff | 125 | frequency | 0.65/0.75 | +1.000 | 1.9, 0.4, -0.1 | yes | - | - |
| nfet_01v8 | ff | 125 | charge | 0.65/0.35 | +0.100 | -0.75, 0.01, 0 | yes | - | - |
| nfet_01v8 | ff | 125 | saturation | 0.65/0.75 | -16.668 | 0.65, 0.3, 0 | MISS | -22.093 (0.65/0.75) | 0.65, 0.3, -0.1 |
| nfet_01v8 | ff | 125 | cutoff | 0.65/0.35 | -19.824 | 0.2, 0, 0 | MISS | -21.128 (0.65/0.35) | 0.2, 0, -0.1 |
| nfet_01v8 | ff | 125 | linear-against-saturation | 0.9/0.15 | +12.326 | 0.85, 1.8, 0 | yes | +7.654 (0.9/0.15) | 0.85, 1.8, 1.95 |
| nfet_01v8 | ss | -40 | frequency | 0.42/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8 | ss | -40 | charge | 0.65/0.35 | +0.100 | 0.9, 1.9, 1.2 | yes | - | - |
| nfet_01v8 | ss | -40 | saturation | 0.65/0.75 | -20.183 | 0.85, 0.3, 0 | MISS | -26.219 (0.65/0.75) | 0.85, 0.3, -0.1 |
| nfet_01v8 | ss | -40 | cutoff | 0.65/0.15 | -2.281 | 0.5, 0, 0 | MISS | -6.398 (0.65/0.15) | 0.5, 1.95, 1.95 |
| nfet_01v8 | ss | -40 | linear-against-saturation | 0.65/0.15 | +13.567 | 1.05, 1.8, 0 | yes | +10.305 (0.65/0.15) | 1.05, 1.8, 1.95 |
| nfet_01v8 | ss | 27 | frequency | 0.42/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8 | ss | 27 | charge | 0.65/0.35 | +0.100 | 0.95, 1.6, 1.6 | yes | - | - |
| nfet_01v8 | ss | 27 | saturation | 0.65/0.75 | -22.242 | 0.8, 0.3, 0 | MISS | -28.485 (0.65/0.75) | 0.8, 0.3, -0.1 |
| nfet_01v8 | ss | 27 | cutoff | 0.65/0.35 | -10.445 | 0.35, 0, 0 | MISS | -13.393 (0.65/0.35) | 0.35, 0, -0.1 |
| nfet_01v8 | ss | 27 | linear-against-saturation | 0.65/0.15 | +12.904 | 1, 1.8, 0 | yes | +9.108 (0.65/0.15) | 1, 1.8, 1.95 |
| nfet_01v8 | ss | 125 | frequency | 0.65/0.75 | +1.000 | 1.3, 0.025, -0.1 | yes | - | - |
| nfet_01v8 | ss | 125 | charge | 0.65/0.35 | +0.100 | 0.75, 0.9, 0.4 | yes | - | - |
| nfet_01v8 | ss | 125 | saturation | 0.65/0.75 | -19.385 | 0.7, 0.3, 0 | MISS | -24.913 (0.65/0.75) | 0.7, 0.3, -0.1 |
| nfet_01v8 | ss | 125 | cutoff | 0.65/0.35 | -22.444 | 0.25, 0, 0 | MISS | -23.572 (0.65/0.35) | 0.25, 0, -0.1 |
| nfet_01v8 | ss | 125 | linear-against-saturation | 0.65/0.15 | +11.774 | 0.9, 1.8, 0 | yes | +7.021 (0.65/0.15) | 0.9, 1.8, 1.95 |
| nfet_01v8 | tt | -40 | frequency | 0.42/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8 | tt | -40 | charge | 0.65/0.35 | +0.100 | 0.85, 1.2, 0.8 | yes | - | - |
| nfet_01v8 | tt | -40 | saturation | 0.65/0.75 | -12.678 | 0.8, 0.3, 0 | MISS | -17.558 (0.65/0.75) | 0.8, 0.3, -0.1 |
| nfet_01v8 | tt | -40 | cutoff | 0.65/0.15 | -0.398 | 0.45, 0, 0 | MISS | -6.170 (0.9/0.15) | 0.45, 1.95, 1.95 |
| nfet_01v8 | tt | -40 | linear-against-saturation | 0.9/0.15 | +13.927 | 1, 1.8, 0 | yes | +10.416 (0.9/0.15) | 1, 1.8, 1.95 |
| nfet_01v8 | tt | 27 | frequency | 0.65/0.75 | +1.000 | 1.55, 1.3, -0.1 | yes | - | - |
| nfet_01v8 | tt | 27 | charge | 0.65/0.75 | +0.100 | -0.05, 1.8, 0 | yes | - | - |
| nfet_01v8 | tt | 27 | saturation | 0.65/0.75 | -14.513 | 0.75, 0.3, 0 | MISS | -19.592 (0.65/0.75) | 0.75, 0.3, -0.1 |
| nfet_01v8 | tt | 27 | cutoff | 0.65/0.15 | -7.974 | 0.4, 0, 0 | MISS | -9.265 (0.65/0.15) | 0.4, 0, -0.1 |
| nfet_01v8 | tt | 27 | linear-against-saturation | 0.9/0.15 | +13.246 | 0.95, 1.8, 0 | yes | +9.074 (0.9/0.15) | 0.95, 1.8, 1.95 |
| nfet_01v8 | tt | 125 | frequency | 0.65/0.75 | +1.000 | 1.95, 0.05, 0 | yes | - | - |
| nfet_01v8 | tt | 125 | charge | 0.65/0.35 | +0.100 | 0.95, 0.8, 1.95 | yes | - | - |
| nfet_01v8 | tt | 125 | saturation | 0.65/0.75 | -24.787 | 0.7, 0.3, 0 | MISS | -31.506 (0.65/0.75) | 0.7, 0.3, -0.1 |
| nfet_01v8 | tt | 125 | cutoff | 0.65/0.35 | -24.572 | 0.25, 0, 0 | MISS | -25.875 (0.65/0.35) | 0.25, 0, -0.1 |
| nfet_01v8 | tt | 125 | linear-against-saturation | 0.9/0.15 | +12.545 | 0.9, 1.8, 0 | yes | +8.686 (0.9/0.15) | 0.9, 1.8, 1.95 |
| nfet_01v8_lvt | ff | -40 | frequency | 0.65/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8_lvt | ff | -40 | charge | 0.65/0.75 | +0.100 | -1.05, 0.1, 0.8 | yes | - | - |
| nfet_01v8_lvt | ff | -40 | saturation | 0.65/0.75 | -32.873 | 0.7, 0.3, 0 | MISS | -37.989 (0.65/0.75) | 0.7, 0.3, -0.1 |
| nfet_01v8_lvt | ff | -40 | cutoff | 0.65/0.15 | -20.835 | 0.3, 0, 0 | MISS | -27.188 (0.9/0.15) | 0.3, 1.95, 1.95 |
| nfet_01v8_lvt | ff | -40 | linear-against-saturation | 0.9/0.15 | +13.739 | 0.85, 1.8, 0 | yes | +7.995 (0.9/0.15) | 0.85, 1.8, 1.95 |
| nfet_01v8_lvt | ff | 27 | frequency | 0.65/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8_lvt | ff | 27 | charge | 0.65/0.35 | +0.100 | 0.85, 1.9, 1.95 | yes | - | - |
| nfet_01v8_lvt | ff | 27 | saturation | 0.65/0.75 | -20.495 | 0.6, 0.3, 0 | MISS | -24.157 (0.65/0.75) | 0.6, 0.3, -0.1 |
| nfet_01v8_lvt | ff | 27 | cutoff | 0.65/0.15 | -28.531 | 0.25, 0, 0 | MISS | -34.965 (0.65/0.15) | 0.25, 0, 1.95 |
| nfet_01v8_lvt | ff | 27 | linear-against-saturation | 0.9/0.15 | +12.644 | 0.8, 1.8, 0 | yes | +7.065 (0.9/0.15) | 0.8, 1.8, 1.95 |
| nfet_01v8_lvt | ff | 125 | frequency | 0.65/0.75 | +1.000 | 0.75, 0.1, 0 | yes | - | - |
| nfet_01v8_lvt | ff | 125 | charge | 0.65/0.35 | +0.100 | 0.9, 1.8, 1.95 | yes | - | - |
| nfet_01v8_lvt | ff | 125 | saturation | 0.65/0.75 | -34.110 | 0.55, 0.3, 0 | MISS | -38.971 (0.65/0.75) | 0.55, 0.3, -0.1 |
| nfet_01v8_lvt | ff | 125 | cutoff | 0.9/0.15 | -34.880 | 0.2, 0, 0 | MISS | -42.013 (0.65/0.15) | 0.15, 0, 1.95 |
| nfet_01v8_lvt | ff | 125 | linear-against-saturation | 0.9/0.15 | +11.968 | 0.75, 1.8, 0 | yes | +7.167 (0.9/0.15) | 0.75, 1.8, 1.95 |
| nfet_01v8_lvt | ss | -40 | frequency | 0.65/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8_lvt | ss | -40 | charge | 0.65/0.35 | +0.100 | 1.05, 0.8, 1.2 | yes | - | - |
| nfet_01v8_lvt | ss | -40 | saturation | 0.65/0.75 | -33.238 | 0.75, 0.3, 0 | MISS | -38.117 (0.65/0.75) | 0.75, 0.3, -0.1 |
| nfet_01v8_lvt | ss | -40 | cutoff | 0.9/0.15 | -17.005 | 0.4, 0, 0 | MISS | -20.623 (0.9/0.15) | 0.4, 0, 1.95 |
| nfet_01v8_lvt | ss | -40 | linear-against-saturation | 0.9/0.15 | +14.403 | 0.95, 1.8, 0 | yes | +10.604 (0.9/0.15) | 0.95, 1.8, 1.95 |
| nfet_01v8_lvt | ss | 27 | frequency | 0.65/0.75 | +1.000 | -0.85, 1.4, 0 | yes | - | - |
| nfet_01v8_lvt | ss | 27 | charge | 0.65/0.35 | +0.100 | 0.8, 0.8, 0.4 | yes | - | - |
| nfet_01v8_lvt | ss | 27 | saturation | 0.65/0.75 | -37.038 | 0.7, 0.3, 0 | MISS | -42.138 (0.65/0.75) | 0.7, 0.3, -0.1 |
| nfet_01v8_lvt | ss | 27 | cutoff | 0.9/0.15 | -25.614 | 0.35, 0, 0 | MISS | -28.731 (0.9/0.15) | 0.35, 0, 1.95 |
| nfet_01v8_lvt | ss | 27 | linear-against-saturation | 0.9/0.15 | +13.539 | 0.9, 1.8, 0 | yes | +9.762 (0.9/0.15) | 0.9, 1.8, 1.95 |
| nfet_01v8_lvt | ss | 125 | frequency | 0.65/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8_lvt | ss | 125 | charge | 0.65/0.75 | +0.100 | -1.55, 1.9, 1.2 | yes | - | - |
| nfet_01v8_lvt | ss | 125 | saturation | 0.65/0.75 | -34.384 | 0.6, 0.3, 0 | MISS | -39.013 (0.65/0.75) | 0.6, 0.3, -0.1 |
| nfet_01v8_lvt | ss | 125 | cutoff | 0.9/0.15 | -34.166 | 0.3, 0, 0 | MISS | -39.897 (0.9/0.15) | 0.3, 0, 1.95 |
| nfet_01v8_lvt | ss | 125 | linear-against-saturation | 0.9/0.15 | +12.934 | 0.85, 1.8, 0 | yes | +9.929 (0.9/0.15) | 0.85, 1.8, 1.95 |
| nfet_01v8_lvt | tt | -40 | frequency | 0.65/0.15 | +1.000 | -1.95, 0, -0.1 | yes | - | - |
| nfet_01v8_lvt | tt | -40 | charge | 0.65/0.35 | +0.100 | 1.05, 0.8, 1.6 | yes | - | - |
| nfet_01v8_lvt | tt | -40 | saturation | 0.65/0.75 | -24.371 | 0.7, 0.3, 0 | MISS | -28.505 (0.65/0.75) | 0.7, 0.3, -0.1 |
| nfet_01v8_lvt | tt | -40 | cutoff | 0.65/0.15 | -18.694 | 0.35, 0, 0 | MISS | -23.410 (0.65/0.15) | 0.35, 0, 1.95 |
| nfet_01v8_lvt | tt | -40 | linear-against-saturation | 0.9/0.15 | +14.082 | 0.9, 1.8, 0 | yes | +9.338 (0.9/0.15) | 0.9, 1.8, 1.95 |
| nfet_01v8_lvt | tt | 27 | frequency | 0.65/0.75 | +1.000 | 0.55, 1.7, 1.95 | yes | - | - |
| nfet_01v8_lvt | tt | 27 | charge | 0.65/0.35 | +0.100 | 0.85, 1.4, 0.8 | yes | - | - |
| nfet_01v8_lvt | tt | 27 | saturation | 0.65/0.75 | -27.854 | 0.65, 0.3, 0 | MISS | -32.215 (0.65/0.75) | 0.65, 0.3, -0.1 |
| nfet_01v8_lvt | tt | 27 | cutoff | 0.65/0.15 | -26.931 | 0.3, 0, 0 | MISS | -31.777 (0.65/0.15) | 0.3, 0, 1.95 |
| nfet_01v8_lvt | tt | 27 | linear-against-saturation | 0.9/0.15 | +13.117 | 0.85, 1.8, 0 | yes | +8.464 (0.9/0.15) | 0.85, 1.8, 1.95 |
| nfet_01v8_lvt | tt | 125 | frequency | 0.65/0.75 | +1.000 | 1.8, 0.4, 1.2 | yes | - | - |
| nfet_01v8_lvt | tt | 125 | charge | 0.65/0.35 | +0.100 | 1.25, 1.9, 1.2 | yes | - | - |
| nfet_01v8_lvt | tt | 125 | saturation | 0.65/0.75 | -44.171 | 0.6, 0.3, 0 | MISS | -49.816 (0.65/0.75) | 0.6, 0.3, -0.1 |
| nfet_01v8_lvt | tt | 125 | cutoff | 0.65/0.15 | -34.899 | 0.25, 0, 0 | MISS | -41.834 (0.65/0.15) | 0.25, 0, 1.95 |
| nfet_01v8_lvt | tt | 125 | linear-against-saturation | 0.9/0.15 | +12.484 | 0.8, 1.8, 0 | yes | +8.617 (0.9/0.15) | 0.8, 1.8, 1.95 |
| nfet_g5v0d10v5 | ff | -40 | frequency | 1/0.5 | +1.000 | 4.9, 0.1, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | ff | -40 | charge | 1/0.5 | +0.100 | 2, 5.4, 5.5 | yes | - | - |
| nfet_g5v0d10v5 | ff | -40 | saturation | 1/1.5 | -67.087 | 1.1, 0.4, 0 | MISS | -80.530 (1/1.5) | 1.1, 0.4, -0.1 |
| nfet_g5v0d10v5 | ff | -40 | cutoff | 1/0.5 | -29.694 | 0.5, 0, 0 | MISS | -29.985 (1/0.5) | 0.5, 0, -0.1 |
| nfet_g5v0d10v5 | ff | -40 | linear-against-saturation | 2/0.5 | +14.375 | 5.5, 5, 0 | yes | +3.213 (1/1.5) | 1.1, 5, 5.5 |
| nfet_g5v0d10v5 | ff | 27 | frequency | 1/0.5 | +1.000 | -5.5, 0, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | ff | 27 | charge | 1/0.5 | +0.100 | 1.9, 4.2, 5.5 | yes | - | - |
| nfet_g5v0d10v5 | ff | 27 | saturation | 1/1.5 | -56.630 | 1, 0.4, 0 | MISS | -68.876 (1/1.5) | 1, 0.4, -0.1 |
| nfet_g5v0d10v5 | ff | 27 | cutoff | 1/0.5 | -30.211 | 0.4, 0, 0 | MISS | -30.249 (1/0.5) | 0.4, 0, -0.1 |
| nfet_g5v0d10v5 | ff | 27 | linear-against-saturation | 2/0.5 | +14.289 | 5.5, 5, 0 | yes | +3.431 (1/1.5) | 1, 5, 5.5 |
| nfet_g5v0d10v5 | ff | 125 | frequency | 1/0.7 | +1.000 | 5.5, 3.6, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | ff | 125 | charge | 1/0.5 | +0.100 | 2.1, 4.2, 4.8 | yes | - | - |
| nfet_g5v0d10v5 | ff | 125 | saturation | 1/1.5 | -63.008 | 0.9, 0.4, 0 | MISS | -75.842 (1/1.5) | 0.9, 0.4, -0.1 |
| nfet_g5v0d10v5 | ff | 125 | cutoff | 1/0.5 | -32.689 | 0.3, 0, 0 | MISS | -32.264 (1/0.5) | 0.3, 0, -0.1 |
| nfet_g5v0d10v5 | ff | 125 | linear-against-saturation | 2/0.5 | +14.170 | 5.5, 5, 0 | yes | +4.180 (1/1.5) | 0.9, 5, 5.5 |
| nfet_g5v0d10v5 | ss | -40 | frequency | 1/0.5 | +1.000 | -5.5, 0, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | ss | -40 | charge | 1/0.5 | +0.100 | 3.1, 3.6, 5.5 | yes | - | - |
| nfet_g5v0d10v5 | ss | -40 | saturation | 1/1.5 | -88.850 | 1.2, 0.4, 0 | MISS | -104.768 (1/1.5) | 1.2, 0.4, -0.1 |
| nfet_g5v0d10v5 | ss | -40 | cutoff | 1/1.5 | -28.638 | 0.6, 0, 0 | MISS | -33.285 (1/1.5) | 0.6, 5.5, -0.1 |
| nfet_g5v0d10v5 | ss | -40 | linear-against-saturation | 2/0.5 | +14.649 | 5.5, 5, 0 | yes | +3.159 (1/1.5) | 1.2, 5, 5.5 |
| nfet_g5v0d10v5 | ss | 27 | frequency | 1/1.5 | +1.000 | 3.5, 2, 0 | yes | - | - |
| nfet_g5v0d10v5 | ss | 27 | charge | 1/0.5 | +0.100 | 3.3, 4.6, 5.5 | yes | - | - |
| nfet_g5v0d10v5 | ss | 27 | saturation | 1/1.5 | -75.717 | 1.1, 0.4, 0 | MISS | -90.502 (1/1.5) | 1.1, 0.4, -0.1 |
| nfet_g5v0d10v5 | ss | 27 | cutoff | 1/0.5 | -28.605 | 0.5, 0, 0 | MISS | -29.697 (1/1.5) | 0.5, 0, -0.1 |
| nfet_g5v0d10v5 | ss | 27 | linear-against-saturation | 1/0.5 | +14.560 | 5.5, 5, 0 | yes | +3.449 (1/1.5) | 1.1, 5, 5.5 |
| nfet_g5v0d10v5 | ss | 125 | frequency | 1/0.5 | +1.000 | -5.5, 0, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | ss | 125 | charge | 1/0.5 | +0.100 | 2.9, 5.4, 4 | yes | - | - |
| nfet_g5v0d10v5 | ss | 125 | saturation | 1/1.5 | -83.421 | 1, 0.4, 0 | MISS | -98.759 (1/1.5) | 1, 0.4, -0.1 |
| nfet_g5v0d10v5 | ss | 125 | cutoff | 1/0.5 | -31.688 | 0.4, 0, 0 | MISS | -31.767 (1/1.5) | 0.4, 0, -0.1 |
| nfet_g5v0d10v5 | ss | 125 | linear-against-saturation | 1/0.5 | +14.427 | 5.5, 5, 0 | yes | +4.394 (1/1.5) | 1, 5, 5.5 |
| nfet_g5v0d10v5 | tt | -40 | frequency | 1/0.5 | +1.000 | -5.5, 0, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | tt | -40 | charge | 1/0.5 | +0.100 | 2.4, 3, 4.8 | yes | - | - |
| nfet_g5v0d10v5 | tt | -40 | saturation | 1/1.5 | -53.862 | 1.1, 0.4, 0 | MISS | -65.996 (1/1.5) | 1.1, 0.4, -0.1 |
| nfet_g5v0d10v5 | tt | -40 | cutoff | 1/0.7 | -31.603 | 0.6, 5.5, 0 | MISS | -33.914 (1/0.7) | 0.6, 5.5, -0.1 |
| nfet_g5v0d10v5 | tt | -40 | linear-against-saturation | 2/0.5 | +14.517 | 5.5, 5, 0 | yes | +3.092 (1/1.5) | 1.1, 5, 5.5 |
| nfet_g5v0d10v5 | tt | 27 | frequency | 1/0.5 | +1.000 | -5.5, 0, -0.1 | yes | - | - |
| nfet_g5v0d10v5 | tt | 27 | charge | 1/0.5 | +0.100 | 2.8, 5.2, 4.8 | yes | - | - |
| nfet_g5v0d10v5 | tt | 27 | saturation | 1/1.5 | -92.051 | 1.1, 0.4, 0 | MISS | -107.772 (1/1.5) | 1.1, 0.4, -0.1 |
| nfet_g5v0d10v5 | tt | 27 | cutoff | 1/0.5 | -31.867 | 0.5, 0, 0 | MISS | -31.923 (1/1.5) | 0.5, 0, -0.1 |
| nfet_g5v0d10v5 | tt | 27 | linear-against-saturation | 2/0.5 | +14.432 | 5.5, 5, 0 | yes | +3.716 (1/1.5) | 1.1, 5, 5.5 |
| nfet_g5v0d10v5 | tt | 125 | frequency | 1/1.5 | +1.000 | 4.8, 1.4, 4.8 | yes | - | - |
| nfet_g5v0d10v5 | tt | 125 | charge | 1/0.5 | +0.100 | 2.1, 4.6, 5.5 | yes | - | - |
| nfet_g5v0d10v5 | tt | 125 | saturation | 1/1.5 | -50.931 | 0.9, 0.4, 0 | MISS | -62.475 (1/1.5) | 0.9, 0.4, -0.1 |
| nfet_g5v0d10v5 | tt | 125 | cutoff | 1/0.5 | -30.067 | 0.3, 0, 0 | MISS | -29.879 (1/0.5) | 0.3, 0, -0.1 |
| nfet_g5v0d10v5 | tt | 125 | linear-against-saturation | 2/0.5 | +14.313 | 5.5, 5, 0 | yes | +3.872 (1/1.5) | 0.9, 5, 5.5 |
| pfet_01v8 | ff | -40 | frequency | 1/0.75 | +1.000 | 1.25, 0.01, -0.1 | yes | - | - |
| pfet_01v8 | ff | -40 | charge | 1/0.75 | +0.100 | -0.2, 0.4, 1.2 | yes | - | - |
| pfet_01v8 | ff | -40 | saturation | 2/0.15 | -121.223 | 1, 1.95, 0 | MISS | -137.241 (2/0.15) | 0.95, 1.95, 1.95 |
| pfet_01v8 | ff | -40 | cutoff | 2/0.15 | -21.346 | 0.45, 1.95, 0 | MISS | -23.970 (2/0.15) | 0.45, 1.95, -0.1 |
| pfet_01v8 | ff | -40 | linear-against-saturation | 2/0.15 | +16.518 | 1, 1.8, 0 | yes | +14.858 (2/0.15) | 1, 1.8, 0.8 |
| pfet_01v8 | ff | 27 | frequency | 1/0.75 | +1.000 | 1.55, 1.1, -0.1 | yes | - | - |
| pfet_01v8 | ff | 27 | charge | 1/0.75 | +0.100 | -0.75, 0.7, 1.6 | yes | - | - |
| pfet_01v8 | ff | 27 | saturation | 2/0.15 | -133.849 | 1, 1.95, 0 | MISS | -153.730 (1/0.75) | 1.05, 0.3, -0.1 |
| pfet_01v8 | ff | 27 | cutoff | 2/0.15 | -20.776 | 0.3, 1.95, 0 | MISS | -23.340 (2/0.15) | 0.3, 1.95, -0.1 |
| pfet_01v8 | ff | 27 | linear-against-saturation | 2/0.15 | +14.124 | 0.85, 1.8, 0 | yes | +10.066 (2/0.15) | 0.85, 1.8, 1.2 |
| pfet_01v8 | ff | 125 | frequency | 1/0.75 | +1.000 | 1.4, 1.9, 1.2 | yes | - | - |
| pfet_01v8 | ff | 125 | charge | 1/0.75 | +0.100 | -0.45, 0.3, 1.2 | yes | - | - |
| pfet_01v8 | ff | 125 | saturation | 2/0.15 | -224.862 | 1, 1.95, 0 | MISS | -230.820 (2/0.15) | 1, 1.95, -0.1 |
| pfet_01v8 | ff | 125 | cutoff | 1/0.75 | -24.796 | 0.35, 0, 0 | MISS | -26.674 (1/0.75) | 0.35, 0, -0.1 |
| pfet_01v8 | ff | 125 | linear-against-saturation | 2/0.15 | +10.477 | 0.6, 1.8, 0 | yes | +0.025 (2/0.15) | 0.6, 1.8, 1.95 |
| pfet_01v8 | ss | -40 | frequency | 1/0.75 | +1.000 | 1.7, 0, 0.8 | yes | - | - |
| pfet_01v8 | ss | -40 | charge | 1/0.75 | +0.100 | 0.25, 0.5, 0.8 | yes | - | - |
| pfet_01v8 | ss | -40 | saturation | 1/0.75 | -147.261 | 1.2, 0.3, 0 | MISS | -183.953 (1/0.75) | 1.2, 0.3, -0.1 |
| pfet_01v8 | ss | -40 | cutoff | 1/0.15 | -6.106 | 0.55, 1.95, 0 | MISS | -11.615 (1/0.15) | 0.55, 1.95, -0.1 |
| pfet_01v8 | ss | -40 | linear-against-saturation | 2/0.15 | +17.606 | 1.1, 1.8, 0 | yes | +14.014 (2/0.15) | 1.1, 1.8, 1.6 |
| pfet_01v8 | ss | 27 | frequency | 1/0.75 | +1.000 | 1.35, 1.3, -0.1 | yes | - | - |
| pfet_01v8 | ss | 27 | charge | 1/0.35 | +0.100 | -0.05, 0.1, -0.1 | yes | - | - |
| pfet_01v8 | ss | 27 | saturation | 1/0.75 | -104.952 | 1.05, 0.3, 0 | MISS | -132.027 (1/0.75) | 1.05, 0.3, -0.1 |
| pfet_01v8 | ss | 27 | cutoff | 1/0.15 | -7.132 | 0.4, 1.95, 0 | MISS | -11.997 (1/0.15) | 0.4, 1.95, -0.1 |
| pfet_01v8 | ss | 27 | linear-against-saturation | 2/0.15 | +15.475 | 0.95, 1.8, 0 | yes | +5.975 (2/0.15) | 0.95, 1.8, 1.95 |
| pfet_01v8 | ss | 125 | frequency | 1/0.75 | +1.000 | 1.85, 0.1, 0.8 | yes | - | - |
| pfet_01v8 | ss | 125 | charge | 1/0.75 | +0.100 | -1.15, 0.7, 1.95 | yes | - | - |
| pfet_01v8 | ss | 125 | saturation | 1/0.75 | -139.598 | 0.9, 0.3, 0 | MISS | -174.434 (1/0.75) | 0.9, 0.3, -0.1 |
| pfet_01v8 | ss | 125 | cutoff | 1/0.75 | -31.698 | 0.4, 0, 0 | MISS | -33.026 (1/0.75) | 0.4, 0, -0.1 |
| pfet_01v8 | ss | 125 | linear-against-saturation | 2/0.15 | +13.585 | 0.75, 1.8, 0 | yes | -0.989 (2/0.15) | 0.75, 1.8, 1.95 |
| pfet_01v8 | tt | -40 | frequency | 1/0.75 | +1.000 | 1.3, 0.01, 0.8 | yes | - | - |
| pfet_01v8 | tt | -40 | charge | 1/0.75 | +0.100 | 0.6, 1.1, 0.4 | yes | - | - |
| pfet_01v8 | tt | -40 | saturation | 1/0.75 | -94.130 | 1.15, 0.3, 0 | MISS | -118.726 (1/0.75) | 1.15, 0.3, -0.1 |
| pfet_01v8 | tt | -40 | cutoff | 1/0.15 | -12.574 | 0.5, 1.95, 0 | MISS | -17.145 (1/0.15) | 0.5, 1.95, -0.1 |
| pfet_01v8 | tt | -40 | linear-against-saturation | 2/0.15 | +17.103 | 1.05, 1.8, 0 | yes | +14.507 (2/0.15) | 1.05, 1.8, 1.2 |
| pfet_01v8 | tt | 27 | frequency | 1/0.15 | +1.000 | 0.95, 0.3, -0.1 | yes | - | - |
| pfet_01v8 | tt | 27 | charge | 1/0.35 | +0.100 | -1.35, 1.8, 1.2 | yes | - | - |
| pfet_01v8 | tt | 27 | saturation | 1/0.75 | -113.291 | 1.05, 0.3, 0 | MISS | -142.205 (1/0.75) | 1.05, 0.3, -0.1 |
| pfet_01v8 | tt | 27 | cutoff | 1/0.15 | -12.548 | 0.35, 1.95, 0 | MISS | -16.732 (1/0.15) | 0.35, 1.95, -0.1 |
| pfet_01v8 | tt | 27 | linear-against-saturation | 2/0.15 | +14.756 | 0.9, 1.8, 0 | yes | +8.009 (2/0.15) | 0.9, 1.8, 1.95 |
| pfet_01v8 | tt | 125 | frequency | 1/0.75 | +1.000 | 1.55, 1.1, 0 | yes | - | - |
| pfet_01v8 | tt | 125 | charge | 1/0.35 | +0.100 | -0.35, 1.9, 0 | yes | - | - |
| pfet_01v8 | tt | 125 | saturation | 1/0.75 | -147.166 | 0.9, 0.3, 0 | MISS | -183.555 (1/0.75) | 0.9, 0.3, -0.1 |
| pfet_01v8 | tt | 125 | cutoff | 1/0.75 | -33.421 | 0.4, 0, 0 | MISS | -34.601 (1/0.75) | 0.4, 0, -0.1 |
| pfet_01v8 | tt | 125 | linear-against-saturation | 1/0.15 | +12.676 | 0.65, 1.8, 0 | yes | +0.352 (1/0.15) | 0.65, 1.8, 1.95 |
| pfet_01v8_hvt | ff | -40 | frequency | 1/0.75 | +1.000 | 1.55, 0.025, 1.6 | yes | - | - |
| pfet_01v8_hvt | ff | -40 | charge | 1/0.75 | +0.100 | 0.45, 0.01, 0.8 | yes | - | - |
| pfet_01v8_hvt | ff | -40 | saturation | 1/0.75 | -155.913 | 1.25, 0.3, 0 | MISS | -195.937 (1/0.75) | 1.25, 0.3, -0.1 |
| pfet_01v8_hvt | ff | -40 | cutoff | 0.94/0.15 | -2.669 | 0.55, 1.95, 0 | MISS | -7.297 (1/0.75) | 0.75, 0, -0.1 |
| pfet_01v8_hvt | ff | -40 | linear-against-saturation | 2/0.15 | +18.210 | 1.1, 1.8, 0 | yes | +13.735 (1/0.15) | 1.1, 1.8, 1.95 |
| pfet_01v8_hvt | ff | 27 | frequency | 1/0.75 | +1.000 | 1.05, 1.7, 1.2 | yes | - | - |
| pfet_01v8_hvt | ff | 27 | charge | 0.94/0.15 | +0.100 | -1.25, 0.05, -0.1 | yes | - | - |
| pfet_01v8_hvt | ff | 27 | saturation | 1/0.75 | -106.250 | 1.1, 0.3, 0 | MISS | -134.413 (1/0.75) | 1.1, 0.3, -0.1 |
| pfet_01v8_hvt | ff | 27 | cutoff | 1/0.35 | -15.366 | 0.55, 0, 0 | MISS | -18.917 (1/0.35) | 0.55, 0, -0.1 |
| pfet_01v8_hvt | ff | 27 | linear-against-saturation | 1/0.15 | +16.643 | 0.95, 1.8, 0 | yes | +9.307 (0.94/0.15) | 0.95, 1.8, 1.95 |
| pfet_01v8_hvt | ff | 125 | frequency | 0.64/0.15 | +1.000 | 1.6, 0.6, -0.1 | yes | - | - |
| pfet_01v8_hvt | ff | 125 | charge | 0.94/0.15 | +0.100 | -1.45, 1.6, 0 | yes | - | - |
| pfet_01v8_hvt | ff | 125 | saturation | 1/0.75 | -131.250 | 0.95, 0.3, 0 | MISS | -164.000 (1/0.75) | 0.95, 0.3, -0.1 |
| pfet_01v8_hvt | ff | 125 | cutoff | 1/0.35 | -35.057 | 0.4, 0, 0 | MISS | -35.595 (1/0.35) | 0.4, 0, -0.1 |
| pfet_01v8_hvt | ff | 125 | linear-against-saturation | 1/0.15 | +15.092 | 0.75, 1.8, 0 | yes | +6.941 (0.94/0.15) | 0.75, 1.8, 1.95 |
| pfet_01v8_hvt | ss | -40 | frequency | 1/0.75 | +1.000 | 1.1, 0.01, 0 | yes | - | - |
| pfet_01v8_hvt | ss | -40 | charge | 0.94/0.15 | +0.100 | -1.75, 0.05, 0.8 | yes | - | - |
| pfet_01v8_hvt | ss | -40 | saturation | 1/0.75 | -161.761 | 1.3, 0.3, 0 | MISS | -203.734 (1/0.75) | 1.3, 0.3, -0.1 |
| pfet_01v8_hvt | ss | -40 | cutoff | 0.64/0.15 | +1.168 | 0.7, 0, 0 | yes | -5.271 (1/0.75) | 0.8, 0, -0.1 |
| pfet_01v8_hvt | ss | -40 | linear-against-saturation | 0.64/0.15 | +19.293 | 1.25, 1.8, 0 | yes | +18.157 (2/0.15) | 1.25, 1.8, 1.95 |
| pfet_01v8_hvt | ss | 27 | frequency | 0.64/0.15 | +1.000 | 1.7, 0.1, 0 | yes | - | - |
| pfet_01v8_hvt | ss | 27 | charge | 0.94/0.15 | +0.100 | -1.15, 0.9, 0 | yes | - | - |
| pfet_01v8_hvt | ss | 27 | saturation | 1/0.75 | -180.710 | 1.2, 0.3, 0 | MISS | -226.240 (1/0.75) | 1.2, 0.3, -0.1 |
| pfet_01v8_hvt | ss | 27 | cutoff | 1/0.75 | -21.667 | 0.7, 0, 0 | MISS | -25.092 (1/0.75) | 0.7, 0, -0.1 |
| pfet_01v8_hvt | ss | 27 | linear-against-saturation | 2/0.15 | +18.157 | 1.1, 1.8, 0 | yes | +15.697 (2/0.15) | 1.1, 1.8, 1.95 |
| pfet_01v8_hvt | ss | 125 | frequency | 1/0.75 | +1.000 | 1.7, 0.3, 0 | yes | - | - |
| pfet_01v8_hvt | ss | 125 | charge | 0.94/0.15 | +0.100 | -1.25, 1.95, -0.1 | yes | - | - |
| pfet_01v8_hvt | ss | 125 | saturation | 1/0.75 | -137.306 | 1, 0.3, 0 | MISS | -171.953 (1/0.75) | 1, 0.3, -0.1 |
| pfet_01v8_hvt | ss | 125 | cutoff | 1/0.35 | -32.232 | 0.45, 0, 0 | MISS | -33.046 (1/0.35) | 0.45, 0, -0.1 |
| pfet_01v8_hvt | ss | 125 | linear-against-saturation | 2/0.15 | +17.453 | 0.95, 1.8, 0 | yes | +15.674 (2/0.15) | 0.95, 1.8, 1.95 |
| pfet_01v8_hvt | tt | -40 | frequency | 1/0.75 | +1.000 | 1.85, 0.025, 1.2 | yes | - | - |
| pfet_01v8_hvt | tt | -40 | charge | 0.94/0.15 | +0.100 | -0.95, 1.5, -0.1 | yes | - | - |
| pfet_01v8_hvt | tt | -40 | saturation | 1/0.75 | -122.083 | 1.25, 0.3, 0 | MISS | -154.833 (1/0.75) | 1.25, 0.3, -0.1 |
| pfet_01v8_hvt | tt | -40 | cutoff | 2/0.15 | +2.479 | 0.65, 0, 0 | yes | -1.179 (2/0.15) | 0.65, 0, -0.1 |
| pfet_01v8_hvt | tt | -40 | linear-against-saturation | 1/0.15 | +18.814 | 1.15, 1.8, 0 | yes | +15.811 (1/0.15) | 1.15, 1.8, 1.95 |
| pfet_01v8_hvt | tt | 27 | frequency | 1/0.75 | +1.000 | 1.1, 0.8, -0.1 | yes | - | - |
| pfet_01v8_hvt | tt | 27 | charge | 1/0.75 | +0.100 | 0, 0.3, 1.2 | yes | - | - |
| pfet_01v8_hvt | tt | 27 | saturation | 1/0.75 | -138.482 | 1.15, 0.3, 0 | MISS | -174.331 (1/0.75) | 1.15, 0.3, -0.1 |
| pfet_01v8_hvt | tt | 27 | cutoff | 1/0.35 | -18.508 | 0.6, 0, 0 | MISS | -21.571 (1/0.35) | 0.6, 0, -0.1 |
| pfet_01v8_hvt | tt | 27 | linear-against-saturation | 2/0.15 | +17.951 | 1.05, 1.8, 0 | yes | +14.933 (2/0.15) | 1.05, 1.8, 1.95 |
| pfet_01v8_hvt | tt | 125 | frequency | 1/0.75 | +1.000 | 1.6, 1.9, -0.1 | yes | - | - |
| pfet_01v8_hvt | tt | 125 | charge | 0.94/0.15 | +0.100 | -1.35, 0.8, 0 | yes | - | - |
| pfet_01v8_hvt | tt | 125 | saturation | 1/0.75 | -167.492 | 1, 0.3, 0 | MISS | -208.573 (1/0.75) | 1, 0.3, -0.1 |
| pfet_01v8_hvt | tt | 125 | cutoff | 1/0.35 | -37.219 | 0.45, 0, 0 | MISS | -37.598 (1/0.35) | 0.45, 0, -0.1 |
| pfet_01v8_hvt | tt | 125 | linear-against-saturation | 2/0.15 | +16.589 | 0.85, 1.8, 0 | yes | +13.498 (2/0.15) | 0.85, 1.8, 1.95 |
| pfet_g5v0d10v5 | ff | -40 | frequency | 1/1.5 | +1.000 | 2.4, 0, 0 | yes | - | - |
| pfet_g5v0d10v5 | ff | -40 | charge | 1/0.5 | +0.100 | 1.9, 3.8, 5.5 | yes | - | - |
| pfet_g5v0d10v5 | ff | -40 | saturation | 1/1.5 | -3.265 | 1.3, 0.4, 0 | MISS | -6.154 (1/1.5) | 1.3, 0.4, -0.1 |
| pfet_g5v0d10v5 | ff | -40 | cutoff | 1/0.5 | -19.344 | 0.6, 5.5, 0 | MISS | -21.642 (1/0.5) | 0.6, 5.5, -0.1 |
| pfet_g5v0d10v5 | ff | -40 | linear-against-saturation | 2/0.5 | +12.346 | 1.2, 5, 0 | yes | -24.571 (1/0.5) | 1.5, 5, 5.5 |
| pfet_g5v0d10v5 | ff | 27 | frequency | 1/1.5 | +1.000 | 2.1, 0.05, 4.8 | yes | - | - |
| pfet_g5v0d10v5 | ff | 27 | charge | 1/0.5 | +0.100 | 2.1, 3.2, 5.5 | yes | - | - |
| pfet_g5v0d10v5 | ff | 27 | saturation | 1/1.5 | -8.186 | 1.2, 0.4, 0 | MISS | -12.039 (1/1.5) | 1.2, 0.4, -0.1 |
| pfet_g5v0d10v5 | ff | 27 | cutoff | 2/0.5 | -25.828 | 0.5, 0, 0 | MISS | -27.581 (2/0.5) | 0.5, 0, -0.1 |
| pfet_g5v0d10v5 | ff | 27 | linear-against-saturation | 1/0.5 | +9.607 | 1, 5, 0 | yes | -19.160 (1/0.5) | 1.4, 5, 5.5 |
| pfet_g5v0d10v5 | ff | 125 | frequency | 1/1.5 | +1.000 | 4.9, 4, 3.2 | yes | - | - |
| pfet_g5v0d10v5 | ff | 125 | charge | 1/0.5 | +0.100 | 2.2, 4, 4 | yes | - | - |
| pfet_g5v0d10v5 | ff | 125 | saturation | 1/1.5 | -10.848 | 1, 0.4, 0 | MISS | -15.025 (1/1.5) | 1, 0.4, -0.1 |
| pfet_g5v0d10v5 | ff | 125 | cutoff | 1/0.5 | -38.938 | 0.3, 0, 0 | MISS | -39.233 (1/0.5) | 0.3, 0, -0.1 |
| pfet_g5v0d10v5 | ff | 125 | linear-against-saturation | 2/0.5 | +10.158 | 0.9, 5, 0 | yes | -12.890 (1/0.5) | 1.2, 5, 5.5 |
| pfet_g5v0d10v5 | ss | -40 | frequency | 1/1.5 | +1.000 | 2.6, 0.8, 3.2 | yes | - | - |
| pfet_g5v0d10v5 | ss | -40 | charge | 1/0.5 | +0.100 | 3, 4, 5.5 | yes | - | - |
| pfet_g5v0d10v5 | ss | -40 | saturation | 1/1.5 | -6.560 | 1.4, 0.4, 0 | MISS | -10.183 (1/1.5) | 1.4, 0.4, -0.1 |
| pfet_g5v0d10v5 | ss | -40 | cutoff | 1/0.5 | -12.693 | 0.7, 0, 0 | MISS | -16.227 (1/0.5) | 0.7, 5.5, 5.5 |
| pfet_g5v0d10v5 | ss | -40 | linear-against-saturation | 2/0.5 | +13.190 | 1.3, 5, 0 | yes | -16.426 (1/0.5) | 1.7, 5, 5.5 |
| pfet_g5v0d10v5 | ss | 27 | frequency | 1/1.5 | +1.000 | 3.7, 1.8, 0 | yes | - | - |
| pfet_g5v0d10v5 | ss | 27 | charge | 1/0.5 | +0.100 | 2.4, 4.2, 4 | yes | - | - |
| pfet_g5v0d10v5 | ss | 27 | saturation | 1/1.5 | -12.904 | 1.3, 0.4, 0 | MISS | -17.726 (1/1.5) | 1.3, 0.4, -0.1 |
| pfet_g5v0d10v5 | ss | 27 | cutoff | 1/0.5 | -28.668 | 0.6, 0, 0 | MISS | -30.357 (1/0.5) | 0.6, 0, -0.1 |
| pfet_g5v0d10v5 | ss | 27 | linear-against-saturation | 2/0.5 | +12.743 | 1.2, 5, 0 | yes | -10.721 (1/0.5) | 1.6, 5, 5.5 |
| pfet_g5v0d10v5 | ss | 125 | frequency | 1/0.7 | +1.000 | 0.9, 5.5, 0 | yes | - | - |
| pfet_g5v0d10v5 | ss | 125 | charge | 1/0.5 | +0.100 | 2.4, 3.8, 2.4 | yes | - | - |
| pfet_g5v0d10v5 | ss | 125 | saturation | 1/1.5 | -16.339 | 1.1, 0.4, 0 | MISS | -21.576 (1/1.5) | 1.1, 0.4, -0.1 |
| pfet_g5v0d10v5 | ss | 125 | cutoff | 1/0.7 | -42.895 | 0.5, 0, 0 | MISS | -43.345 (1/0.7) | 0.5, 0, -0.1 |
| pfet_g5v0d10v5 | ss | 125 | linear-against-saturation | 2/0.5 | +11.599 | 1, 5, 0 | yes | -5.981 (1/0.5) | 1.3, 5, 5.5 |
| pfet_g5v0d10v5 | tt | -40 | frequency | 1/1.5 | +1.000 | 4.8, 4.6, -0.1 | yes | - | - |
| pfet_g5v0d10v5 | tt | -40 | charge | 1/0.5 | +0.100 | 2, 4.6, 5.5 | yes | - | - |
| pfet_g5v0d10v5 | tt | -40 | saturation | 1/1.5 | -0.552 | 1.3, 0.4, 0 | MISS | -2.775 (1/1.5) | 1.3, 0.4, -0.1 |
| pfet_g5v0d10v5 | tt | -40 | cutoff | 1/0.5 | -8.084 | 0.6, 0, 0 | MISS | -17.581 (1/0.5) | 0.6, 5.5, 5.5 |
| pfet_g5v0d10v5 | tt | -40 | linear-against-saturation | 2/0.5 | +11.036 | 1.2, 5, 0 | yes | -20.603 (1/0.5) | 1.6, 5, 5.5 |
| pfet_g5v0d10v5 | tt | 27 | frequency | 1/0.5 | +1.000 | 2.5, 3.6, 1.6 | yes | - | - |
| pfet_g5v0d10v5 | tt | 27 | charge | 1/0.5 | +0.100 | 1.8, 5.4, 2.4 | yes | - | - |
| pfet_g5v0d10v5 | tt | 27 | saturation | 1/1.5 | -4.556 | 1.2, 0.4, 0 | MISS | -7.563 (1/1.5) | 1.2, 0.4, -0.1 |
| pfet_g5v0d10v5 | tt | 27 | cutoff | 1/0.7 | -27.945 | 0.6, 0, 0 | MISS | -30.541 (1/0.7) | 0.6, 0, -0.1 |
| pfet_g5v0d10v5 | tt | 27 | linear-against-saturation | 2/0.5 | +10.842 | 1.1, 5, 0 | yes | -15.029 (1/0.5) | 1.5, 5, 5.5 |
| pfet_g5v0d10v5 | tt | 125 | frequency | 1/0.5 | +1.000 | 0.9, 5.5, 0 | yes | - | - |
| pfet_g5v0d10v5 | tt | 125 | charge | 1/0.5 | +0.100 | 1.6, 2, 2.4 | yes | - | - |
| pfet_g5v0d10v5 | tt | 125 | saturation | 1/1.5 | -22.608 | 1.1, 0.4, 0 | MISS | -29.131 (1/1.5) | 1.1, 0.4, -0.1 |
| pfet_g5v0d10v5 | tt | 125 | cutoff | 1/1.5 | -42.665 | 0.5, 0, 0 | MISS | -43.177 (1/1.5) | 0.5, 0, -0.1 |
| pfet_g5v0d10v5 | tt | 125 | linear-against-saturation | 1/0.5 | +10.469 | 0.9, 5, 0 | yes | -9.353 (1/0.5) | 1.3, 5, 5.5 |

| table | Vt (V) |
|---|---|
| nfet_01v8 0.42/0.15 ff -40 C | 0.7353 |
| nfet_01v8 0.42/0.15 ff 27 C | 0.6768 |
| nfet_01v8 0.42/0.15 ff 125 C | 0.6028 |
| nfet_01v8 0.42/0.15 ss -40 C | 0.8624 |
| nfet_01v8 0.42/0.15 ss 27 C | 0.8015 |
| nfet_01v8 0.42/0.15 ss 125 C | 0.7276 |
| nfet_01v8 0.42/0.15 tt -40 C | 0.7874 |
| nfet_01v8 0.42/0.15 tt 27 C | 0.7280 |
| nfet_01v8 0.42/0.15 tt 125 C | 0.6549 |
| nfet_01v8 0.5/0.15 ff -40 C | 0.7523 |
| nfet_01v8 0.5/0.15 ff 27 C | 0.6950 |
| nfet_01v8 0.5/0.15 ff 125 C | 0.6245 |
| nfet_01v8 0.5/0.15 ss -40 C | 0.8310 |
| nfet_01v8 0.5/0.15 ss 27 C | 0.7730 |
| nfet_01v8 0.5/0.15 ss 125 C | 0.7033 |
| nfet_01v8 0.5/0.15 tt -40 C | 0.7835 |
| nfet_01v8 0.5/0.15 tt 27 C | 0.7262 |
| nfet_01v8 0.5/0.15 tt 125 C | 0.6561 |
| nfet_01v8 0.65/0.15 ff -40 C | 0.7470 |
| nfet_01v8 0.65/0.15 ff 27 C | 0.6963 |
| nfet_01v8 0.65/0.15 ff 125 C | 0.6334 |
| nfet_01v8 0.65/0.15 ss -40 C | 0.8180 |
| nfet_01v8 0.65/0.15 ss 27 C | 0.7628 |
| nfet_01v8 0.65/0.15 ss 125 C | 0.6961 |
| nfet_01v8 0.65/0.15 tt -40 C | 0.7827 |
| nfet_01v8 0.65/0.15 tt 27 C | 0.7286 |
| nfet_01v8 0.65/0.15 tt 125 C | 0.6627 |
| nfet_01v8 0.65/0.35 ff -40 C | 0.6483 |
| nfet_01v8 0.65/0.35 ff 27 C | 0.5949 |
| nfet_01v8 0.65/0.35 ff 125 C | 0.5267 |
| nfet_01v8 0.65/0.35 ss -40 C | 0.7080 |
| nfet_01v8 0.65/0.35 ss 27 C | 0.6560 |
| nfet_01v8 0.65/0.35 ss 125 C | 0.5904 |
| nfet_01v8 0.65/0.35 tt -40 C | 0.6780 |
| nfet_01v8 0.65/0.35 tt 27 C | 0.6252 |
| nfet_01v8 0.65/0.35 tt 125 C | 0.5584 |
| nfet_01v8 0.65/0.75 ff -40 C | 0.6155 |
| nfet_01v8 0.65/0.75 ff 27 C | 0.5612 |
| nfet_01v8 0.65/0.75 ff 125 C | 0.4915 |
| nfet_01v8 0.65/0.75 ss -40 C | 0.6685 |
| nfet_01v8 0.65/0.75 ss 27 C | 0.6161 |
| nfet_01v8 0.65/0.75 ss 125 C | 0.5489 |
| nfet_01v8 0.65/0.75 tt -40 C | 0.6418 |
| nfet_01v8 0.65/0.75 tt 27 C | 0.5884 |
| nfet_01v8 0.65/0.75 tt 125 C | 0.5199 |
| nfet_01v8 0.9/0.15 ff -40 C | 0.7469 |
| nfet_01v8 0.9/0.15 ff 27 C | 0.7020 |
| nfet_01v8 0.9/0.15 ff 125 C | 0.6460 |
| nfet_01v8 0.9/0.15 ss -40 C | 0.8170 |
| nfet_01v8 0.9/0.15 ss 27 C | 0.7612 |
| nfet_01v8 0.9/0.15 ss 125 C | 0.6946 |
| nfet_01v8 0.9/0.15 tt -40 C | 0.7813 |
| nfet_01v8 0.9/0.15 tt 27 C | 0.7303 |
| nfet_01v8 0.9/0.15 tt 125 C | 0.6685 |
| nfet_01v8_lvt 0.65/0.15 ff -40 C | 0.6182 |
| nfet_01v8_lvt 0.65/0.15 ff 27 C | 0.5669 |
| nfet_01v8_lvt 0.65/0.15 ff 125 C | 0.4990 |
| nfet_01v8_lvt 0.65/0.15 ss -40 C | 0.7457 |
| nfet_01v8_lvt 0.65/0.15 ss 27 C | 0.6977 |
| nfet_01v8_lvt 0.65/0.15 ss 125 C | 0.6346 |
| nfet_01v8_lvt 0.65/0.15 tt -40 C | 0.6834 |
| nfet_01v8_lvt 0.65/0.15 tt 27 C | 0.6339 |
| nfet_01v8_lvt 0.65/0.15 tt 125 C | 0.5684 |
| nfet_01v8_lvt 0.65/0.35 ff -40 C | 0.5433 |
| nfet_01v8_lvt 0.65/0.35 ff 27 C | 0.4917 |
| nfet_01v8_lvt 0.65/0.35 ff 125 C | 0.4245 |
| nfet_01v8_lvt 0.65/0.35 ss -40 C | 0.6165 |
| nfet_01v8_lvt 0.65/0.35 ss 27 C | 0.5658 |
| nfet_01v8_lvt 0.65/0.35 ss 125 C | 0.5011 |
| nfet_01v8_lvt 0.65/0.35 tt -40 C | 0.5797 |
| nfet_01v8_lvt 0.65/0.35 tt 27 C | 0.5285 |
| nfet_01v8_lvt 0.65/0.35 tt 125 C | 0.4625 |
| nfet_01v8_lvt 0.65/0.75 ff -40 C | 0.5005 |
| nfet_01v8_lvt 0.65/0.75 ff 27 C | 0.4474 |
| nfet_01v8_lvt 0.65/0.75 ff 125 C | 0.3784 |
| nfet_01v8_lvt 0.65/0.75 ss -40 C | 0.5598 |
| nfet_01v8_lvt 0.65/0.75 ss 27 C | 0.5074 |
| nfet_01v8_lvt 0.65/0.75 ss 125 C | 0.4405 |
| nfet_01v8_lvt 0.65/0.75 tt -40 C | 0.5301 |
| nfet_01v8_lvt 0.65/0.75 tt 27 C | 0.4773 |
| nfet_01v8_lvt 0.65/0.75 tt 125 C | 0.4093 |
| nfet_01v8_lvt 0.9/0.15 ff -40 C | 0.6248 |
| nfet_01v8_lvt 0.9/0.15 ff 27 C | 0.5728 |
| nfet_01v8_lvt 0.9/0.15 ff 125 C | 0.5047 |
| nfet_01v8_lvt 0.9/0.15 ss -40 C | 0.7403 |
| nfet_01v8_lvt 0.9/0.15 ss 27 C | 0.6919 |
| nfet_01v8_lvt 0.9/0.15 ss 125 C | 0.6282 |
| nfet_01v8_lvt 0.9/0.15 tt -40 C | 0.6845 |
| nfet_01v8_lvt 0.9/0.15 tt 27 C | 0.6345 |
| nfet_01v8_lvt 0.9/0.15 tt 125 C | 0.5687 |
| nfet_g5v0d10v5 1/0.5 ff -40 C | 0.8403 |
| nfet_g5v0d10v5 1/0.5 ff 27 C | 0.7502 |
| nfet_g5v0d10v5 1/0.5 ff 125 C | 0.6186 |
| nfet_g5v0d10v5 1/0.5 ss -40 C | 0.9696 |
| nfet_g5v0d10v5 1/0.5 ss 27 C | 0.8811 |
| nfet_g5v0d10v5 1/0.5 ss 125 C | 0.7523 |
| nfet_g5v0d10v5 1/0.5 tt -40 C | 0.9050 |
| nfet_g5v0d10v5 1/0.5 tt 27 C | 0.8157 |
| nfet_g5v0d10v5 1/0.5 tt 125 C | 0.6855 |
| nfet_g5v0d10v5 1/0.7 ff -40 C | 0.8650 |
| nfet_g5v0d10v5 1/0.7 ff 27 C | 0.7733 |
| nfet_g5v0d10v5 1/0.7 ff 125 C | 0.6397 |
| nfet_g5v0d10v5 1/0.7 ss -40 C | 0.9683 |
| nfet_g5v0d10v5 1/0.7 ss 27 C | 0.8786 |
| nfet_g5v0d10v5 1/0.7 ss 125 C | 0.7482 |
| nfet_g5v0d10v5 1/0.7 tt -40 C | 0.9166 |
| nfet_g5v0d10v5 1/0.7 tt 27 C | 0.8258 |
| nfet_g5v0d10v5 1/0.7 tt 125 C | 0.6938 |
| nfet_g5v0d10v5 1/1.5 ff -40 C | 0.8575 |
| nfet_g5v0d10v5 1/1.5 ff 27 C | 0.7683 |
| nfet_g5v0d10v5 1/1.5 ff 125 C | 0.6382 |
| nfet_g5v0d10v5 1/1.5 ss -40 C | 0.9339 |
| nfet_g5v0d10v5 1/1.5 ss 27 C | 0.8462 |
| nfet_g5v0d10v5 1/1.5 ss 125 C | 0.7187 |
| nfet_g5v0d10v5 1/1.5 tt -40 C | 0.8955 |
| nfet_g5v0d10v5 1/1.5 tt 27 C | 0.8072 |
| nfet_g5v0d10v5 1/1.5 tt 125 C | 0.6783 |
| nfet_g5v0d10v5 2/0.5 ff -40 C | 0.8533 |
| nfet_g5v0d10v5 2/0.5 ff 27 C | 0.7654 |
| nfet_g5v0d10v5 2/0.5 ff 125 C | 0.6377 |
| nfet_g5v0d10v5 2/0.5 ss -40 C | 0.9702 |
| nfet_g5v0d10v5 2/0.5 ss 27 C | 0.8830 |
| nfet_g5v0d10v5 2/0.5 ss 125 C | 0.7565 |
| nfet_g5v0d10v5 2/0.5 tt -40 C | 0.9119 |
| nfet_g5v0d10v5 2/0.5 tt 27 C | 0.8241 |
| nfet_g5v0d10v5 2/0.5 tt 125 C | 0.6971 |
| pfet_01v8 1/0.15 ff -40 C | 0.7622 |
| pfet_01v8 1/0.15 ff 27 C | 0.6018 |
| pfet_01v8 1/0.15 ff 125 C | 0.3764 |
| pfet_01v8 1/0.15 ss -40 C | 0.8599 |
| pfet_01v8 1/0.15 ss 27 C | 0.7121 |
| pfet_01v8 1/0.15 ss 125 C | 0.5020 |
| pfet_01v8 1/0.15 tt -40 C | 0.8128 |
| pfet_01v8 1/0.15 tt 27 C | 0.6590 |
| pfet_01v8 1/0.15 tt 125 C | 0.4414 |
| pfet_01v8 1/0.35 ff -40 C | 0.9105 |
| pfet_01v8 1/0.35 ff 27 C | 0.7861 |
| pfet_01v8 1/0.35 ff 125 C | 0.6051 |
| pfet_01v8 1/0.35 ss -40 C | 0.9562 |
| pfet_01v8 1/0.35 ss 27 C | 0.8344 |
| pfet_01v8 1/0.35 ss 125 C | 0.6570 |
| pfet_01v8 1/0.35 tt -40 C | 0.9335 |
| pfet_01v8 1/0.35 tt 27 C | 0.8104 |
| pfet_01v8 1/0.35 tt 125 C | 0.6312 |
| pfet_01v8 1/0.75 ff -40 C | 0.9834 |
| pfet_01v8 1/0.75 ff 27 C | 0.8613 |
| pfet_01v8 1/0.75 ff 125 C | 0.6879 |
| pfet_01v8 1/0.75 ss -40 C | 1.0148 |
| pfet_01v8 1/0.75 ss 27 C | 0.8939 |
| pfet_01v8 1/0.75 ss 125 C | 0.7227 |
| pfet_01v8 1/0.75 tt -40 C | 0.9991 |
| pfet_01v8 1/0.75 tt 27 C | 0.8777 |
| pfet_01v8 1/0.75 tt 125 C | 0.7053 |
| pfet_01v8 2/0.15 ff -40 C | 0.7815 |
| pfet_01v8 2/0.15 ff 27 C | 0.6194 |
| pfet_01v8 2/0.15 ff 125 C | 0.3909 |
| pfet_01v8 2/0.15 ss -40 C | 0.8706 |
| pfet_01v8 2/0.15 ss 27 C | 0.7239 |
| pfet_01v8 2/0.15 ss 125 C | 0.5146 |
| pfet_01v8 2/0.15 tt -40 C | 0.8281 |
| pfet_01v8 2/0.15 tt 27 C | 0.6739 |
| pfet_01v8 2/0.15 tt 125 C | 0.4551 |
| pfet_01v8_hvt 0.64/0.15 ff -40 C | 0.8379 |
| pfet_01v8_hvt 0.64/0.15 ff 27 C | 0.7041 |
| pfet_01v8_hvt 0.64/0.15 ff 125 C | 0.5146 |
| pfet_01v8_hvt 0.64/0.15 ss -40 C | 1.0114 |
| pfet_01v8_hvt 0.64/0.15 ss 27 C | 0.8835 |
| pfet_01v8_hvt 0.64/0.15 ss 125 C | 0.7022 |
| pfet_01v8_hvt 0.64/0.15 tt -40 C | 0.9229 |
| pfet_01v8_hvt 0.64/0.15 tt 27 C | 0.7932 |
| pfet_01v8_hvt 0.64/0.15 tt 125 C | 0.6093 |
| pfet_01v8_hvt 0.94/0.15 ff -40 C | 0.8809 |
| pfet_01v8_hvt 0.94/0.15 ff 27 C | 0.7381 |
| pfet_01v8_hvt 0.94/0.15 ff 125 C | 0.5374 |
| pfet_01v8_hvt 0.94/0.15 ss -40 C | 1.0096 |
| pfet_01v8_hvt 0.94/0.15 ss 27 C | 0.8823 |
| pfet_01v8_hvt 0.94/0.15 ss 125 C | 0.7016 |
| pfet_01v8_hvt 0.94/0.15 tt -40 C | 0.9448 |
| pfet_01v8_hvt 0.94/0.15 tt 27 C | 0.8101 |
| pfet_01v8_hvt 0.94/0.15 tt 125 C | 0.6201 |
| pfet_01v8_hvt 1/0.15 ff -40 C | 0.8836 |
| pfet_01v8_hvt 1/0.15 ff 27 C | 0.7417 |
| pfet_01v8_hvt 1/0.15 ff 125 C | 0.5425 |
| pfet_01v8_hvt 1/0.15 ss -40 C | 1.0114 |
| pfet_01v8_hvt 1/0.15 ss 27 C | 0.8840 |
| pfet_01v8_hvt 1/0.15 ss 125 C | 0.7033 |
| pfet_01v8_hvt 1/0.15 tt -40 C | 0.9484 |
| pfet_01v8_hvt 1/0.15 tt 27 C | 0.8131 |
| pfet_01v8_hvt 1/0.15 tt 125 C | 0.6223 |
| pfet_01v8_hvt 1/0.35 ff -40 C | 0.9970 |
| pfet_01v8_hvt 1/0.35 ff 27 C | 0.8757 |
| pfet_01v8_hvt 1/0.35 ff 125 C | 0.7108 |
| pfet_01v8_hvt 1/0.35 ss -40 C | 1.0825 |
| pfet_01v8_hvt 1/0.35 ss 27 C | 0.9617 |
| pfet_01v8_hvt 1/0.35 ss 125 C | 0.7974 |
| pfet_01v8_hvt 1/0.35 tt -40 C | 1.0398 |
| pfet_01v8_hvt 1/0.35 tt 27 C | 0.9188 |
| pfet_01v8_hvt 1/0.35 tt 125 C | 0.7543 |
| pfet_01v8_hvt 1/0.75 ff -40 C | 1.0558 |
| pfet_01v8_hvt 1/0.75 ff 27 C | 0.9384 |
| pfet_01v8_hvt 1/0.75 ff 125 C | 0.7783 |
| pfet_01v8_hvt 1/0.75 ss -40 C | 1.1168 |
| pfet_01v8_hvt 1/0.75 ss 27 C | 1.0010 |
| pfet_01v8_hvt 1/0.75 ss 125 C | 0.8423 |
| pfet_01v8_hvt 1/0.75 tt -40 C | 1.0863 |
| pfet_01v8_hvt 1/0.75 tt 27 C | 0.9697 |
| pfet_01v8_hvt 1/0.75 tt 125 C | 0.8103 |
| pfet_01v8_hvt 2/0.15 ff -40 C | 0.8977 |
| pfet_01v8_hvt 2/0.15 ff 27 C | 0.7688 |
| pfet_01v8_hvt 2/0.15 ff 125 C | 0.5902 |
| pfet_01v8_hvt 2/0.15 ss -40 C | 1.0081 |
| pfet_01v8_hvt 2/0.15 ss 27 C | 0.8832 |
| pfet_01v8_hvt 2/0.15 ss 125 C | 0.7056 |
| pfet_01v8_hvt 2/0.15 tt -40 C | 0.9508 |
| pfet_01v8_hvt 2/0.15 tt 27 C | 0.8223 |
| pfet_01v8_hvt 2/0.15 tt 125 C | 0.6413 |
| pfet_g5v0d10v5 1/0.5 ff -40 C | 0.9019 |
| pfet_g5v0d10v5 1/0.5 ff 27 C | 0.7851 |
| pfet_g5v0d10v5 1/0.5 ff 125 C | 0.6211 |
| pfet_g5v0d10v5 1/0.5 ss -40 C | 1.0319 |
| pfet_g5v0d10v5 1/0.5 ss 27 C | 0.9171 |
| pfet_g5v0d10v5 1/0.5 ss 125 C | 0.7558 |
| pfet_g5v0d10v5 1/0.5 tt -40 C | 0.9672 |
| pfet_g5v0d10v5 1/0.5 tt 27 C | 0.8510 |
| pfet_g5v0d10v5 1/0.5 tt 125 C | 0.6887 |
| pfet_g5v0d10v5 1/0.7 ff -40 C | 0.9742 |
| pfet_g5v0d10v5 1/0.7 ff 27 C | 0.8576 |
| pfet_g5v0d10v5 1/0.7 ff 125 C | 0.6912 |
| pfet_g5v0d10v5 1/0.7 ss -40 C | 1.0814 |
| pfet_g5v0d10v5 1/0.7 ss 27 C | 0.9668 |
| pfet_g5v0d10v5 1/0.7 ss 125 C | 0.8042 |
| pfet_g5v0d10v5 1/0.7 tt -40 C | 1.0279 |
| pfet_g5v0d10v5 1/0.7 tt 27 C | 0.9123 |
| pfet_g5v0d10v5 1/0.7 tt 125 C | 0.7477 |
| pfet_g5v0d10v5 1/1.5 ff -40 C | 1.0316 |
| pfet_g5v0d10v5 1/1.5 ff 27 C | 0.9206 |
| pfet_g5v0d10v5 1/1.5 ff 125 C | 0.7638 |
| pfet_g5v0d10v5 1/1.5 ss -40 C | 1.1211 |
| pfet_g5v0d10v5 1/1.5 ss 27 C | 1.0129 |
| pfet_g5v0d10v5 1/1.5 ss 125 C | 0.8597 |
| pfet_g5v0d10v5 1/1.5 tt -40 C | 1.0760 |
| pfet_g5v0d10v5 1/1.5 tt 27 C | 0.9667 |
| pfet_g5v0d10v5 1/1.5 tt 125 C | 0.8116 |
| pfet_g5v0d10v5 2/0.5 ff -40 C | 0.9296 |
| pfet_g5v0d10v5 2/0.5 ff 27 C | 0.8124 |
| pfet_g5v0d10v5 2/0.5 ff 125 C | 0.6482 |
| pfet_g5v0d10v5 2/0.5 ss -40 C | 1.0491 |
| pfet_g5v0d10v5 2/0.5 ss 27 C | 0.9345 |
| pfet_g5v0d10v5 2/0.5 ss 125 C | 0.7727 |
| pfet_g5v0d10v5 2/0.5 tt -40 C | 0.9897 |
| pfet_g5v0d10v5 2/0.5 tt 27 C | 0.8733 |
| pfet_g5v0d10v5 2/0.5 tt 125 C | 0.7107 |

374 of 1260 rule checks miss.

Made by `flint-cv run` at commit cc67996.
