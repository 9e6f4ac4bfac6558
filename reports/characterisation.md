# Characterisation

Written by `reskew char --report` from the runs made by this code; re-run it to regenerate.

Method: each cell's GDS is extracted with klayout-pex (`kpex --2.5D`, transistors and parasitic
capacitances), and ngspice runs the benches of `reskew/verification/simulate.py` on that netlist,
ports connected by name: linear input ramps whose 20-80 % time is the table's slew, delay 50-50 %,
transition 20-80 % (the kit's Liberty conventions), both output edges of every arc in one run,
energy from each copy's own VDD source, input capacitance from the charge the input edge draws.
Side inputs: the first vector (binary order) that makes the output sensitive to the switching input.

## Against the nearest kit cell (typ: mos_tt, 1.20 V, 25 C; slew 0.0966 ns, load 0.0234 pF)

Per cell the worst (largest) value over its arcs. Evaluation edge: fall for LS and S = 1, rise for HS;
the reset edge is the other one. *kit (ours)* is the kit cell extracted and simulated with exactly the
same benches; *kit (lib)* is the value in the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` (its leakage
is `cell_leakage_power`, ours the mean over the input states). Energy: drawn from VDD over one rise
plus one fall of the output, load included.

| cell | source | area um2 | eval | d_eval ps | t_eval ps | d_reset ps | t_reset ps | Cin fF | leak pW | energy fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| rsm_aoi21_hs2_x1 | ours | 10.886 | rise | 194.5 | 198.1 | 283.2 | 291.8 | 3.341 | 71.6 | 42.36 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.4 | 151.5 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs2_x2 | ours | 16.330 | rise | 130.5 | 109.2 | 179.5 | 155.5 | 6.489 | 144.5 | 50.04 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.3 | 122.9 | 118.8 | 87.5 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_hs3_x1 | ours | 10.886 | rise | 191.7 | 195.9 | 384.9 | 417.5 | 3.048 | 70.6 | 41.83 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.4 | 151.5 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs3_x2 | ours | 16.330 | rise | 127.2 | 106.6 | 253.2 | 239.5 | 5.895 | 141.0 | 48.71 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.3 | 122.9 | 118.8 | 87.5 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_ls2_x1 | ours | 9.072 | fall | 156.6 | 146.0 | 347.2 | 390.8 | 3.193 | 44.4 | 41.32 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls2_x2 | ours | 18.144 | fall | 106.7 | 79.6 | 228.1 | 224.8 | 6.166 | 85.8 | 49.25 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_ls3_x1 | ours | 9.072 | fall | 155.0 | 145.1 | 488.4 | 569.2 | 2.858 | 32.3 | 40.44 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls3_x2 | ours | 18.144 | fall | 105.2 | 79.0 | 311.7 | 327.6 | 5.480 | 64.5 | 47.25 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_s1_x1 | ours | 9.072 | fall | 161.4 | 148.7 | 203.3 | 205.0 | 4.228 | 76.8 | 44.08 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_s1_x2 | ours | 18.144 | fall | 113.7 | 81.7 | 139.6 | 116.4 | 8.329 | 153.5 | 53.72 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi22_hs2_x1 | ours | 12.701 | rise | 169.5 | 159.3 | 303.9 | 311.7 | 3.508 | 88.4 | 45.21 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs2_x2 | ours | 19.958 | rise | 121.3 | 93.7 | 201.3 | 177.0 | 6.809 | 179.7 | 56.63 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x1 | ours | 12.701 | rise | 167.4 | 157.4 | 414.7 | 445.9 | 3.210 | 85.7 | 44.67 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x2 | ours | 19.958 | rise | 118.2 | 91.2 | 285.7 | 271.3 | 6.227 | 172.9 | 54.94 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x1 | ours | 12.701 | fall | 155.4 | 139.6 | 291.1 | 309.4 | 3.279 | 59.3 | 43.36 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x2 | ours | 21.773 | fall | 113.2 | 83.7 | 200.9 | 187.0 | 6.361 | 115.6 | 54.01 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x1 | ours | 12.701 | fall | 150.8 | 135.8 | 402.1 | 447.2 | 2.916 | 44.8 | 42.02 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x2 | ours | 21.773 | fall | 108.2 | 79.9 | 267.7 | 268.0 | 5.630 | 89.9 | 50.95 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x1 | ours | 12.701 | fall | 169.6 | 151.2 | 177.8 | 166.3 | 4.392 | 98.4 | 47.44 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x2 | ours | 21.773 | fall | 125.2 | 92.4 | 129.1 | 100.1 | 8.674 | 196.8 | 60.88 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_nand2_hs2_x1 | ours | 7.258 | rise | 181.1 | 189.8 | 252.8 | 268.3 | 2.415 | 31.8 | 38.35 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2_x2 | ours | 7.258 | rise | 120.2 | 105.0 | 150.9 | 134.2 | 4.384 | 63.0 | 41.86 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs2c_x1 | ours | 21.773 | rise | 205.9 | 223.9 | 265.9 | 285.8 | 15.728 | 159.7 | 48.71 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2c_x2 | ours | 38.102 | rise | 139.7 | 130.6 | 173.9 | 160.7 | 31.241 | 314.4 | 62.16 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3_x1 | ours | 9.072 | rise | 178.6 | 188.1 | 340.4 | 383.7 | 2.128 | 30.0 | 37.85 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3_x2 | ours | 7.258 | rise | 117.5 | 103.1 | 208.3 | 206.4 | 3.805 | 58.5 | 40.74 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3c_x1 | ours | 23.587 | rise | 203.3 | 222.2 | 359.8 | 409.2 | 15.724 | 158.8 | 48.64 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3c_x2 | ours | 34.474 | rise | 136.5 | 128.7 | 230.8 | 236.1 | 31.247 | 313.0 | 61.79 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_ls2_x1 | ours | 7.258 | fall | 141.9 | 127.1 | 322.4 | 370.2 | 2.747 | 23.8 | 39.16 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2_x2 | ours | 12.701 | fall | 97.7 | 70.7 | 207.2 | 210.9 | 5.264 | 49.9 | 43.79 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls2c_x1 | ours | 18.144 | fall | 164.5 | 151.6 | 338.0 | 392.2 | 11.634 | 52.6 | 47.71 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2c_x2 | ours | 32.659 | fall | 114.0 | 84.5 | 219.4 | 222.4 | 23.268 | 105.2 | 60.12 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3_x1 | ours | 9.072 | fall | 141.3 | 126.8 | 420.3 | 495.8 | 2.547 | 17.3 | 39.03 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3_x2 | ours | 12.701 | fall | 96.6 | 70.0 | 284.4 | 307.6 | 4.909 | 40.6 | 43.16 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3c_x1 | ours | 18.144 | fall | 164.4 | 151.2 | 441.3 | 525.3 | 11.628 | 48.3 | 47.68 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3c_x2 | ours | 32.659 | fall | 113.3 | 83.8 | 308.1 | 338.9 | 23.269 | 100.6 | 59.68 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_s1_x1 | ours | 7.258 | fall | 144.9 | 129.4 | 189.3 | 196.6 | 3.288 | 38.4 | 40.07 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_s1_x2 | ours | 12.701 | fall | 100.8 | 72.6 | 129.1 | 112.0 | 6.359 | 74.5 | 45.64 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand3_hs2_x1 | ours | 9.072 | rise | 192.3 | 200.8 | 252.7 | 260.1 | 2.850 | 34.6 | 40.90 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs2_x2 | ours | 18.144 | rise | 134.2 | 119.1 | 167.9 | 143.9 | 5.433 | 68.7 | 48.69 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x1 | ours | 9.072 | rise | 186.2 | 195.7 | 359.2 | 396.1 | 2.415 | 32.0 | 39.60 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x2 | ours | 9.072 | rise | 125.2 | 110.6 | 208.7 | 200.4 | 4.383 | 65.1 | 44.40 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x1 | ours | 18.144 | fall | 155.5 | 132.7 | 374.5 | 415.7 | 3.821 | 25.3 | 44.78 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x2 | ours | 21.773 | fall | 105.4 | 73.8 | 252.1 | 251.6 | 7.222 | 55.7 | 53.57 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x1 | ours | 18.144 | fall | 154.8 | 132.2 | 491.7 | 557.1 | 3.644 | 18.9 | 44.60 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x2 | ours | 21.773 | fall | 104.0 | 72.8 | 351.6 | 366.5 | 6.877 | 45.7 | 52.68 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x1 | ours | 18.144 | fall | 159.6 | 136.3 | 215.9 | 221.7 | 4.350 | 41.0 | 46.07 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x2 | ours | 21.773 | fall | 109.5 | 76.9 | 151.9 | 134.0 | 8.303 | 83.5 | 56.18 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand4_hs2_x1 | ours | 12.701 | rise | 208.4 | 217.4 | 260.8 | 258.9 | 3.286 | 35.9 | 44.75 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs2_x2 | ours | 21.773 | rise | 149.5 | 135.4 | 179.3 | 147.3 | 6.359 | 73.5 | 56.39 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x1 | ours | 12.701 | rise | 197.9 | 208.5 | 370.8 | 397.4 | 2.707 | 33.4 | 42.52 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x2 | ours | 21.773 | rise | 139.1 | 126.4 | 242.9 | 223.6 | 5.173 | 68.3 | 51.84 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x1 | ours | 21.773 | fall | 164.5 | 132.9 | 435.5 | 469.1 | 4.743 | 25.9 | 51.40 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x2 | ours | 36.288 | fall | 120.4 | 78.0 | 315.5 | 307.9 | 9.219 | 55.9 | 67.44 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x1 | ours | 21.773 | fall | 164.0 | 132.2 | 576.6 | 629.6 | 4.560 | 19.5 | 51.23 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x2 | ours | 36.288 | fall | 118.6 | 76.6 | 448.2 | 449.0 | 8.876 | 45.0 | 66.28 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x1 | ours | 21.773 | fall | 169.5 | 137.5 | 246.4 | 250.6 | 5.274 | 42.6 | 53.06 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x2 | ours | 36.288 | fall | 125.2 | 82.3 | 182.6 | 163.8 | 10.263 | 86.8 | 70.71 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nor2_hs2_x1 | ours | 9.072 | rise | 184.2 | 193.6 | 256.5 | 270.9 | 3.054 | 49.2 | 40.13 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2_x2 | ours | 12.701 | rise | 119.8 | 103.7 | 187.0 | 170.4 | 5.938 | 98.9 | 45.28 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs2c_x1 | ours | 23.587 | rise | 221.6 | 229.6 | 269.5 | 288.5 | 15.672 | 116.3 | 51.22 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2c_x2 | ours | 38.102 | rise | 146.3 | 128.3 | 203.2 | 191.3 | 31.094 | 232.4 | 65.81 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3_x1 | ours | 9.072 | rise | 183.4 | 193.2 | 264.4 | 279.2 | 2.945 | 49.1 | 40.00 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3_x2 | ours | 12.701 | rise | 119.0 | 103.3 | 247.2 | 244.4 | 5.661 | 97.2 | 44.98 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3c_x1 | ours | 23.587 | rise | 221.2 | 228.9 | 278.2 | 297.1 | 15.672 | 116.2 | 51.13 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3c_x2 | ours | 39.917 | rise | 145.9 | 127.6 | 270.4 | 274.4 | 31.092 | 231.5 | 65.62 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2_x1 | ours | 7.258 | fall | 159.7 | 149.4 | 318.5 | 372.2 | 2.415 | 29.7 | 38.42 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2_x2 | ours | 7.258 | fall | 106.3 | 78.1 | 193.1 | 201.5 | 4.382 | 58.0 | 42.04 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2c_x1 | ours | 18.144 | fall | 177.7 | 173.2 | 333.5 | 393.4 | 11.627 | 76.8 | 45.29 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2c_x2 | ours | 32.659 | fall | 120.3 | 95.1 | 210.1 | 220.6 | 23.185 | 155.1 | 55.70 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3_x1 | ours | 7.258 | fall | 156.7 | 147.0 | 447.0 | 541.7 | 2.053 | 21.3 | 37.66 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3_x2 | ours | 7.258 | fall | 103.6 | 76.3 | 262.5 | 293.3 | 3.655 | 43.6 | 40.58 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3c_x1 | ours | 18.144 | fall | 174.4 | 170.7 | 469.2 | 573.1 | 11.628 | 70.5 | 45.06 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3c_x2 | ours | 32.659 | fall | 117.3 | 93.0 | 286.7 | 319.0 | 23.185 | 142.5 | 55.20 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_s1_x1 | ours | 7.258 | fall | 168.4 | 156.0 | 186.8 | 195.5 | 3.508 | 51.7 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_s1_x2 | ours | 12.701 | fall | 115.0 | 84.1 | 123.1 | 106.6 | 6.810 | 105.2 | 46.74 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor3_hs2_x1 | ours | 18.144 | rise | 203.2 | 202.6 | 301.9 | 311.5 | 4.367 | 72.5 | 47.00 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.1 | 330.1 | 111.7 | 84.6 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs2_x2 | ours | 21.773 | rise | 135.3 | 113.7 | 230.7 | 209.9 | 8.347 | 142.0 | 57.20 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.2 | 87.4 | 55.3 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_hs3_x1 | ours | 18.144 | rise | 202.2 | 201.8 | 312.3 | 320.9 | 4.258 | 72.4 | 46.82 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.1 | 330.1 | 111.7 | 84.6 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs3_x2 | ours | 21.773 | rise | 134.2 | 112.6 | 311.8 | 301.2 | 8.075 | 140.7 | 56.80 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.2 | 87.4 | 55.3 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_ls2_x1 | ours | 9.072 | fall | 170.4 | 159.8 | 339.8 | 389.1 | 2.961 | 38.8 | 41.49 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls2_x2 | ours | 18.144 | fall | 117.7 | 89.2 | 215.6 | 214.6 | 5.656 | 79.1 | 49.75 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_ls3_x1 | ours | 9.072 | fall | 164.2 | 154.5 | 473.4 | 566.0 | 2.416 | 27.7 | 39.85 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls3_x2 | ours | 9.072 | fall | 110.1 | 82.5 | 284.4 | 311.0 | 4.380 | 54.3 | 44.92 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_s1_x1 | ours | 18.144 | fall | 193.3 | 179.8 | 206.6 | 205.6 | 4.793 | 74.4 | 47.70 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_s1_x2 | ours | 21.773 | fall | 134.7 | 103.1 | 139.9 | 117.9 | 9.203 | 146.7 | 59.28 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor6_ls2_x1 | ours | 36.288 | fall | 198.1 | 195.6 | 448.1 | 471.0 | 5.073 | 61.6 | 60.34 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls2_x2 | ours | 61.690 | fall | 165.9 | 149.9 | 313.7 | 283.7 | 9.753 | 123.3 | 86.05 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x1 | ours | 36.288 | fall | 180.1 | 177.0 | 598.4 | 666.8 | 3.982 | 41.5 | 53.83 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x2 | ours | 32.659 | fall | 141.4 | 122.9 | 387.5 | 388.3 | 7.069 | 82.0 | 68.91 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai21_hs2_x1 | ours | 9.072 | rise | 192.6 | 200.6 | 280.1 | 285.8 | 3.452 | 58.4 | 41.84 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs2_x2 | ours | 18.144 | rise | 130.6 | 113.0 | 180.5 | 153.9 | 6.708 | 119.1 | 50.17 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x1 | ours | 10.886 | rise | 189.8 | 198.5 | 379.8 | 409.6 | 3.150 | 56.2 | 41.33 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x2 | ours | 18.144 | rise | 126.8 | 110.1 | 252.6 | 236.8 | 6.141 | 113.6 | 48.61 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x1 | ours | 9.072 | fall | 150.6 | 130.9 | 350.5 | 396.7 | 3.205 | 39.8 | 41.51 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x2 | ours | 16.330 | fall | 106.8 | 73.6 | 228.8 | 228.7 | 6.207 | 80.2 | 49.16 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x1 | ours | 10.886 | fall | 148.3 | 129.0 | 496.4 | 579.9 | 2.831 | 29.2 | 40.84 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x2 | ours | 16.330 | fall | 103.6 | 71.1 | 313.5 | 331.3 | 5.469 | 63.0 | 47.22 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x1 | ours | 9.072 | fall | 159.1 | 137.7 | 203.4 | 209.1 | 4.306 | 66.4 | 43.98 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x2 | ours | 18.144 | fall | 114.6 | 79.3 | 139.8 | 119.5 | 8.504 | 132.9 | 53.76 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai22_hs2_x1 | ours | 12.701 | rise | 198.5 | 207.9 | 289.6 | 294.2 | 3.507 | 88.9 | 43.32 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs2_x2 | ours | 21.773 | rise | 137.5 | 121.5 | 191.0 | 164.2 | 6.811 | 180.6 | 53.79 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x1 | ours | 12.701 | rise | 195.0 | 205.2 | 391.9 | 421.1 | 3.194 | 86.4 | 42.66 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x2 | ours | 21.773 | rise | 132.5 | 117.3 | 266.2 | 251.1 | 6.228 | 174.2 | 51.65 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x1 | ours | 12.701 | fall | 156.6 | 135.4 | 366.5 | 415.1 | 3.279 | 59.1 | 43.41 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x2 | ours | 19.958 | fall | 113.1 | 79.7 | 246.1 | 249.2 | 6.357 | 114.2 | 53.38 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x1 | ours | 12.701 | fall | 153.4 | 132.8 | 516.8 | 602.8 | 2.913 | 44.4 | 42.44 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x2 | ours | 19.958 | fall | 109.6 | 77.2 | 338.4 | 360.6 | 5.628 | 88.5 | 51.23 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x1 | ours | 12.701 | fall | 166.0 | 143.1 | 212.3 | 219.8 | 4.389 | 98.3 | 46.17 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x2 | ours | 21.773 | fall | 122.0 | 85.8 | 149.4 | 131.3 | 8.674 | 196.5 | 58.67 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x1 | ours | 18.144 | rise | 188.4 | 197.5 | 273.2 | 289.8 | 6.211 | 107.7 | 48.66 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x2 | ours | 32.659 | rise | 128.0 | 112.2 | 189.3 | 173.1 | 12.029 | 218.1 | 62.57 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x1 | ours | 18.144 | rise | 186.8 | 196.5 | 371.7 | 414.1 | 5.805 | 105.4 | 48.29 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x2 | ours | 29.030 | rise | 127.8 | 115.1 | 258.1 | 258.1 | 11.179 | 210.9 | 60.43 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x1 | ours | 16.330 | fall | 166.5 | 156.0 | 342.0 | 397.1 | 5.286 | 63.4 | 40.48 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x2 | ours | 32.659 | fall | 118.1 | 90.9 | 224.3 | 235.7 | 10.207 | 125.5 | 48.08 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x1 | ours | 18.144 | fall | 161.8 | 151.9 | 481.9 | 575.7 | 4.783 | 46.6 | 39.85 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x2 | ours | 29.030 | fall | 116.4 | 91.0 | 318.4 | 354.4 | 9.344 | 98.5 | 48.35 |
| ↳ (no kit cell of this function) | | | | | | | | | | |

## Against the kit cells that build the same function (typ, slew 0.0966 ns, load 0.0234 pF)

The kit has no one cell of these functions. Ours: worst arc from our benches on the kpex netlist.
Kit chain: from the kit's own typ Liberty (not simulated here): the first stage's worst arc into the
second stage's largest input capacitance, its output transition into the second stage, into the
common load; delays added. Evaluate edge: the LS NOR's output fall (one input rising).

| cell | area um2 | eval delay ps | kit chain | chain area um2 | chain eval delay ps (stage 1 + stage 2) | area ratio | delay ratio |
|---|---|---|---|---|---|---|---|
| rsm_nor6_ls2_x1 | 36.288 | 198.1 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.33 | 1.04 |
| rsm_nor6_ls2_x1 | 36.288 | 198.1 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.43 | 1.18 |
| rsm_nor6_ls2_x2 | 61.690 | 165.9 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 2.27 | 0.87 |
| rsm_nor6_ls2_x2 | 61.690 | 165.9 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 2.43 | 0.99 |
| rsm_nor6_ls3_x1 | 36.288 | 180.1 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.33 | 0.94 |
| rsm_nor6_ls3_x1 | 36.288 | 180.1 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.43 | 1.08 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.74 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.85 |

## Logical effort of the S = 1 NAND2 and NOR2

Delay (mean of the rise and fall 50 % delays, input slew 0.0966 ns, typ) against electrical fanout
h = C_load / C_in for h = 1, 2, 3, 4, 5, 6, least-squares line per input; g = slope / slope
of the reference inverter. The library has no inverter of its own, so the reference is the kit's
`sg13g2_inv_1` (Wp/Wn = 1.12/0.74 = 1.51, our sizing ratio is 1.505), extracted and simulated the same way.

| cell | input | C_in fF | slope ps/h | parasitic ps | g measured | g textbook |
|---|---|---|---|---|---|---|
| rsm_nand2_s1_x1 | A | 3.153 | 14.20 | 62.4 | 1.275 | 4/3 |
| rsm_nand2_s1_x1 | B | 3.288 | 14.95 | 56.4 | 1.342 | 4/3 |
| rsm_nor2_s1_x1 | A | 3.324 | 16.15 | 64.2 | 1.450 | 5/3 |
| rsm_nor2_s1_x1 | B | 3.508 | 17.16 | 58.2 | 1.540 | 5/3 |
| sg13g2_inv_1 | A | 4.097 | 11.14 | 48.1 | 1.000 | 1 |
| sg13g2_nand2_1 | A | 4.237 | 15.03 | 54.2 | 1.349 | 4/3 |
| sg13g2_nand2_1 | B | 4.083 | 14.38 | 58.1 | 1.290 | 4/3 |
| sg13g2_nor2_1 | A | 4.019 | 16.45 | 59.0 | 1.477 | 5/3 |
| sg13g2_nor2_1 | B | 4.179 | 17.26 | 55.2 | 1.549 | 5/3 |

## Time

Whole library (118 cells) at typ_1p20V_25C,slow_1p08V_125C, no cached results: extraction (unless the
note says it was cached) + operating points + transient benches, **435 s on 6 processes** (6 cores, x86_64; load average 0.6 at the start, 6.1 at the end (8-core machine shared with other sessions); extraction cached, not included).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 118 | typ_1p20V_25C,slow_1p08V_125C | 6 | 6 | 435 | 2512 | 2026-12-17 10:48 | load average 0.6 at the start, 6.1 at the end (8-core machine shared with other sessions); extraction cached, not included |

Target: the whole library at both corners in under 20 minutes on 2 cores: **met**: 1110 s on 2 cores, 2191 CPU-s, 2026-12-17 (`benches/char_time.py`, `benches/char_time.result.yaml`).
