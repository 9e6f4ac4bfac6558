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
| rsm_aoi21_hs2_x1 | ours | 9.072 | rise | 194.2 | 198.2 | 282.7 | 291.6 | 3.349 | 72.4 | 42.30 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.4 | 151.5 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs2_x2 | ours | 19.958 | rise | 132.1 | 110.0 | 190.5 | 167.1 | 6.540 | 144.9 | 50.85 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.3 | 122.9 | 118.8 | 87.5 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_hs3_x1 | ours | 9.072 | rise | 192.1 | 196.4 | 356.2 | 382.4 | 3.300 | 71.7 | 41.88 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.4 | 151.5 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs3_x2 | ours | 19.958 | rise | 130.0 | 108.4 | 235.3 | 218.8 | 6.444 | 143.5 | 50.02 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.3 | 122.9 | 118.8 | 87.5 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_ls2_x1 | ours | 9.072 | fall | 156.6 | 146.0 | 347.2 | 390.8 | 3.193 | 44.4 | 41.32 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls2_x2 | ours | 19.958 | fall | 106.7 | 79.9 | 224.9 | 219.2 | 6.222 | 88.8 | 48.97 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_ls3_x1 | ours | 9.072 | fall | 155.0 | 145.1 | 488.4 | 569.2 | 2.858 | 32.3 | 40.44 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls3_x2 | ours | 19.958 | fall | 105.4 | 79.2 | 307.8 | 317.7 | 5.572 | 64.6 | 47.25 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_s1_x1 | ours | 9.072 | fall | 161.4 | 148.7 | 203.3 | 205.0 | 4.228 | 76.8 | 44.08 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.4 | 151.5 | 213.2 | 218.7 | 4.200 | 75.8 | 43.46 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_s1_x2 | ours | 19.958 | fall | 114.6 | 82.6 | 141.0 | 117.1 | 8.297 | 153.5 | 54.45 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.8 | 87.5 | 145.3 | 122.9 | 8.225 | 151.5 | 52.70 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi22_hs2_x1 | ours | 12.701 | rise | 169.5 | 159.3 | 303.9 | 311.7 | 3.508 | 88.4 | 45.21 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs2_x2 | ours | 25.402 | rise | 123.1 | 95.2 | 215.1 | 191.6 | 6.853 | 176.9 | 57.93 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x1 | ours | 12.701 | rise | 167.6 | 157.5 | 383.3 | 407.9 | 3.290 | 86.3 | 44.68 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x2 | ours | 25.402 | rise | 121.1 | 93.6 | 266.6 | 249.8 | 6.416 | 172.6 | 56.81 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.7 | 176.6 | 161.0 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x1 | ours | 12.701 | fall | 155.4 | 139.6 | 291.1 | 309.4 | 3.279 | 59.3 | 43.36 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x2 | ours | 25.402 | fall | 113.2 | 83.9 | 199.2 | 183.5 | 6.368 | 118.6 | 54.03 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x1 | ours | 12.701 | fall | 150.8 | 135.8 | 402.1 | 447.2 | 2.916 | 44.8 | 42.02 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x2 | ours | 25.402 | fall | 108.7 | 80.5 | 266.2 | 261.7 | 5.646 | 89.5 | 51.33 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x1 | ours | 12.701 | fall | 169.6 | 151.2 | 177.8 | 166.3 | 4.392 | 98.4 | 47.44 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x2 | ours | 25.402 | fall | 127.5 | 95.0 | 131.5 | 102.4 | 8.598 | 196.8 | 62.53 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 161.0 | 183.6 | 174.7 | 4.716 | 91.4 | 46.07 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_nand2_hs2_x1 | ours | 7.258 | rise | 181.1 | 189.8 | 252.8 | 268.3 | 2.415 | 31.8 | 38.35 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2_x2 | ours | 7.258 | rise | 120.2 | 105.0 | 150.9 | 134.2 | 4.384 | 63.0 | 41.86 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs2c_x1 | ours | 12.701 | rise | 185.4 | 196.1 | 259.2 | 277.1 | 2.372 | 55578783.5 | 39.54 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2c_x2 | ours | 27.216 | rise | 127.0 | 111.8 | 168.8 | 154.8 | 4.614 | 111157566.9 | 45.70 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3_x1 | ours | 7.258 | rise | 179.0 | 188.4 | 316.2 | 351.5 | 2.198 | 30.4 | 37.92 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3_x2 | ours | 7.258 | rise | 117.5 | 103.1 | 208.3 | 206.4 | 3.805 | 58.5 | 40.74 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3c_x1 | ours | 12.701 | rise | 183.4 | 194.4 | 324.8 | 363.3 | 2.152 | 55578782.8 | 39.14 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.9 | 156.9 | 141.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3c_x2 | ours | 27.216 | rise | 125.1 | 110.3 | 205.8 | 202.2 | 4.177 | 111157565.5 | 44.88 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.2 | 110.9 | 81.0 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_ls2_x1 | ours | 7.258 | fall | 141.9 | 127.1 | 322.4 | 370.2 | 2.747 | 23.8 | 39.16 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2_x2 | ours | 14.515 | fall | 97.9 | 70.9 | 204.8 | 203.2 | 5.333 | 47.6 | 43.92 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls2c_x1 | ours | 12.701 | fall | 145.5 | 131.6 | 330.9 | 383.0 | 2.703 | 12634691.2 | 40.48 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2c_x2 | ours | 25.402 | fall | 102.5 | 75.8 | 216.0 | 219.3 | 5.278 | 25269382.4 | 47.29 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3_x1 | ours | 7.258 | fall | 141.8 | 127.0 | 326.6 | 375.5 | 2.738 | 23.5 | 39.14 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3_x2 | ours | 14.515 | fall | 97.8 | 70.9 | 207.1 | 206.1 | 5.314 | 47.0 | 43.90 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3c_x1 | ours | 12.701 | fall | 145.4 | 131.6 | 335.3 | 388.7 | 2.693 | 12634691.0 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3c_x2 | ours | 25.402 | fall | 102.4 | 75.8 | 218.5 | 222.5 | 5.259 | 25269382.0 | 47.26 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_s1_x1 | ours | 7.258 | fall | 144.9 | 129.4 | 189.3 | 196.6 | 3.288 | 38.4 | 40.07 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.9 | 141.9 | 123.3 | 108.9 | 4.238 | 58.6 | 40.47 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_s1_x2 | ours | 14.515 | fall | 100.8 | 72.6 | 128.6 | 109.4 | 6.424 | 76.9 | 45.61 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 81.0 | 90.2 | 65.2 | 8.138 | 116.5 | 46.45 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand3_hs2_x1 | ours | 9.072 | rise | 192.3 | 200.8 | 252.7 | 260.1 | 2.850 | 34.6 | 40.90 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs2_x2 | ours | 19.958 | rise | 133.0 | 115.5 | 166.7 | 142.6 | 5.539 | 69.1 | 48.28 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x1 | ours | 9.072 | rise | 186.2 | 195.7 | 359.2 | 396.1 | 2.415 | 32.0 | 39.60 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x2 | ours | 9.072 | rise | 125.2 | 110.6 | 208.7 | 200.4 | 4.383 | 65.1 | 44.40 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.3 | 215.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x1 | ours | 19.958 | fall | 159.3 | 136.1 | 215.0 | 215.3 | 4.429 | 37.2 | 45.97 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x2 | ours | 21.773 | fall | 106.8 | 74.7 | 183.3 | 165.1 | 7.912 | 64.2 | 54.39 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x1 | ours | 19.958 | fall | 159.3 | 136.1 | 215.0 | 215.3 | 4.429 | 37.2 | 45.97 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x2 | ours | 21.773 | fall | 106.8 | 74.7 | 183.3 | 165.1 | 7.912 | 64.2 | 54.39 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x1 | ours | 19.958 | fall | 159.4 | 136.2 | 212.6 | 212.3 | 4.448 | 37.8 | 46.01 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x2 | ours | 21.773 | fall | 108.5 | 75.9 | 149.5 | 127.2 | 8.485 | 81.9 | 55.44 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.3 | 215.2 | 129.3 | 116.2 | 4.236 | 60.4 | 43.48 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand4_hs2_x1 | ours | 12.701 | rise | 208.4 | 217.4 | 260.8 | 258.9 | 3.286 | 35.9 | 44.75 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs2_x2 | ours | 25.402 | rise | 148.9 | 132.7 | 179.6 | 146.5 | 6.432 | 71.9 | 56.50 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x1 | ours | 12.701 | rise | 197.9 | 208.5 | 370.8 | 397.4 | 2.707 | 33.4 | 42.52 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x2 | ours | 25.402 | rise | 138.5 | 123.6 | 243.3 | 222.5 | 5.266 | 66.7 | 51.89 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.7 | 289.9 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x1 | ours | 25.402 | fall | 170.6 | 138.0 | 247.0 | 245.5 | 5.323 | 37.9 | 53.45 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x2 | ours | 39.917 | fall | 125.4 | 82.1 | 181.3 | 156.2 | 10.501 | 75.9 | 70.88 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x1 | ours | 25.402 | fall | 170.6 | 138.0 | 247.0 | 245.5 | 5.323 | 37.9 | 53.45 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x2 | ours | 39.917 | fall | 125.4 | 82.1 | 181.3 | 156.2 | 10.501 | 75.9 | 70.88 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x1 | ours | 25.402 | fall | 170.7 | 138.1 | 244.0 | 242.1 | 5.342 | 38.5 | 53.50 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x2 | ours | 39.917 | fall | 125.6 | 82.2 | 179.3 | 154.1 | 10.539 | 77.1 | 70.98 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.7 | 289.9 | 133.7 | 121.7 | 4.294 | 61.9 | 45.80 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nor2_hs2_x1 | ours | 7.258 | rise | 185.1 | 194.2 | 205.3 | 204.1 | 3.292 | 50.3 | 40.28 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2_x2 | ours | 14.515 | rise | 121.7 | 105.4 | 139.4 | 114.2 | 6.442 | 100.6 | 46.15 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs2c_x1 | ours | 12.701 | rise | 189.4 | 200.0 | 209.4 | 210.0 | 3.251 | 16656196.2 | 41.41 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2c_x2 | ours | 27.216 | rise | 127.6 | 112.7 | 145.1 | 122.0 | 6.384 | 33312542.3 | 49.20 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3_x1 | ours | 7.258 | rise | 185.1 | 194.2 | 205.3 | 204.1 | 3.292 | 50.3 | 40.28 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3_x2 | ours | 14.515 | rise | 121.7 | 105.4 | 139.4 | 114.2 | 6.442 | 100.6 | 46.15 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3c_x1 | ours | 12.701 | rise | 189.4 | 200.0 | 209.4 | 210.0 | 3.251 | 16656196.2 | 41.41 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.2 | 210.2 | 109.5 | 81.9 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3c_x2 | ours | 27.216 | rise | 127.6 | 112.7 | 145.1 | 122.0 | 6.384 | 33312542.3 | 49.20 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.8 | 114.7 | 83.4 | 51.1 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2_x1 | ours | 7.258 | fall | 159.7 | 149.4 | 318.5 | 372.2 | 2.415 | 29.7 | 38.42 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2_x2 | ours | 7.258 | fall | 106.3 | 78.1 | 193.1 | 201.5 | 4.382 | 58.0 | 42.04 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2c_x1 | ours | 12.701 | fall | 163.9 | 154.9 | 328.2 | 386.0 | 2.381 | 37937174.8 | 39.82 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2c_x2 | ours | 25.402 | fall | 115.8 | 89.7 | 207.5 | 217.5 | 4.617 | 75874259.5 | 46.49 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3_x1 | ours | 7.258 | fall | 156.7 | 147.0 | 447.0 | 541.7 | 2.053 | 21.3 | 37.66 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3_x2 | ours | 7.258 | fall | 103.6 | 76.3 | 262.5 | 293.3 | 3.655 | 43.6 | 40.58 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3c_x1 | ours | 12.701 | fall | 160.9 | 152.6 | 461.1 | 562.4 | 2.011 | 37937169.5 | 39.05 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3c_x2 | ours | 25.402 | fall | 112.9 | 87.5 | 282.6 | 314.3 | 3.890 | 75874249.0 | 44.95 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_s1_x1 | ours | 7.258 | fall | 168.4 | 156.0 | 186.8 | 195.5 | 3.508 | 51.7 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.2 | 210.2 | 4.179 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_s1_x2 | ours | 14.515 | fall | 118.0 | 88.1 | 123.2 | 106.6 | 6.875 | 103.3 | 46.77 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.8 | 114.7 | 8.086 | 107.9 | 47.25 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor3_hs2_x1 | ours | 19.958 | rise | 210.9 | 209.6 | 142.9 | 120.5 | 5.330 | 75.7 | 48.66 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.1 | 330.1 | 111.7 | 84.6 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs2_x2 | ours | 21.773 | rise | 140.1 | 117.9 | 126.3 | 95.0 | 9.617 | 145.6 | 59.31 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.2 | 87.4 | 55.3 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_hs3_x1 | ours | 19.958 | rise | 210.9 | 209.6 | 142.9 | 120.5 | 5.330 | 75.7 | 48.66 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.1 | 330.1 | 111.7 | 84.6 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs3_x2 | ours | 21.773 | rise | 140.1 | 117.9 | 126.3 | 95.0 | 9.617 | 145.6 | 59.31 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.2 | 87.4 | 55.3 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_ls2_x1 | ours | 9.072 | fall | 170.4 | 159.8 | 339.8 | 389.1 | 2.961 | 38.8 | 41.49 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls2_x2 | ours | 19.958 | fall | 120.6 | 93.0 | 214.8 | 213.3 | 5.765 | 77.7 | 49.52 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_ls3_x1 | ours | 9.072 | fall | 164.2 | 154.5 | 473.4 | 566.0 | 2.416 | 27.7 | 39.85 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls3_x2 | ours | 9.072 | fall | 110.1 | 82.5 | 284.4 | 311.0 | 4.380 | 54.3 | 44.92 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_s1_x1 | ours | 19.958 | fall | 142.9 | 120.5 | 210.9 | 209.6 | 5.330 | 75.7 | 48.66 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.1 | 330.1 | 4.183 | 50.9 | 44.19 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_s1_x2 | ours | 21.773 | fall | 126.3 | 95.0 | 140.1 | 117.9 | 9.617 | 145.6 | 59.31 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.2 | 8.124 | 101.0 | 53.57 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor6_ls2_x1 | ours | 32.659 | fall | 159.4 | 147.1 | 455.7 | 479.4 | 5.545 | 62.0 | 60.99 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls2_x2 | ours | 76.205 | fall | 123.4 | 101.0 | 333.7 | 303.7 | 10.775 | 124.0 | 91.24 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x1 | ours | 32.659 | fall | 147.2 | 133.8 | 610.6 | 679.8 | 4.452 | 41.9 | 54.63 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x2 | ours | 32.659 | fall | 141.4 | 122.9 | 387.5 | 388.3 | 7.069 | 82.0 | 68.91 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai21_hs2_x1 | ours | 9.072 | rise | 192.6 | 200.6 | 280.1 | 285.8 | 3.452 | 58.4 | 41.84 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs2_x2 | ours | 19.958 | rise | 130.7 | 113.1 | 189.2 | 163.0 | 6.809 | 116.8 | 50.21 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x1 | ours | 9.072 | rise | 189.9 | 198.6 | 351.3 | 374.6 | 3.242 | 56.7 | 41.31 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x2 | ours | 19.958 | rise | 128.2 | 111.1 | 232.2 | 213.1 | 6.391 | 113.4 | 49.20 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.4 | 169.1 | 152.0 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x1 | ours | 9.072 | fall | 150.6 | 130.9 | 350.5 | 396.7 | 3.205 | 39.8 | 41.51 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x2 | ours | 19.958 | fall | 107.1 | 73.1 | 227.1 | 223.7 | 6.244 | 79.7 | 49.23 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x1 | ours | 9.072 | fall | 148.0 | 129.1 | 495.4 | 579.2 | 2.839 | 33.4 | 40.78 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x2 | ours | 19.958 | fall | 104.7 | 71.4 | 313.2 | 325.3 | 5.516 | 66.7 | 47.82 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x1 | ours | 9.072 | fall | 159.1 | 137.7 | 203.4 | 209.1 | 4.306 | 66.4 | 43.98 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x2 | ours | 19.958 | fall | 115.8 | 79.7 | 141.0 | 120.8 | 8.474 | 132.9 | 54.38 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.4 | 4.585 | 69.2 | 44.10 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai22_hs2_x1 | ours | 12.701 | rise | 198.5 | 207.9 | 289.6 | 294.2 | 3.507 | 88.9 | 43.32 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs2_x2 | ours | 25.402 | rise | 138.5 | 122.9 | 201.6 | 175.9 | 6.835 | 177.9 | 54.33 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x1 | ours | 12.701 | rise | 195.1 | 205.1 | 362.3 | 384.9 | 3.288 | 87.0 | 42.62 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x2 | ours | 25.402 | rise | 135.2 | 120.3 | 246.7 | 228.8 | 6.398 | 173.9 | 52.91 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x1 | ours | 12.701 | fall | 156.6 | 135.4 | 366.5 | 415.1 | 3.279 | 59.1 | 43.41 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x2 | ours | 25.402 | fall | 114.3 | 80.2 | 246.8 | 247.8 | 6.371 | 118.3 | 54.17 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x1 | ours | 12.701 | fall | 153.4 | 132.8 | 516.8 | 602.8 | 2.913 | 44.4 | 42.44 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x2 | ours | 25.402 | fall | 111.3 | 77.8 | 340.4 | 357.0 | 5.656 | 88.9 | 52.29 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x1 | ours | 12.701 | fall | 166.0 | 143.1 | 212.3 | 219.8 | 4.389 | 98.3 | 46.17 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x2 | ours | 25.402 | fall | 124.2 | 87.6 | 152.4 | 135.1 | 8.599 | 196.5 | 60.18 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x1 | ours | 16.330 | rise | 188.3 | 197.5 | 273.2 | 289.7 | 6.444 | 108.8 | 48.76 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x2 | ours | 32.659 | rise | 127.9 | 112.0 | 183.5 | 169.0 | 12.664 | 217.6 | 63.17 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x1 | ours | 16.330 | rise | 186.8 | 196.4 | 343.7 | 378.9 | 6.227 | 107.1 | 48.45 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x2 | ours | 32.659 | rise | 126.4 | 110.9 | 226.1 | 219.7 | 12.230 | 214.1 | 62.56 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x1 | ours | 16.330 | fall | 166.5 | 156.0 | 342.0 | 397.1 | 5.286 | 63.4 | 40.48 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x2 | ours | 32.659 | fall | 117.5 | 90.1 | 221.0 | 228.8 | 10.338 | 126.7 | 47.88 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x1 | ours | 16.330 | fall | 161.8 | 152.0 | 481.9 | 575.8 | 4.927 | 52.8 | 39.86 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x2 | ours | 32.659 | fall | 112.9 | 86.4 | 303.4 | 328.3 | 9.611 | 105.6 | 46.72 |
| ↳ (no kit cell of this function) | | | | | | | | | | |

## Against the kit cells that build the same function (typ, slew 0.0966 ns, load 0.0234 pF)

The kit has no one cell of these functions. Ours: worst arc from our benches on the kpex netlist.
Kit chain: from the kit's own typ Liberty (not simulated here): the first stage's worst arc into the
second stage's largest input capacitance, its output transition into the second stage, into the
common load; delays added. Evaluate edge: the LS NOR's output fall (one input rising).

| cell | area um2 | eval delay ps | kit chain | chain area um2 | chain eval delay ps (stage 1 + stage 2) | area ratio | delay ratio |
|---|---|---|---|---|---|---|---|
| rsm_nor6_ls2_x1 | 32.659 | 159.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.83 |
| rsm_nor6_ls2_x1 | 32.659 | 159.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.95 |
| rsm_nor6_ls2_x2 | 76.205 | 123.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 2.80 | 0.65 |
| rsm_nor6_ls2_x2 | 76.205 | 123.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 3.00 | 0.74 |
| rsm_nor6_ls3_x1 | 32.659 | 147.2 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.77 |
| rsm_nor6_ls3_x1 | 32.659 | 147.2 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.88 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_and2_1 (the same function (NOR6); output falls) | 27.216 | 191.3 (63.6 + 127.7) | 1.20 | 0.74 |
| rsm_nor6_ls3_x2 | 32.659 | 141.4 | sg13g2_nor3_1 x2 + sg13g2_nand2_1 (the issue's alternative; it computes OR6, the complement; output rises) | 25.402 | 167.2 (64.9 + 102.3) | 1.29 | 0.85 |

**Clocked cells without a clock arc (16):** rsm_nand2_hs2c_x1, rsm_nand2_hs2c_x2, rsm_nand2_hs3c_x1, rsm_nand2_hs3c_x2, rsm_nand2_ls2c_x1, rsm_nand2_ls2c_x2, rsm_nand2_ls3c_x1, rsm_nand2_ls3c_x2, rsm_nor2_hs2c_x1, rsm_nor2_hs2c_x2, rsm_nor2_hs3c_x1, rsm_nor2_hs3c_x2, rsm_nor2_ls2c_x1, rsm_nor2_ls2c_x2, rsm_nor2_ls3c_x1, rsm_nor2_ls3c_x2. In every state in which the
clock changes the output, the extracted netlist's operating point is a contention state (precharge
fighting the evaluation network: output not at a rail, supply current > 1000 x the median leakage),
so no CLK/CLKN -> output arc is characterised; their data arcs are (clock in the evaluate state).
With the data inputs at their reset values the output is already at its precharge rail (the static
network holds it there), so the clock edge alone moves nothing; it only speeds the data inputs' own
reset edge when both switch together, a two-input event a one-input NLDM arc cannot state. Measured
(rsm_nand2_ls2c_x1, extracted, 0.0966 ns, 0.0234 pF): CLK falling with A = B = 1 leaves Y at 0.180 V
(typ; 0.169 V slow) drawing 84 uA (typ; 50 uA slow); A falling alone resets Y in 331 ps (typ; 511 ps
slow), A and CLK falling together in 178 ps (typ; 255 ps slow); CLK falling with A = B = 0: Y stays
at VDD. See README, Views and characterisation.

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
note says it was cached) + operating points + transient benches, **387 s on 6 processes** (6 cores, x86_64; load average 3.2 at the start, 6.2 at the end (8-core machine shared with other sessions); extraction included).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 4 | typ_1p20V_25C,slow_1p08V_125C | 4 | 4 | 429 | 1612 | 2026-12-16 23:44 | load average 4.5 at the start, 5.7 at the end (8-core machine shared with other sessions); extraction included |
| 118 | typ_1p20V_25C,slow_1p08V_125C | 6 | 6 | 387 | 2220 | 2026-12-16 23:34 | load average 3.2 at the start, 6.2 at the end (8-core machine shared with other sessions); extraction included |

Target: the whole library at both corners in under 20 minutes on 2 cores: **met**: 1058 s on 2 cores, 2072 CPU-s, 2026-12-16 (`benches/char_time.py`, `benches/char_time.result.yaml`).
