# Timed paths at ff_n40C_1v95

Each design is mapped, placed and routed globally, and OpenSTA lists its ten worst paths to a rising and to a falling output. Each path gets a static vector on the other inputs, and OpenSTA times it again with that vector as case analysis. The same path then runs in ngspice on the whole design with the SPEF's RC networks, the launching input ramped at the SDC transition, the other inputs at the vector's levels, every output at its SDC load and a three-state endpoint pulled as in the NLDM bench. Both delays run from the input's 50% crossing (OpenSTA's arrival less the SDC input delay), and the error is OpenSTA / ngspice - 1.

Written by `flint-cv --build /var/tmp/run9 --workers 5 paths` at commit 97d0c4d.

## Gate

The worst |error| is 8.12% on b[1] fall to cout fall through _056_/B1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _082_/B rise, _083_/A fall, _084_/B rise (within the bound of 10%).

| design | library | paths run | problems | worst error |
|---|---|---|---|---|
| alu4 | flint_cv__ff_n40C_1v95 | 20 | 0 | +8.12% |
| chain | flint_cv__ff_n40C_1v95 | 20 | 0 | -4.38% |

## Second simulation

OpenSTA's own deck of one path (`write_path_spice`, with the SDC's load added on each output port it holds) run in ngspice with our cell netlists gives 640.10 ps against 637.66 ps from the whole-design run, +0.38% (bound 3%), on b[0] fall to y[3] rise through _056_/A2 fall, _058_/B rise, _060_/C fall, _080_/B rise, _086_/B fall, _089_/B rise, _090_/B fall.

## alu4

The deck's capacitance on each of its 63 nets agrees with OpenSTA's report_net of the same SPEF within 0.00061% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| b[0] rise to y[3] rise through _055_/B rise, _057_/B fall, _059_/A rise, _061_/B fall, _081_/A rise, _087_/B1 fall, _089_/C rise, _090_/B fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0 | 639.63 | 605.04 | +5.72% |
| a[0] rise to y[3] rise through _055_/A rise, _057_/B fall, _059_/A rise, _061_/B fall, _081_/A rise, _087_/B1 fall, _089_/C rise, _090_/B fall | plain | a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0 | 636.34 | 602.21 | +5.67% |
| b[1] rise to y[3] rise through _049_/A rise, _057_/A fall, _059_/A rise, _061_/B fall, _081_/A rise, _087_/B1 fall, _089_/C rise, _090_/B fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[2]=1 b[3]=0 sel=0 | 632.37 | 601.17 | +5.19% |
| b[0] rise to y[2] rise through _055_/B rise, _057_/B fall, _059_/A rise, _061_/B fall, _062_/C rise, _064_/B fall, _065_/A rise, _066_/B fall | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0 | 643.96 | 612.75 | +5.09% |
| b[0] fall to y[3] rise through _056_/A2 fall, _058_/B rise, _060_/C fall, _080_/B rise, _086_/B fall, _089_/B rise, _090_/B fall | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=1 sel=0 | 643.33 | 637.66 | +0.89% |
| a[0] rise to y[2] rise through _055_/A rise, _057_/B fall, _059_/A rise, _061_/B fall, _062_/C rise, _064_/B fall, _065_/A rise, _066_/B fall | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0 | 640.67 | 609.92 | +5.04% |
| b[1] rise to y[2] rise through _049_/A rise, _057_/A fall, _059_/A rise, _061_/B fall, _062_/C rise, _064_/B fall, _065_/A rise, _066_/B fall | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[2]=1 b[3]=0 sel=0 | 636.70 | 608.85 | +4.57% |
| b[0] fall to y[3] rise through _055_/B fall, _057_/B rise, _060_/B fall, _080_/B rise, _086_/B fall, _089_/B rise, _090_/B fall | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=1 sel=0 | 631.66 | 627.74 | +0.62% |
| b[1] fall to y[3] rise through _056_/B1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _086_/B fall, _089_/B rise, _090_/B fall | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=1 sel=0 | 602.74 | 587.97 | +2.51% |
| a[0] fall to y[3] rise through _056_/A1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _086_/B fall, _089_/B rise, _090_/B fall | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0 | 626.99 | 619.77 | +1.16% |
| b[0] fall to y[3] fall through _056_/A2 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=0 sel=0 | 643.31 | 621.47 | +3.51% |
| b[0] fall to y[3] fall through _055_/B fall, _057_/B rise, _060_/B fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0 | 631.64 | 611.55 | +3.28% |
| b[1] fall to y[3] fall through _056_/B1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=0 sel=0 | 602.72 | 571.78 | +5.41% |
| a[0] fall to y[3] fall through _056_/A1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=0 sel=0 | 626.97 | 603.59 | +3.87% |
| a[0] fall to y[3] fall through _055_/A fall, _057_/B rise, _060_/B fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0 | 621.19 | 601.17 | +3.33% |
| b[1] fall to y[3] fall through _049_/A fall, _057_/A rise, _060_/B fall, _080_/B rise, _081_/B fall, _087_/B1 rise, _089_/C fall, _090_/B rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[2]=0 b[3]=0 sel=0 | 617.06 | 599.71 | +2.89% |
| b[0] fall to cout fall through _056_/A2 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _082_/B rise, _083_/A fall, _084_/B rise | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=1 sel=0 | 604.51 | 571.26 | +5.82% |
| b[0] fall to cout fall through _055_/B fall, _057_/B rise, _060_/B fall, _080_/B rise, _081_/B fall, _082_/B rise, _083_/A fall, _084_/B rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=1 sel=0 | 592.84 | 561.34 | +5.61% |
| b[1] fall to cout fall through _056_/B1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _082_/B rise, _083_/A fall, _084_/B rise | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=1 sel=0 | 563.93 | 521.57 | +8.12% |
| a[0] fall to cout fall through _056_/A1 fall, _058_/B rise, _060_/C fall, _080_/B rise, _081_/B fall, _082_/B rise, _083_/A fall, _084_/B rise | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0 | 588.17 | 553.37 | +6.29% |

## chain

The deck's capacitance on each of its 18 nets agrees with OpenSTA's report_net of the same SPEF within 6.4e-05% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| ebufn_2_te_b rise to ebufn_2_z rise through u_ebufn_2/TE_B rise | three_state_disable | a=0 a21oi_2_a2=0 a21oi_2_b1=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=1 | 1085.69 | 1094.49 | -0.80% |
| a rise to ebufn_2_z rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 726.22 | 728.33 | -0.29% |
| nand2_1_b fall to ebufn_2_z rise through u_nand2_1/B fall, u_nor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 667.99 | 671.39 | -0.51% |
| nor2_1_b rise to ebufn_2_z rise through u_nor2_1/B rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 | 598.62 | 603.88 | -0.87% |
| a21oi_2_a2 fall to ebufn_2_z rise through u_a21oi_2/A2 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 591.14 | 601.97 | -1.80% |
| a21oi_2_b1 fall to ebufn_2_z rise through u_a21oi_2/B1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 552.35 | 553.48 | -0.20% |
| a rise to x rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 570.73 | 569.76 | +0.17% |
| mux2i_1_s fall to ebufn_2_z rise through u_mux2i_1/S fall, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=0 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 535.42 | 543.71 | -1.52% |
| nand2_1_b fall to x rise through u_nand2_1/B fall, u_nor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 512.49 | 512.81 | -0.06% |
| mux2i_1_a1 rise to ebufn_2_z rise through u_mux2i_1/A1 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=0 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_s=1 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 486.94 | 498.26 | -2.27% |
| ebufn_2_te_b rise to ebufn_2_z fall through u_ebufn_2/TE_B rise | three_state_disable | a=0 a21oi_2_a2=0 a21oi_2_b1=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 1134.87 | 1132.87 | +0.18% |
| a fall to ebufn_2_z fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 573.79 | 585.94 | -2.07% |
| a fall to x fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 462.01 | 468.02 | -1.29% |
| nand2_1_b rise to ebufn_2_z fall through u_nand2_1/B rise, u_nor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 461.12 | 474.38 | -2.80% |
| nor2_1_b fall to ebufn_2_z fall through u_nor2_1/B fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 | 425.19 | 436.43 | -2.57% |
| nand2_1_b rise to x fall through u_nand2_1/B rise, u_nor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 349.33 | 356.46 | -2.00% |
| a21oi_2_a2 rise to ebufn_2_z fall through u_a21oi_2/A2 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 315.50 | 329.97 | -4.38% |
| nor2_1_b fall to x fall through u_nor2_1/B fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 | 313.40 | 318.51 | -1.60% |
| mux2i_1_s rise to ebufn_2_z fall through u_mux2i_1/S rise, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=0 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 316.08 | 317.90 | -0.57% |
| mux2i_1_s fall to ebufn_2_z fall through u_mux2i_1/S fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=0 a21oi_2_b1=1 ebufn_2_te_b=0 mux2i_1_a1=1 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 313.84 | 317.70 | -1.21% |

![Errors of the timed paths](paths_ff_n40C_1v95.png)
