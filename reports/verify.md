# Off-grid check of the device tables

Made by `flint-cv verify --workers 6` at commit ebfa60a.

Every row compares table lookups with the device run directly in ngspice at points that no grid holds and that refinement never probed. Voltage: the narrow W of each flavour's pair at tt and 27 C, at one third of every final interval of each axis (all three off the grid at once) with Vgs points within 0.1 V of Vt added. Temperature: the narrow W at one third of every interval of its final table temperatures, on the base AC grid's voltages (points of both final grids). Width: W one third of the way into the pair, at 27 C, on the base AC grid's voltages. Bounds: Id 3% of the larger of |Id| and 1 pA; Cgg, Cgs, Cgd, Cgb and Cdd at 1 MHz 5% or 0.05 fF, whichever is larger. Share is the worst error over its bound; 1 is the bound.

## Refinement

Refinement ran `flint-cv refine` on the narrow W of each pair at tt and 27 C: the centre of every interval of one axis at a time, crossed with the other two axes, up to 3 passes, and the centre in 1/T of every temperature interval on the grid's voltages, up to 2 passes. A voltage centre beyond 0.8 (AC) or 0.267 (DC) of the bound became a grid point, and a temperature centre beyond 0.8 a table temperature. Its record is flintcv/refined.toml, which names the command and commit that wrote it.

| flavour | W/L (um) | grid | points added (Vgs, Vds, Vsb) | axes after | passes | probe points | temperatures added | temperature probes |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.65/0.15 | ac | 0, 0, 0 | 64 x 24 x 7 | 1 | 30104 | none | 4 |
| nfet_01v8 | 0.65/0.15 | dc | 0, 0, 0 | 202 x 82 x 22 | 1 | 1070412 | none | 4 |
| nfet_01v8_lvt | 0.65/0.15 | ac | 0, 0, 0 | 64 x 24 x 7 | 1 | 30104 | none | 4 |
| nfet_01v8_lvt | 0.65/0.15 | dc | 0, 0, 0 | 202 x 82 x 22 | 1 | 1070412 | none | 4 |
| pfet_01v8 | 1/0.15 | ac | 0, 1, 0 | 64 x 25 x 7 | 2 | 31384 | -10.7 C, 6.9 C, 46.7 C, 69.1 C, 94.9 C | 12 |
| pfet_01v8 | 1/0.15 | dc | 0, 0, 0 | 202 x 82 x 22 | 1 | 1070412 | -10.7 C, 6.9 C, 46.7 C, 69.1 C, 94.9 C | 12 |
| pfet_01v8_hvt | 1/0.15 | ac | 0, 1, 3 | 64 x 25 x 10 | 2 | 41368 | -10.7 C, 69.1 C, 94.9 C | 12 |
| pfet_01v8_hvt | 1/0.15 | dc | 0, 0, 0 | 202 x 82 x 22 | 1 | 1070412 | -10.7 C, 69.1 C, 94.9 C | 12 |
| nfet_g5v0d10v5 | 1/0.5 | ac | 0, 1, 19 | 85 x 33 x 28 | 3 | 179657 | -10.7 C, 69.1 C | 12 |
| nfet_g5v0d10v5 | 1/0.5 | dc | 0, 1, 0 | 259 x 113 x 30 | 2 | 2593633 | -10.7 C, 69.1 C | 12 |
| pfet_g5v0d10v5 | 1/0.5 | ac | 0, 1, 20 | 85 x 33 x 29 | 3 | 185267 | -10.7 C, 69.1 C | 12 |
| pfet_g5v0d10v5 | 1/0.5 | dc | 0, 1, 0 | 259 x 113 x 30 | 2 | 2593633 | -10.7 C, 69.1 C | 12 |

## Gate

| flavour | kind | grid | quantity | share | error | looked up | direct | bias | temp (C) | W (um) | outside |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | voltage | ac | cdd | 0.625 | +4.88% | 0.6722 fF | 0.641 fF | vgs 0.9167, vds 0.1333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8 | voltage | ac | cgb | 0.389 | -3.43% | 0.5482 fF | 0.5677 fF | vgs -1.167, vds 1.233, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8 | voltage | ac | cgd | 0.406 | +9.23% | 0.2405 fF | 0.2202 fF | vgs 0.9167, vds 0.1333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8 | voltage | ac | cgg | 0.388 | -2.18% | 0.8691 fF | 0.8885 fF | vgs -1.167, vds 0.003333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8 | voltage | ac | cgs | 0.261 | -2.65% | 0.4796 fF | 0.4926 fF | vgs 0.9167, vds 0.1333, vsb -0.06667 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8 | voltage | dc | id | 0.188 | -0.565% | 3.104e-10 A | 3.121e-10 A | vgs 0.3167, vds 1.983, vsb -0.06667 V | 27 | 0.65 | 0 of 350406 |
| nfet_01v8 | temperature | ac | cdd | 0.094 | -0.536% | 0.8706 fF | 0.8753 fF | vgs 0.6, vds 0, vsb -0.1 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgb | 0.028 | -1.34% | 0.1021 fF | 0.1035 fF | vgs 1.9, vds 0.6, vsb -0.1 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgd | 0.068 | -1.01% | 0.3317 fF | 0.3351 fF | vgs 0.6, vds 0, vsb -0.1 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgg | 0.058 | -0.409% | 0.701 fF | 0.7039 fF | vgs 0.8, vds 0.01, vsb 0.8 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgs | 0.075 | -1.16% | 0.3184 fF | 0.3222 fF | vgs 0.65, vds 0.05, vsb -0.1 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cdd | 0.135 | -0.871% | 0.7676 fF | 0.7743 fF | vgs 0.6, vds 0, vsb 0.4 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgb | 0.030 | +0.932% | 0.16 fF | 0.1585 fF | vgs 0.6, vds 0.025, vsb -0.1 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgd | 0.099 | -1.43% | 0.3386 fF | 0.3435 fF | vgs 0.5, vds 0, vsb -0.1 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgg | 0.073 | -0.522% | 0.6987 fF | 0.7023 fF | vgs 0.75, vds 0.01, vsb 0.8 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | ac | cgs | 0.102 | -1.75% | 0.2854 fF | 0.2905 fF | vgs 0.65, vds 0.05, vsb 0.4 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | dc | id | 0.417 | +1.25% | 3.33e-07 A | 3.289e-07 A | vgs 0.75, vds 0.05, vsb 0 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | temperature | dc | id | 0.331 | -0.994% | 6.641e-07 A | 6.707e-07 A | vgs 0.8, vds 0.05, vsb 0.4 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8 | width | ac | cdd | 0.016 | -0.132% | 0.6034 fF | 0.6042 fF | vgs 0.95, vds 0.05, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8 | width | ac | cgb | 0.022 | +0.951% | 0.1162 fF | 0.1151 fF | vgs 1.7, vds 0.5, vsb 0 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8 | width | ac | cgd | 0.013 | -0.212% | 0.296 fF | 0.2966 fF | vgs 0.95, vds 0.05, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8 | width | ac | cgg | 0.019 | -0.135% | 0.72 fF | 0.721 fF | vgs 0.85, vds 0.025, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8 | width | ac | cgs | 0.020 | +0.168% | 0.5935 fF | 0.5925 fF | vgs 1.5, vds 0.4, vsb -0.1 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8 | width | dc | id | 0.782 | -2.35% | 1.28e-11 A | 1.31e-11 A | vgs 0.55, vds 0.05, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | voltage | ac | cdd | 0.493 | +4.51% | 0.5713 fF | 0.5466 fF | vgs 0.7039, vds 0.1333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8_lvt | voltage | ac | cgb | 0.491 | -5.06% | 0.4612 fF | 0.4858 fF | vgs -1.067, vds 0.003333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8_lvt | voltage | ac | cgd | 0.332 | +8.39% | 0.2144 fF | 0.1978 fF | vgs 0.7039, vds 0.1333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8_lvt | voltage | ac | cgg | 0.491 | -3.15% | 0.7546 fF | 0.7792 fF | vgs -1.867, vds 1.933, vsb 0.9333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8_lvt | voltage | ac | cgs | 0.218 | -2.56% | 0.4133 fF | 0.4242 fF | vgs 0.7167, vds 0.1333, vsb 0.1333 V | 27 | 0.65 | 0 of 9384 |
| nfet_01v8_lvt | voltage | dc | id | 0.052 | -0.155% | 1.088e-08 A | 1.09e-08 A | vgs 0.5542, vds 0.003333, vsb -0.06667 V | 27 | 0.65 | 0 of 350406 |
| nfet_01v8_lvt | temperature | ac | cdd | 0.088 | -0.679% | 0.6456 fF | 0.65 fF | vgs 0.5, vds 0, vsb 0.4 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgb | 0.019 | -0.191% | 0.4892 fF | 0.4901 fF | vgs -0.8, vds 0, vsb -0.1 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgd | 0.070 | -1.13% | 0.3057 fF | 0.3092 fF | vgs 0.5, vds 0, vsb 0.4 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgg | 0.059 | -0.471% | 0.6275 fF | 0.6304 fF | vgs 0.65, vds 0.01, vsb 1.2 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgs | 0.078 | -1.38% | 0.2784 fF | 0.2823 fF | vgs 0.55, vds 0.05, vsb 0.4 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cdd | 0.133 | -0.999% | 0.6571 fF | 0.6638 fF | vgs 0.45, vds 0.01, vsb 0.4 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgb | 0.035 | -0.379% | 0.4589 fF | 0.4606 fF | vgs -1.7, vds 0, vsb 0.8 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgd | 0.102 | -1.66% | 0.3014 fF | 0.3065 fF | vgs 0.35, vds 0.01, vsb -0.1 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgg | 0.078 | -0.61% | 0.6371 fF | 0.641 fF | vgs 0.6, vds 0.025, vsb 1.2 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | ac | cgs | 0.108 | -1.66% | 0.3193 fF | 0.3246 fF | vgs 0.55, vds 0.1, vsb 0.8 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | dc | id | 0.527 | +1.58% | 1.295e-07 A | 1.274e-07 A | vgs 0.7, vds 0.05, vsb 0.8 V | -17.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | temperature | dc | id | 0.442 | -1.33% | 3.691e-07 A | 3.741e-07 A | vgs 0.65, vds 0.05, vsb 0.4 V | 59.6667 | 0.65 | 0 of 10752 |
| nfet_01v8_lvt | width | ac | cdd | 0.009 | -0.0834% | 0.534 fF | 0.5344 fF | vgs 1.95, vds 0.6, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | width | ac | cgb | 0.008 | +0.41% | 0.09578 fF | 0.09538 fF | vgs 1.6, vds 0.6, vsb -0.1 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | width | ac | cgd | 0.005 | +0.152% | 0.1795 fF | 0.1792 fF | vgs 2, vds 0.9, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | width | ac | cgg | 0.005 | +0.0266% | 0.8603 fF | 0.86 fF | vgs 1.9, vds 0.8, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | width | ac | cgs | 0.007 | -0.0654% | 0.5625 fF | 0.5628 fF | vgs 1.6, vds 0.6, vsb -0.1 V | 27 | 0.7 | 0 of 10752 |
| nfet_01v8_lvt | width | dc | id | 0.184 | +0.552% | 6.386e-10 A | 6.351e-10 A | vgs 0.35, vds 2, vsb 2 V | 27 | 0.7 | 0 of 10752 |
| nfet_g5v0d10v5 | voltage | ac | cdd | 0.772 | +4.8% | 0.8427 fF | 0.8041 fF | vgs 0.6333, vds 0.1333, vsb 0.06667 V | 27 | 1 | 0 of 76896 |
| nfet_g5v0d10v5 | voltage | ac | cgb | 0.500 | +3.65% | 0.71 fF | 0.685 fF | vgs -5.433, vds 0.006667, vsb 4.917 V | 27 | 1 | 0 of 76896 |
| nfet_g5v0d10v5 | voltage | ac | cgd | 0.650 | +8.36% | 0.4211 fF | 0.3887 fF | vgs 0.7657, vds 0.1333, vsb 0.6667 V | 27 | 1 | 0 of 76896 |
| nfet_g5v0d10v5 | voltage | ac | cgg | 0.400 | +2% | 1.274 fF | 1.249 fF | vgs -5.433, vds 5.433, vsb 4.917 V | 27 | 1 | 0 of 76896 |
| nfet_g5v0d10v5 | voltage | ac | cgs | 0.470 | -2.93% | 0.7786 fF | 0.8021 fF | vgs 0.8457, vds 0.1333, vsb 1.067 V | 27 | 1 | 0 of 76896 |
| nfet_g5v0d10v5 | voltage | dc | id | 0.044 | +0.132% | 1.495e-07 A | 1.493e-07 A | vgs 0.8083, vds 0.06667, vsb 0.06667 V | 27 | 1 | 0 of 854224 |
| nfet_g5v0d10v5 | temperature | ac | cdd | 0.041 | -0.213% | 0.9599 fF | 0.962 fF | vgs 0.8, vds 0, vsb 1.6 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgb | 0.027 | +0.429% | 0.314 fF | 0.3127 fF | vgs 0.5, vds 0.02, vsb -0.1 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgd | 0.039 | -0.305% | 0.6331 fF | 0.635 fF | vgs 0.8, vds 0, vsb 1.6 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgg | 0.029 | -0.145% | 1.252 fF | 1.254 fF | vgs 1.1, vds 0, vsb 4 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgs | 0.044 | -0.377% | 0.5846 fF | 0.5868 fF | vgs 0.7, vds 0.05, vsb 0.8 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cdd | 0.059 | -0.3% | 0.9891 fF | 0.9921 fF | vgs 0.6, vds 0, vsb 0.8 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgb | 0.051 | -1.42% | 0.1773 fF | 0.1799 fF | vgs 3, vds 1.4, vsb -0.1 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgd | 0.054 | -0.438% | 0.6165 fF | 0.6192 fF | vgs 0.6, vds 0, vsb 0.8 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgg | 0.040 | -0.199% | 1.246 fF | 1.248 fF | vgs 1, vds 0.02, vsb 3.2 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgs | 0.058 | -0.487% | 0.596 fF | 0.5989 fF | vgs 0.9, vds 0.05, vsb 2.4 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cdd | 0.059 | +0.358% | 0.8217 fF | 0.8188 fF | vgs 0.2, vds 0.02, vsb 0 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgb | 0.050 | -1.68% | 0.1479 fF | 0.1504 fF | vgs 4, vds 2, vsb -0.1 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgd | 0.054 | -0.416% | 0.6464 fF | 0.6491 fF | vgs 0.7, vds 0, vsb 1.6 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgg | 0.038 | -0.191% | 1.306 fF | 1.308 fF | vgs 0.9, vds 0.02, vsb 2.4 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgs | 0.056 | -0.408% | 0.6813 fF | 0.6841 fF | vgs 0.8, vds 0.1, vsb 1.6 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cdd | 0.089 | -0.472% | 0.9367 fF | 0.9411 fF | vgs 0.7, vds 0.02, vsb 1.6 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgb | 0.050 | -2.08% | 0.1182 fF | 0.1207 fF | vgs 5, vds 2.6, vsb -0.1 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgd | 0.080 | -0.663% | 0.5968 fF | 0.6008 fF | vgs 0.7, vds 0.02, vsb 1.6 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgg | 0.052 | -0.261% | 1.228 fF | 1.232 fF | vgs 1, vds 0.02, vsb 4 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | ac | cgs | 0.090 | +2.02% | 0.2286 fF | 0.2241 fF | vgs 0.2, vds 0, vsb -0.1 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | dc | id | 0.137 | +0.411% | 1.91e-07 A | 1.903e-07 A | vgs 1.2, vds 0.05, vsb 1.6 V | -30.2333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | dc | id | 0.118 | -0.353% | 5.683e-08 A | 5.703e-08 A | vgs 1, vds 0.02, vsb 0.8 V | 1.86667 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | dc | id | 0.152 | -0.455% | 2.566e-07 A | 2.578e-07 A | vgs 1, vds 0.05, vsb 0.8 V | 41.0333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | temperature | dc | id | 0.194 | -0.581% | 4.694e-07 A | 4.722e-07 A | vgs 1.1, vds 0.1, vsb 1.6 V | 87.7333 | 1 | 0 of 24480 |
| nfet_g5v0d10v5 | width | ac | cdd | 0.002 | -0.00821% | 0.939 fF | 0.9391 fF | vgs 1.3, vds 0.05, vsb 5.5 V | 27 | 1.09 | 0 of 24480 |
| nfet_g5v0d10v5 | width | ac | cgb | 0.028 | +1.03% | 0.1399 fF | 0.1385 fF | vgs 5, vds 2.6, vsb 0 V | 27 | 1.09 | 0 of 24480 |
| nfet_g5v0d10v5 | width | ac | cgd | 0.002 | -0.0119% | 0.6608 fF | 0.6609 fF | vgs 1.3, vds 0.05, vsb 5.5 V | 27 | 1.09 | 0 of 24480 |
| nfet_g5v0d10v5 | width | ac | cgg | 0.002 | -0.00802% | 1.382 fF | 1.383 fF | vgs 1.2, vds 0.02, vsb 5.5 V | 27 | 1.09 | 0 of 24480 |
| nfet_g5v0d10v5 | width | ac | cgs | 0.025 | -0.125% | 1.118 fF | 1.12 fF | vgs 5, vds 2.6, vsb 0 V | 27 | 1.09 | 0 of 24480 |
| nfet_g5v0d10v5 | width | dc | id | 0.448 | +1.34% | 1.028e-12 A | 1.015e-12 A | vgs -0.1, vds 5.5, vsb 0 V | 27 | 1.09 | 0 of 24480 |
| pfet_01v8 | voltage | ac | cdd | 0.817 | +5.45% | 0.7905 fF | 0.7496 fF | vsg 0.569, vsd 0.06667, vbs 0.1333 V | 27 | 1 | 0 of 9792 |
| pfet_01v8 | voltage | ac | cgb | 0.315 | +1.67% | 0.958 fF | 0.9423 fF | vsg -1.667, vsd 1.933, vbs 0.1333 V | 27 | 1 | 0 of 9792 |
| pfet_01v8 | voltage | ac | cgd | 0.510 | +18.4% | 0.1642 fF | 0.1387 fF | vsg 0.569, vsd 0.06667, vbs 0.1333 V | 27 | 1 | 0 of 9792 |
| pfet_01v8 | voltage | ac | cgg | 0.296 | +1.48% | 1.093 fF | 1.077 fF | vsg -1.667, vsd 1.933, vbs 0.1333 V | 27 | 1 | 0 of 9792 |
| pfet_01v8 | voltage | ac | cgs | 0.279 | -2.97% | 0.4545 fF | 0.4684 fF | vsg 0.569, vsd 0.06667, vbs -0.06667 V | 27 | 1 | 0 of 9792 |
| pfet_01v8 | voltage | dc | id | 0.072 | -0.215% | 2.207e-12 A | 2.211e-12 A | vsg 0.2417, vsd 0.003333, vbs 1.933 V | 27 | 1 | 0 of 350406 |
| pfet_01v8 | temperature | ac | cdd | 0.115 | +0.767% | 0.7566 fF | 0.7509 fF | vsg 0.5, vsd 0.025, vbs 0 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.060 | -1.06% | 0.28 fF | 0.283 fF | vsg 1.95, vsd 0.7, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.085 | +3.76% | 0.117 fF | 0.1128 fF | vsg 0.6, vsd 0.05, vbs 0 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.072 | -0.362% | 1.041 fF | 1.045 fF | vsg 0.8, vsd 0.025, vbs 0.4 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.101 | -0.909% | 0.5487 fF | 0.5538 fF | vsg 0.7, vsd 0.1, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.039 | +0.251% | 0.7823 fF | 0.7803 fF | vsg 0.5, vsd 0.05, vbs -0.1 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.063 | -1.15% | 0.2736 fF | 0.2768 fF | vsg 1.9, vsd 0.7, vbs -0.1 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.028 | +1.08% | 0.1327 fF | 0.1312 fF | vsg 0.55, vsd 0.05, vbs 0 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.022 | -0.11% | 1.041 fF | 1.042 fF | vsg 0.8, vsd 0.025, vbs 0.8 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.059 | +5.34% | 0.05795 fF | 0.05501 fF | vsg 0.45, vsd 0, vbs -0.1 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.047 | +0.298% | 0.7982 fF | 0.7958 fF | vsg 0.45, vsd 0.05, vbs -0.1 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.060 | -1.1% | 0.2698 fF | 0.2728 fF | vsg 1.85, vsd 0.7, vbs -0.1 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.034 | +1.35% | 0.1291 fF | 0.1274 fF | vsg 0.45, vsd 0.05, vbs -0.1 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.026 | -0.128% | 1.015 fF | 1.016 fF | vsg 0.75, vsd 0.025, vbs 0.8 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.055 | +0.348% | 0.7901 fF | 0.7874 fF | vsg 1.85, vsd 0.7, vbs -0.1 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.042 | +0.256% | 0.8186 fF | 0.8165 fF | vsg 0.4, vsd 0.05, vbs -0.1 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.051 | -0.897% | 0.2809 fF | 0.2834 fF | vsg 1.65, vsd 0.6, vbs 0 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.030 | +1.11% | 0.1382 fF | 0.1367 fF | vsg 0.4, vsd 0.05, vbs -0.1 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.021 | -0.108% | 0.9956 fF | 0.9967 fF | vsg 0.7, vsd 0.025, vbs 0.8 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.057 | +13.5% | 0.02405 fF | 0.02119 fF | vsg 0.35, vsd 0, vbs 0 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.051 | +0.317% | 0.8016 fF | 0.7991 fF | vsg 0.3, vsd 0.05, vbs -0.1 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.062 | -1.18% | 0.2612 fF | 0.2643 fF | vsg 1.6, vsd 0.6, vbs -0.1 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.037 | +1.43% | 0.1305 fF | 0.1287 fF | vsg 0.35, vsd 0.05, vbs 0 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.024 | -0.122% | 0.9943 fF | 0.9955 fF | vsg 0.7, vsd 0.025, vbs 1.2 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.070 | +25% | 0.01744 fF | 0.01395 fF | vsg 0.25, vsd 0, vbs -0.1 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.062 | +0.376% | 0.8324 fF | 0.8292 fF | vsg 0.25, vsd 0.05, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.063 | -1.24% | 0.2525 fF | 0.2556 fF | vsg 1.9, vsd 0.8, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.045 | +1.64% | 0.1385 fF | 0.1362 fF | vsg 0.25, vsd 0.05, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.028 | -0.142% | 1.037 fF | 1.038 fF | vsg 0.6, vsd 0.05, vbs 0.4 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.076 | -79.2% | -0.001001 fF | -0.004811 fF | vsg 0.15, vsd 0, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cdd | 0.078 | +0.47% | 0.837 fF | 0.8331 fF | vsg 0.15, vsd 0.05, vbs -0.1 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgb | 0.064 | -1.26% | 0.2488 fF | 0.252 fF | vsg 1.5, vsd 0.6, vbs -0.1 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgd | 0.056 | +2% | 0.1415 fF | 0.1388 fF | vsg 0.2, vsd 0.05, vbs 0 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgg | 0.034 | -0.172% | 1.041 fF | 1.043 fF | vsg 0.55, vsd 0.05, vbs 0.4 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | ac | cgs | 0.083 | -21.6% | -0.01508 fF | -0.01924 fF | vsg 0.1, vsd 0, vbs 0 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.478 | +1.43% | 1.11e-07 A | 1.094e-07 A | vsg 0.65, vsd 0.05, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.113 | +0.338% | 2.861e-07 A | 2.851e-07 A | vsg 0.65, vsd 0.1, vbs 0 V | -4.83333 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.097 | -0.292% | 4.305e-07 A | 4.317e-07 A | vsg 0.6, vsd 0.1, vbs -0.1 V | 13.6 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.089 | -0.267% | 4.402e-07 A | 4.414e-07 A | vsg 0.55, vsd 0.1, vbs -0.1 V | 33.5667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.102 | -0.306% | 4.573e-07 A | 4.587e-07 A | vsg 0.5, vsd 0.1, vbs -0.1 V | 54.1667 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.129 | -0.387% | 5.149e-07 A | 5.169e-07 A | vsg 0.45, vsd 0.1, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8 | temperature | dc | id | 0.166 | -0.499% | 4.456e-07 A | 4.478e-07 A | vsg 0.4, vsd 0.1, vbs 0 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8 | width | ac | cdd | 0.020 | -0.134% | 0.7387 fF | 0.7397 fF | vsg 0.8, vsd 0.05, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8 | width | ac | cgb | 0.059 | +1.02% | 0.2925 fF | 0.2895 fF | vsg 1.65, vsd 0.6, vbs -0.1 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8 | width | ac | cgd | 0.015 | -0.272% | 0.2739 fF | 0.2747 fF | vsg 0.8, vsd 0.05, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8 | width | ac | cgg | 0.033 | +0.163% | 1.17 fF | 1.168 fF | vsg -1.9, vsd 1.9, vbs 0.4 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8 | width | ac | cgs | 0.056 | -0.324% | 0.8536 fF | 0.8564 fF | vsg 1.3, vsd 0.4, vbs -0.1 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8 | width | dc | id | 0.560 | -1.69% | 9.788e-13 A | 9.956e-13 A | vsg 0.1, vsd 0.2, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | voltage | ac | cdd | 0.611 | +3.69% | 0.8574 fF | 0.8268 fF | vsg 0.7167, vsd 0.06667, vbs 0.06667 V | 27 | 1 | 0 of 14688 |
| pfet_01v8_hvt | voltage | ac | cgb | 0.532 | +3.71% | 0.7428 fF | 0.7163 fF | vsg -1.967, vsd 0.003333, vbs 1.333 V | 27 | 1 | 0 of 14688 |
| pfet_01v8_hvt | voltage | ac | cgd | 0.439 | +12.4% | 0.199 fF | 0.177 fF | vsg 0.8831, vsd 0.06667, vbs 1.333 V | 27 | 1 | 0 of 14688 |
| pfet_01v8_hvt | voltage | ac | cgg | 0.532 | +3.08% | 0.8896 fF | 0.863 fF | vsg -1.967, vsd 0.2333, vbs 1.333 V | 27 | 1 | 0 of 14688 |
| pfet_01v8_hvt | voltage | ac | cgs | 0.322 | -3.17% | 0.4922 fF | 0.5083 fF | vsg 0.9167, vsd 0.06667, vbs 1.333 V | 27 | 1 | 0 of 14688 |
| pfet_01v8_hvt | voltage | dc | id | 0.066 | -0.197% | 8.065e-09 A | 8.081e-09 A | vsg 0.6417, vsd 0.003333, vbs -0.06667 V | 27 | 1 | 0 of 350406 |
| pfet_01v8_hvt | temperature | ac | cdd | 0.102 | +0.648% | 0.7948 fF | 0.7897 fF | vsg 0.6, vsd 0.025, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgb | 0.055 | -1.67% | 0.1629 fF | 0.1657 fF | vsg 2, vsd 0.6, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgd | 0.071 | +2.49% | 0.1467 fF | 0.1431 fF | vsg 0.7, vsd 0.025, vbs 0.4 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgg | 0.076 | -0.391% | 0.9659 fF | 0.9697 fF | vsg 0.95, vsd 0.025, vbs 0.8 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgs | 0.095 | -1.08% | 0.433 fF | 0.4377 fF | vsg 0.85, vsd 0.05, vbs 0.4 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cdd | 0.144 | +0.9% | 0.8081 fF | 0.8009 fF | vsg 0.5, vsd 0.025, vbs -0.1 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgb | 0.056 | -1.75% | 0.158 fF | 0.1609 fF | vsg 1.95, vsd 0.6, vbs -0.1 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgd | 0.101 | +3.18% | 0.1632 fF | 0.1581 fF | vsg 0.55, vsd 0.025, vbs 0 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgg | 0.100 | -0.511% | 0.9697 fF | 0.9747 fF | vsg 0.9, vsd 0.025, vbs 0.8 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgs | 0.127 | -1.12% | 0.5614 fF | 0.5677 fF | vsg 0.85, vsd 0.1, vbs 0.4 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cdd | 0.153 | +0.916% | 0.8409 fF | 0.8333 fF | vsg 0.4, vsd 0.025, vbs -0.1 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgb | 0.059 | -1.84% | 0.1561 fF | 0.159 fF | vsg 1.7, vsd 0.5, vbs -0.1 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgd | 0.106 | +3.5% | 0.1573 fF | 0.1519 fF | vsg 0.55, vsd 0.05, vbs 0 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgg | 0.095 | -0.478% | 0.9915 fF | 0.9962 fF | vsg 0.85, vsd 0.025, vbs 0.8 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgs | 0.132 | -1.21% | 0.5392 fF | 0.5458 fF | vsg 0.7, vsd 0.1, vbs 0 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cdd | 0.052 | +0.319% | 0.8197 fF | 0.8171 fF | vsg 0.4, vsd 0.05, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgb | 0.058 | -2% | 0.1428 fF | 0.1458 fF | vsg 2, vsd 0.7, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgd | 0.037 | +1.19% | 0.1563 fF | 0.1545 fF | vsg 0.45, vsd 0.05, vbs 0 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgg | 0.030 | -0.153% | 0.9646 fF | 0.9661 fF | vsg 0.7, vsd 0.025, vbs 0.4 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgs | 0.065 | +16.2% | 0.0234 fF | 0.02014 fF | vsg 0.35, vsd 0, vbs -0.1 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cdd | 0.066 | +0.391% | 0.852 fF | 0.8487 fF | vsg 0.35, vsd 0.05, vbs -0.1 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgb | 0.058 | -2.03% | 0.1388 fF | 0.1417 fF | vsg 1.95, vsd 0.7, vbs -0.1 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgd | 0.046 | +1.52% | 0.1528 fF | 0.1506 fF | vsg 0.45, vsd 0.05, vbs 0.4 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgg | 0.035 | -0.179% | 0.974 fF | 0.9757 fF | vsg 0.75, vsd 0.05, vbs 0.8 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | ac | cgs | 0.070 | +49.4% | 0.01065 fF | 0.007129 fF | vsg 0.3, vsd 0, vbs 0 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | dc | id | 0.571 | +1.71% | 1.038e-07 A | 1.02e-07 A | vsg 0.8, vsd 0.05, vbs -0.1 V | -30.2333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | dc | id | 0.522 | -1.57% | 2.662e-07 A | 2.705e-07 A | vsg 0.8, vsd 0.05, vbs 0 V | 1.86667 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | dc | id | 0.525 | -1.57% | 6.041e-07 A | 6.138e-07 A | vsg 0.75, vsd 0.1, vbs 0 V | 41.0333 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | dc | id | 0.147 | +0.44% | 2.347e-07 A | 2.337e-07 A | vsg 0.6, vsd 0.1, vbs 0 V | 77.7 | 1 | 0 of 10752 |
| pfet_01v8_hvt | temperature | dc | id | 0.131 | -0.392% | 5.173e-07 A | 5.193e-07 A | vsg 0.6, vsd 0.1, vbs 0 V | 104.933 | 1 | 0 of 10752 |
| pfet_01v8_hvt | width | ac | cdd | 0.018 | -0.116% | 0.7955 fF | 0.7965 fF | vsg 1, vsd 0.05, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | width | ac | cgb | 0.050 | +1.31% | 0.1943 fF | 0.1917 fF | vsg 1.1, vsd 0.2, vbs -0.1 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | width | ac | cgd | 0.015 | -0.238% | 0.3228 fF | 0.3236 fF | vsg 1, vsd 0.05, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | width | ac | cgg | 0.023 | -0.119% | 0.9502 fF | 0.9513 fF | vsg 0.95, vsd 0.025, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | width | ac | cgs | 0.048 | -0.289% | 0.8363 fF | 0.8387 fF | vsg 1.1, vsd 0.2, vbs -0.1 V | 27 | 1.09 | 0 of 10752 |
| pfet_01v8_hvt | width | dc | id | 0.353 | -1.06% | 2.843e-10 A | 2.873e-10 A | vsg 0.55, vsd 2, vbs 2 V | 27 | 1.09 | 0 of 10752 |
| pfet_g5v0d10v5 | voltage | ac | cdd | 0.773 | +4.65% | 0.8705 fF | 0.8318 fF | vsg 0.9333, vsd 0.1333, vbs -0.06667 V | 27 | 1 | 0 of 79744 |
| pfet_g5v0d10v5 | voltage | ac | cgb | 0.773 | -3.97% | 0.935 fF | 0.9737 fF | vsg -5.233, vsd 5.067, vbs 4.667 V | 27 | 1 | 0 of 79744 |
| pfet_g5v0d10v5 | voltage | ac | cgd | 0.686 | +11.4% | 0.3364 fF | 0.3021 fF | vsg 1.033, vsd 0.1333, vbs 0.2667 V | 27 | 1 | 0 of 79744 |
| pfet_g5v0d10v5 | voltage | ac | cgg | 0.708 | +3.89% | 0.9451 fF | 0.9097 fF | vsg -5.433, vsd 1.467, vbs 5.267 V | 27 | 1 | 0 of 79744 |
| pfet_g5v0d10v5 | voltage | ac | cgs | 0.471 | -2.93% | 0.7801 fF | 0.8036 fF | vsg 1.733, vsd 0.1333, vbs 4.667 V | 27 | 1 | 0 of 79744 |
| pfet_g5v0d10v5 | voltage | dc | id | 0.132 | +0.395% | 2.492e-08 A | 2.482e-08 A | vsg 0.7333, vsd 0.06667, vbs 0.06667 V | 27 | 1 | 0 of 854224 |
| pfet_g5v0d10v5 | temperature | ac | cdd | 0.074 | -0.401% | 0.9227 fF | 0.9264 fF | vsg 1.3, vsd 0.02, vbs 1.6 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgb | 0.069 | -0.346% | 1.036 fF | 1.04 fF | vsg -0.5, vsd 0, vbs 0 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgd | 0.070 | +1.24% | 0.2867 fF | 0.2832 fF | vsg 1.2, vsd 0.05, vbs 1.6 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgg | 0.063 | -0.317% | 1.086 fF | 1.089 fF | vsg 1.8, vsd 0.02, vbs 5.5 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgs | 0.082 | -0.618% | 0.6568 fF | 0.6609 fF | vsg 1.3, vsd 0.1, vbs 1.6 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cdd | 0.104 | -0.575% | 0.9013 fF | 0.9065 fF | vsg 1.2, vsd 0.02, vbs 1.6 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgb | 0.091 | -0.457% | 1.052 fF | 1.057 fF | vsg -0.5, vsd 0, vbs -0.1 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgd | 0.100 | +1.81% | 0.2815 fF | 0.2765 fF | vsg 1.1, vsd 0.05, vbs 1.6 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgg | 0.082 | -0.412% | 1.112 fF | 1.117 fF | vsg 1.6, vsd 0.02, vbs 4 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgs | 0.115 | -0.843% | 0.6759 fF | 0.6816 fF | vsg 1.5, vsd 0.1, vbs 3.2 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cdd | 0.112 | +0.841% | 0.6684 fF | 0.6628 fF | vsg 1, vsd 0.05, vbs 1.6 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgb | 0.093 | -0.467% | 1.056 fF | 1.061 fF | vsg -0.7, vsd 0, vbs 0 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgd | 0.108 | +1.9% | 0.2885 fF | 0.2831 fF | vsg 1, vsd 0.05, vbs 1.6 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgg | 0.079 | -0.397% | 1.051 fF | 1.055 fF | vsg 1.6, vsd 0.02, vbs 4.8 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgs | 0.118 | -0.925% | 0.632 fF | 0.6379 fF | vsg 1.3, vsd 0.1, vbs 2.4 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cdd | 0.163 | +1.13% | 0.7318 fF | 0.7236 fF | vsg 0.7, vsd 0.05, vbs 0.8 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgb | 0.146 | -0.728% | 1.047 fF | 1.054 fF | vsg -0.7, vsd 0, vbs -0.1 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgd | 0.157 | +2.82% | 0.287 fF | 0.2792 fF | vsg 1, vsd 0.05, vbs 2.4 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgg | 0.115 | +0.576% | 1.12 fF | 1.113 fF | vsg -0.5, vsd 5.5, vbs 0 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | ac | cgs | 0.165 | +7.22% | 0.1225 fF | 0.1142 fF | vsg 0.8, vsd 0, vbs 1.6 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | dc | id | 0.381 | +1.14% | 1.877e-08 A | 1.856e-08 A | vsg 1.3, vsd 0.05, vbs 2.4 V | -30.2333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | dc | id | 0.360 | -1.08% | 6.907e-08 A | 6.982e-08 A | vsg 1.3, vsd 0.05, vbs 2.4 V | 1.86667 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | dc | id | 0.380 | -1.14% | 2.204e-07 A | 2.229e-07 A | vsg 1, vsd 0.1, vbs 0.8 V | 41.0333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | temperature | dc | id | 0.602 | -1.81% | 1.728e-07 A | 1.76e-07 A | vsg 0.9, vsd 0.1, vbs 0.8 V | 87.7333 | 1 | 0 of 24480 |
| pfet_g5v0d10v5 | width | ac | cdd | 0.009 | -0.0872% | 0.5042 fF | 0.5046 fF | vsg 3.2, vsd 5.5, vbs -0.1 V | 27 | 1.09 | 0 of 24480 |
| pfet_g5v0d10v5 | width | ac | cgb | 0.039 | +23.4% | 0.0102 fF | 0.008269 fF | vsg 3.5, vsd 1.6, vbs -0.1 V | 27 | 1.09 | 0 of 24480 |
| pfet_g5v0d10v5 | width | ac | cgd | 0.005 | +0.0764% | 0.3521 fF | 0.3518 fF | vsg 0.9, vsd 0.1, vbs 0 V | 27 | 1.09 | 0 of 24480 |
| pfet_g5v0d10v5 | width | ac | cgg | 0.005 | -0.0263% | 1.148 fF | 1.149 fF | vsg 1.7, vsd 0.02, vbs 5.5 V | 27 | 1.09 | 0 of 24480 |
| pfet_g5v0d10v5 | width | ac | cgs | 0.033 | -0.164% | 1.161 fF | 1.163 fF | vsg 2.2, vsd 0.8, vbs -0.1 V | 27 | 1.09 | 0 of 24480 |
| pfet_g5v0d10v5 | width | dc | id | 0.615 | +1.84% | 6.273e-12 A | 6.159e-12 A | vsg 0.4, vsd 5.5, vbs 0.8 V | 27 | 1.09 | 0 of 24480 |

## Problems

none
