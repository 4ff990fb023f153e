# Timed paths at ss_100C_1v60

Each design is mapped, placed and routed globally, and OpenSTA lists its ten worst paths to a rising and to a falling output. Each path gets a static vector on the other inputs, and OpenSTA times it again with that vector as case analysis. The same path then runs in ngspice on the whole design with the SPEF's RC networks, the launching input ramped at the SDC transition, the other inputs at the vector's levels, every output at its SDC load and a three-state endpoint pulled as in the NLDM bench. Both delays run from the input's 50% crossing (OpenSTA's arrival less the SDC input delay), and the error is OpenSTA / ngspice - 1.

Written by `flint-cv --build /var/tmp/run9 --workers 5 paths` at commit 97d0c4d.

## Gate

The worst |error| is 6.24% on nand2_1_b fall to ebufn_2_z fall through u_nand2_1/B fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall (within the bound of 10%).

| design | library | paths run | problems | worst error |
|---|---|---|---|---|
| alu4 | flint_cv__ss_100C_1v60 | 20 | 0 | -2.64% |
| chain | flint_cv__ss_100C_1v60 | 20 | 0 | -6.24% |

## Second simulation

OpenSTA's own deck of one path (`write_path_spice`, with the SDC's load added on each output port it holds) run in ngspice with our cell netlists gives 1781.03 ps against 1781.11 ps from the whole-design run, -0.00% (bound 3%), on a rise to ebufn_2_z rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise.

## alu4

The deck's capacitance on each of its 49 nets agrees with OpenSTA's report_net of the same SPEF within 0.00016% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| b[0] rise to y[3] rise through _40_/B rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0 | 1357.85 | 1332.52 | +1.90% |
| a[0] rise to y[3] rise through _40_/A rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0 | 1348.30 | 1322.57 | +1.95% |
| b[1] rise to y[3] rise through _35_/A rise, _42_/A fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[2]=1 b[3]=0 sel=0 | 1339.78 | 1321.65 | +1.37% |
| b[0] fall to y[3] rise through _41_/A2 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=1 sel=0 | 1324.25 | 1344.72 | -1.52% |
| b[0] rise to y[3] rise through _41_/A2 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=1 a[2]=0 a[3]=0 b[1]=0 b[2]=1 b[3]=0 sel=0 | 1298.02 | 1270.99 | +2.13% |
| a[0] fall to y[3] rise through _41_/A1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0 | 1295.39 | 1312.63 | -1.31% |
| b[1] fall to y[3] rise through _41_/B1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 fall | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=1 sel=0 | 1244.67 | 1239.41 | +0.42% |
| b[0] rise to y[3] rise through _40_/B rise, _42_/B fall, _45_/B rise, _56_/B fall, _57_/B rise, _61_/A fall, _62_/A0 fall | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0 | 1290.50 | 1286.35 | +0.32% |
| a[0] rise to y[3] rise through _41_/A1 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 fall | plain | a[1]=1 a[2]=0 a[3]=0 b[0]=1 b[1]=0 b[2]=1 b[3]=0 sel=0 | 1289.09 | 1261.77 | +2.17% |
| a[0] rise to y[3] rise through _40_/A rise, _42_/B fall, _45_/B rise, _56_/B fall, _57_/B rise, _61_/A fall, _62_/A0 fall | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0 | 1280.95 | 1276.39 | +0.36% |
| b[0] fall to y[3] fall through _41_/A2 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[1]=0 b[2]=0 b[3]=0 sel=0 | 1273.39 | 1293.30 | -1.54% |
| a[0] fall to y[3] fall through _41_/A1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[1]=1 a[2]=1 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=0 sel=0 | 1244.53 | 1261.21 | -1.32% |
| b[1] fall to y[3] fall through _41_/B1 fall, _43_/B rise, _45_/C fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=0 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[2]=0 b[3]=0 sel=0 | 1193.81 | 1187.99 | +0.49% |
| b[0] rise to y[3] fall through _40_/B rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0 | 1221.26 | 1223.42 | -0.18% |
| b[0] fall to y[3] fall through _40_/B fall, _42_/B rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0 | 1220.28 | 1250.10 | -2.38% |
| a[0] rise to y[3] fall through _40_/A rise, _42_/B fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0 | 1211.71 | 1213.47 | -0.15% |
| b[1] fall to y[3] fall through _35_/A fall, _42_/A rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[2]=0 b[3]=0 sel=0 | 1209.16 | 1242.00 | -2.64% |
| a[0] fall to y[3] fall through _40_/A fall, _42_/B rise, _45_/B fall, _56_/B rise, _57_/B fall, _61_/A rise, _62_/A0 rise | plain | a[1]=0 a[2]=1 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0 | 1207.33 | 1234.92 | -2.23% |
| b[1] rise to y[3] fall through _35_/A rise, _42_/A fall, _44_/A rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[2]=1 b[3]=1 sel=0 | 1203.19 | 1212.55 | -0.77% |
| b[0] rise to y[3] fall through _41_/A2 rise, _43_/B fall, _44_/B rise, _46_/B fall, _57_/A rise, _61_/A fall, _62_/A0 rise | plain | a[0]=1 a[1]=1 a[2]=0 a[3]=0 b[1]=0 b[2]=1 b[3]=1 sel=0 | 1161.43 | 1161.90 | -0.04% |

## chain

The deck's capacitance on each of its 20 nets agrees with OpenSTA's report_net of the same SPEF within 0.0001% (bound 0.1%).

| path | kind | vector | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| a fall to ebufn_2_z rise through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1865.21 | 1925.10 | -3.11% |
| a rise to ebufn_2_z rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1751.39 | 1781.11 | -1.67% |
| nand2_1_b rise to ebufn_2_z rise through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1665.45 | 1722.27 | -3.30% |
| nand2_1_b fall to ebufn_2_z rise through u_nand2_1/B fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1602.03 | 1629.74 | -1.70% |
| nor2_1_b fall to ebufn_2_z rise through u_nor2_1/B fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1562.88 | 1608.91 | -2.86% |
| nor2_1_b rise to ebufn_2_z rise through u_nor2_1/B rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1507.31 | 1526.79 | -1.28% |
| a fall to x rise through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1452.40 | 1508.51 | -3.72% |
| xor2_1_b fall to ebufn_2_z rise through u_xor2_1/B fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 1411.20 | 1426.02 | -1.04% |
| a rise to x rise through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1338.58 | 1364.52 | -1.90% |
| xor2_1_b rise to ebufn_2_z rise through u_xor2_1/B rise, u_a21oi_2/A1 fall, u_mux2i_1/A0 rise, u_nor3_1/A fall, u_ebufn_2/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 | 1335.98 | 1368.34 | -2.36% |
| a fall to ebufn_2_z fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1444.64 | 1521.37 | -5.04% |
| a rise to ebufn_2_z fall through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1249.05 | 1324.28 | -5.68% |
| nand2_1_b rise to ebufn_2_z fall through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1244.88 | 1318.54 | -5.59% |
| a fall to x fall through u_buf_2/A fall, u_inv_2/A fall, u_nand2_1/A rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1198.39 | 1253.96 | -4.43% |
| nor2_1_b fall to ebufn_2_z fall through u_nor2_1/B fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1142.31 | 1205.19 | -5.22% |
| ebufn_2_te_b rise to ebufn_2_z fall through u_ebufn_2/TE_B rise | three_state_disable | a=0 a21oi_2_a2=0 a21oi_2_b1=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 1150.62 | 1149.47 | +0.10% |
| nand2_1_b fall to ebufn_2_z fall through u_nand2_1/B fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1099.69 | 1172.91 | -6.24% |
| nor2_1_b rise to ebufn_2_z fall through u_nor2_1/B rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise, u_ebufn_2/A fall | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1004.97 | 1069.69 | -6.05% |
| a rise to x fall through u_buf_2/A rise, u_inv_2/A rise, u_nand2_1/A fall, u_nor2_1/A rise, u_xor2_1/A fall, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nand2_1_b=1 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=1 | 1002.79 | 1056.87 | -5.12% |
| nand2_1_b rise to x fall through u_nand2_1/B rise, u_nor2_1/A fall, u_xor2_1/A rise, u_a21oi_2/A1 rise, u_mux2i_1/A0 fall, u_nor3_1/A rise | plain | a=0 a21oi_2_a2=1 a21oi_2_b1=0 ebufn_2_te_b=0 mux2i_1_a1=0 mux2i_1_s=0 nor2_1_b=0 nor3_1_b=0 nor3_1_c=0 xor2_1_b=0 | 998.62 | 1051.13 | -5.00% |

![Errors of the timed paths](paths_ss_100C_1v60.png)
