# Timed paths at tt_025C_1v80

Each design is mapped, placed and routed globally, and OpenSTA lists its ten worst paths to a rising and to a falling output. Each path gets a static vector on the other inputs, and OpenSTA times it again with that vector as case analysis. The same path then runs in ngspice on the whole design with the SPEF's RC networks, the launching input ramped at the SDC transition, the other inputs at the vector's levels, every output at its SDC load and a three-state endpoint pulled as in the NLDM bench. Both delays run from the input's 50% crossing (OpenSTA's arrival less the SDC input delay), and the error is OpenSTA / ngspice - 1.

Written by `flint-cv --build /var/tmp/run9 --workers 5 paths` at commit 97d0c4d.

## Gate

The worst |error| is 4.53% on nor2_1_b rise to ebufn_2_z fall through u_nor2_1/B rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall (within the bound of 10%).

| design | library | paths run | problems | worst error |
|---|---|---|---|---|
| alu4 | flint_cv__tt_025C_1v80 | 20 | 0 | +3.11% |
| chain | flint_cv__tt_025C_1v80 | 20 | 0 | -4.53% |

## Second simulation

OpenSTA's own deck of one path (`write_path_spice`, with the SDC's load added on each output port it holds) run in ngspice with our cell netlists gives 1127.87 ps against 1127.94 ps from the whole-design run, -0.01% (bound 3%), on a rise to ebufn_2_z rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise.

## alu4

The deck's capacitance on each of its 49 nets agrees with OpenSTA's report_net of the same SPEF within 0.00016% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| b[0] rise to y[3] rise through _40_/B rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0 | 895.89 | 872.97 | +2.63% |
| a[0] rise to y[3] rise through _40_/A rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0 | 891.77 | 869.13 | +2.61% |
| b[1] rise to y[3] rise through _35_/A rise, _42_/A fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[2]=1 b[3]=0 sel=0 | 888.71 | 870.48 | +2.09% |
| b[0] fall to y[3] rise through _41_/A2 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=1 sel=0 | 875.20 | 879.83 | -0.53% |
| b[1] fall to y[3] rise through _41_/B1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=1 sel=0 | 823.07 | 812.14 | +1.35% |
| b[0] rise to y[3] rise through _41_/A2 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=1 a[2]=0 a[3]=0 b[1]=0 b[2]=1 b[3]=0 sel=0 | 855.83 | 830.16 | +3.09% |
| a[0] fall to y[3] rise through _41_/A1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0 | 854.64 | 857.39 | -0.32% |
| a[0] rise to y[3] rise through _41_/A1 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[1]=1 a[2]=0 a[3]=0 b[0]=1 b[1]=0 b[2]=1 b[3]=0 sel=0 | 853.27 | 827.53 | +3.11% |
| b[0] rise to y[3] rise through _40_/B rise, _42_/B fall, _45_/B rise, _56_/B fall, _57_/B rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0 | 853.06 | 842.99 | +1.20% |
| a[0] rise to y[3] rise through _40_/A rise, _42_/B fall, _45_/B rise, _56_/B fall, _57_/B rise, _61_/A fall, _62_/A0 fall | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0 | 848.94 | 839.13 | +1.17% |
| b[0] fall to y[3] fall through _41_/A2 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=0 sel=0 | 831.42 | 835.17 | -0.45% |
| b[1] fall to y[3] fall through _41_/B1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=0 sel=0 | 779.29 | 767.49 | +1.54% |
| a[0] fall to y[3] fall through _41_/A1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=0 sel=0 | 810.86 | 812.73 | -0.23% |
| b[0] fall to y[3] fall through _40_/B fall, _42_/B rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0 | 802.66 | 811.03 | -1.03% |
| b[0] rise to y[3] fall through _40_/B rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0 | 796.04 | 787.82 | +1.04% |
| b[1] fall to y[3] fall through _35_/A fall, _42_/A rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[2]=0 b[3]=0 sel=0 | 793.88 | 804.49 | -1.32% |
| a[0] fall to y[3] fall through _40_/A fall, _42_/B rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0 | 792.04 | 799.71 | -0.96% |
| a[0] rise to y[3] fall through _40_/A rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0 | 791.92 | 783.97 | +1.01% |
| b[1] rise to y[3] fall through _35_/A rise, _42_/A fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[2]=1 b[3]=1 sel=0 | 788.86 | 785.33 | +0.45% |
| b[0] rise to y[3] fall through _41_/A2 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=1 a[2]=0 a[3]=0 b[1]=0 b[2]=1 b[3]=1 sel=0 | 755.98 | 745.00 | +1.47% |

## chain

The deck's capacitance on each of its 20 nets agrees with OpenSTA's report_net of the same SPEF within 0.0001% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| a fall to ebufn_2_z rise through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1190.49 | 1220.79 | -2.48% |
| ebufn_2_te_b rise to ebufn_2_z rise through u_ebufn_2/TE_B rise | three_state_disable | a=0 a21oi_2_a2=0 a21oi_2_b1=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=1 xor2_1_b=0 | 1119.38 | 1117.39 | +0.18% |
| a rise to ebufn_2_z rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1116.70 | 1127.94 | -1.00% |
| nand2_1_b rise to ebufn_2_z rise through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1049.47 | 1079.90 | -2.82% |
| nand2_1_b fall to ebufn_2_z rise through u_nand2_1/B fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1028.28 | 1040.25 | -1.15% |
| nor2_1_b fall to ebufn_2_z rise through u_nor2_1/B fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 992.83 | 1018.20 | -2.49% |
| a fall to x rise through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 959.85 | 984.51 | -2.51% |
| nor2_1_b rise to ebufn_2_z rise through u_nor2_1/B rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 956.95 | 967.18 | -1.06% |
| xor2_1_b fall to ebufn_2_z rise through u_xor2_1/B fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 896.92 | 905.80 | -0.98% |
| a rise to x rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 886.06 | 891.66 | -0.63% |
| ebufn_2_te_b rise to ebufn_2_z fall through u_ebufn_2/TE_B rise | three_state_disable | a=0 a21oi_2_a2=0 a21oi_2_b1=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1135.84 | 1134.14 | +0.15% |
| a fall to ebufn_2_z fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 942.87 | 978.75 | -3.67% |
| a rise to ebufn_2_z fall through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 815.99 | 848.25 | -3.80% |
| nand2_1_b rise to ebufn_2_z fall through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 801.86 | 837.86 | -4.30% |
| a fall to x fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 785.55 | 810.55 | -3.08% |
| nor2_1_b fall to ebufn_2_z fall through u_nor2_1/B fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 745.21 | 776.17 | -3.99% |
| nand2_1_b fall to ebufn_2_z fall through u_nand2_1/B fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 727.57 | 760.56 | -4.34% |
| a rise to x fall through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 658.66 | 680.05 | -3.15% |
| nor2_1_b rise to ebufn_2_z fall through u_nor2_1/B rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 656.24 | 687.39 | -4.53% |
| nand2_1_b rise to x fall through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 644.53 | 669.66 | -3.75% |

![Errors of the timed paths](paths_tt_025C_1v80.png)
