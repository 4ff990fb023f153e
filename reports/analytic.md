# Device tables against the analytic calculator

Made by `flint-cv analytic --check --devices nfet_01v8:0.65:0.15 nfet_01v8_lvt:0.65:0.15 pfet_01v8:1.0:0.15 pfet_01v8_hvt:1.0:0.15 nfet_g5v0d10v5:1.0:0.5 pfet_g5v0d10v5:1.0:0.5 --reports reports` at commit 735b40f. Cgg is C[g,g] of the AC table at 1 MHz and the calculator's Cox Weff Leff split by the Meyer partition plus the overlap terms. The junction is -C[d,b] of the junction table at zero reverse bias, against the BSIM4 form. Cgg in the linear region is gated at 15% and the junction at 3%; cutoff and saturation are printed and not gated, because the Meyer partition leaves out the depletion charge there.

| device | bin | quantity | bias (V) | region | calculator (fF) | table (fF) | table / calculator |
|---|---|---|---|---|---|---|---|
| nfet_01v8 0.65/0.15 tt -40 C | nshort_model.40 | Cgg | 0, 0, 0 | cutoff | 1.023 | 0.5781 | 0.565 |
| nfet_01v8 0.65/0.15 tt -40 C | nshort_model.40 | Cgg | 1.8, 0, 0 | linear | 1.023 | 0.9878 | 0.965 |
| nfet_01v8 0.65/0.15 tt -40 C | nshort_model.40 | Cgg | 1.8, 1.8, 0 | saturation | 0.7882 | 0.8595 | 1.090 |
| nfet_01v8 0.65/0.15 tt -40 C | nshort_model.40 | junction | 0, 0, 0 | reverse 0 V | 0.4404 | 0.4405 | 1.000 |
| nfet_01v8 0.65/0.15 tt 27 C | nshort_model.40 | Cgg | 0, 0, 0 | cutoff | 1.023 | 0.5735 | 0.561 |
| nfet_01v8 0.65/0.15 tt 27 C | nshort_model.40 | Cgg | 1.8, 0, 0 | linear | 1.023 | 0.9842 | 0.962 |
| nfet_01v8 0.65/0.15 tt 27 C | nshort_model.40 | Cgg | 1.8, 1.8, 0 | saturation | 0.7882 | 0.8587 | 1.089 |
| nfet_01v8 0.65/0.15 tt 27 C | nshort_model.40 | junction | 0, 0, 0 | reverse 0 V | 0.4539 | 0.4546 | 1.001 |
| nfet_01v8_lvt 0.65/0.15 tt -40 C | nlowvt_model.40 | Cgg | 0, 0, 0 | cutoff | 0.9124 | 0.5039 | 0.552 |
| nfet_01v8_lvt 0.65/0.15 tt -40 C | nlowvt_model.40 | Cgg | 1.8, 0, 0 | linear | 0.9124 | 0.9029 | 0.990 |
| nfet_01v8_lvt 0.65/0.15 tt -40 C | nlowvt_model.40 | Cgg | 1.8, 1.8, 0 | saturation | 0.7037 | 0.7785 | 1.106 |
| nfet_01v8_lvt 0.65/0.15 tt -40 C | nlowvt_model.40 | junction | 0, 0, 0 | reverse 0 V | 0.3642 | 0.3649 | 1.002 |
| nfet_01v8_lvt 0.65/0.15 tt 27 C | nlowvt_model.40 | Cgg | 0, 0, 0 | cutoff | 0.9124 | 0.5072 | 0.556 |
| nfet_01v8_lvt 0.65/0.15 tt 27 C | nlowvt_model.40 | Cgg | 1.8, 0, 0 | linear | 0.9124 | 0.9005 | 0.987 |
| nfet_01v8_lvt 0.65/0.15 tt 27 C | nlowvt_model.40 | Cgg | 1.8, 1.8, 0 | saturation | 0.7037 | 0.7787 | 1.107 |
| nfet_01v8_lvt 0.65/0.15 tt 27 C | nlowvt_model.40 | junction | 0, 0, 0 | reverse 0 V | 0.3763 | 0.3791 | 1.008 |
| pfet_01v8 1/0.15 tt -40 C | pshort_model.32 | Cgg | 0, 0, 0 | cutoff | 1.378 | 0.6917 | 0.502 |
| pfet_01v8 1/0.15 tt -40 C | pshort_model.32 | Cgg | 1.8, 0, 0 | linear | 1.378 | 1.365 | 0.990 |
| pfet_01v8 1/0.15 tt -40 C | pshort_model.32 | Cgg | 1.8, 1.8, 0 | saturation | 0.954 | 1.111 | 1.165 |
| pfet_01v8 1/0.15 tt -40 C | pshort_model.32 | junction | 0, 0, 0 | reverse 0 V | 0.589 | 0.5896 | 1.001 |
| pfet_01v8 1/0.15 tt 27 C | pshort_model.32 | Cgg | 0, 0, 0 | cutoff | 1.378 | 0.6877 | 0.499 |
| pfet_01v8 1/0.15 tt 27 C | pshort_model.32 | Cgg | 1.8, 0, 0 | linear | 1.378 | 1.363 | 0.989 |
| pfet_01v8 1/0.15 tt 27 C | pshort_model.32 | Cgg | 1.8, 1.8, 0 | saturation | 0.954 | 1.11 | 1.164 |
| pfet_01v8 1/0.15 tt 27 C | pshort_model.32 | junction | 0, 0, 0 | reverse 0 V | 0.6107 | 0.6177 | 1.011 |
| pfet_01v8_hvt 1/0.15 tt -40 C | phighvt_model.32 | Cgg | 0, 0, 0 | cutoff | 1.385 | 0.625 | 0.451 |
| pfet_01v8_hvt 1/0.15 tt -40 C | phighvt_model.32 | Cgg | 1.8, 0, 0 | linear | 1.385 | 1.353 | 0.977 |
| pfet_01v8_hvt 1/0.15 tt -40 C | phighvt_model.32 | Cgg | 1.8, 1.8, 0 | saturation | 0.9628 | 1.117 | 1.160 |
| pfet_01v8_hvt 1/0.15 tt -40 C | phighvt_model.32 | junction | 0, 0, 0 | reverse 0 V | 0.5921 | 0.5922 | 1.000 |
| pfet_01v8_hvt 1/0.15 tt 27 C | phighvt_model.32 | Cgg | 0, 0, 0 | cutoff | 1.385 | 0.5973 | 0.431 |
| pfet_01v8_hvt 1/0.15 tt 27 C | phighvt_model.32 | Cgg | 1.8, 0, 0 | linear | 1.385 | 1.35 | 0.975 |
| pfet_01v8_hvt 1/0.15 tt 27 C | phighvt_model.32 | Cgg | 1.8, 1.8, 0 | saturation | 0.9628 | 1.115 | 1.158 |
| pfet_01v8_hvt 1/0.15 tt 27 C | phighvt_model.32 | junction | 0, 0, 0 | reverse 0 V | 0.6101 | 0.6118 | 1.003 |
| nfet_g5v0d10v5 1/0.5 tt -40 C | nhv_model.42 | Cgg | 0, 0, 0 | cutoff | 1.646 | 1.112 | 0.675 |
| nfet_g5v0d10v5 1/0.5 tt -40 C | nhv_model.42 | Cgg | 5, 0, 0 | linear | 1.646 | 1.715 | 1.042 |
| nfet_g5v0d10v5 1/0.5 tt -40 C | nhv_model.42 | Cgg | 5, 5, 0 | saturation | 1.281 | 1.494 | 1.166 |
| nfet_g5v0d10v5 1/0.5 tt -40 C | nhv_model.42 | junction | 0, 0, 0 | reverse 0 V | 0.4186 | 0.4194 | 1.002 |
| nfet_g5v0d10v5 1/0.5 tt 27 C | nhv_model.42 | Cgg | 0, 0, 0 | cutoff | 1.646 | 1.103 | 0.670 |
| nfet_g5v0d10v5 1/0.5 tt 27 C | nhv_model.42 | Cgg | 5, 0, 0 | linear | 1.646 | 1.713 | 1.041 |
| nfet_g5v0d10v5 1/0.5 tt 27 C | nhv_model.42 | Cgg | 5, 5, 0 | saturation | 1.281 | 1.493 | 1.165 |
| nfet_g5v0d10v5 1/0.5 tt 27 C | nhv_model.42 | junction | 0, 0, 0 | reverse 0 V | 0.4317 | 0.4367 | 1.011 |
| pfet_g5v0d10v5 1/0.5 tt -40 C | phv_model.35 | Cgg | 0, 0, 0 | cutoff | 1.593 | 0.8995 | 0.565 |
| pfet_g5v0d10v5 1/0.5 tt -40 C | phv_model.35 | Cgg | 5, 0, 0 | linear | 1.593 | 1.611 | 1.011 |
| pfet_g5v0d10v5 1/0.5 tt -40 C | phv_model.35 | Cgg | 5, 5, 0 | saturation | 1.192 | 1.344 | 1.128 |
| pfet_g5v0d10v5 1/0.5 tt -40 C | phv_model.35 | junction | 0, 0, 0 | reverse 0 V | 0.5059 | 0.5063 | 1.001 |
| pfet_g5v0d10v5 1/0.5 tt 27 C | phv_model.35 | Cgg | 0, 0, 0 | cutoff | 1.593 | 0.8505 | 0.534 |
| pfet_g5v0d10v5 1/0.5 tt 27 C | phv_model.35 | Cgg | 5, 0, 0 | linear | 1.593 | 1.609 | 1.010 |
| pfet_g5v0d10v5 1/0.5 tt 27 C | phv_model.35 | Cgg | 5, 5, 0 | saturation | 1.192 | 1.345 | 1.129 |
| pfet_g5v0d10v5 1/0.5 tt 27 C | phv_model.35 | junction | 0, 0, 0 | reverse 0 V | 0.52 | 0.523 | 1.006 |
