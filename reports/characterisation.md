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
| rsm_aoi21_hs2_x1 | ours | 9.072 | rise | 194.2 | 198.3 | 282.7 | 292.0 | 3.359 | 72.4 | 42.34 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.3 | 151.4 | 4.193 | 75.8 | 43.48 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs2_x2 | ours | 19.958 | rise | 132.1 | 109.9 | 190.5 | 167.4 | 6.540 | 144.9 | 50.90 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.4 | 122.9 | 118.7 | 87.5 | 8.226 | 151.5 | 52.71 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_hs3_x1 | ours | 9.072 | rise | 192.0 | 196.8 | 356.1 | 382.9 | 3.302 | 71.7 | 41.92 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | rise | 213.2 | 218.7 | 167.3 | 151.4 | 4.193 | 75.8 | 43.48 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | rise | 219.6 | 219.3 | 176.3 | 155.4 | 3.049 | 114.5 | — |
| rsm_aoi21_hs3_x2 | ours | 19.958 | rise | 130.0 | 108.5 | 235.3 | 219.1 | 6.437 | 143.5 | 50.03 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | rise | 145.4 | 122.9 | 118.7 | 87.5 | 8.226 | 151.5 | 52.71 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | rise | 218.8 | 218.3 | 175.7 | 154.9 | 6.080 | 228.9 | — |
| rsm_aoi21_ls2_x1 | ours | 9.072 | fall | 156.5 | 145.9 | 347.3 | 390.5 | 3.177 | 44.4 | 41.34 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.3 | 151.4 | 213.2 | 218.7 | 4.193 | 75.8 | 43.48 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls2_x2 | ours | 19.958 | fall | 106.8 | 79.7 | 224.9 | 219.1 | 6.220 | 88.8 | 48.98 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.7 | 87.5 | 145.4 | 122.9 | 8.226 | 151.5 | 52.71 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_ls3_x1 | ours | 9.072 | fall | 154.9 | 145.0 | 488.5 | 569.1 | 2.854 | 32.3 | 40.45 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.3 | 151.4 | 213.2 | 218.7 | 4.193 | 75.8 | 43.48 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_ls3_x2 | ours | 19.958 | fall | 105.4 | 79.3 | 307.8 | 317.8 | 5.575 | 64.6 | 47.25 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.7 | 87.5 | 145.4 | 122.9 | 8.226 | 151.5 | 52.71 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi21_s1_x1 | ours | 9.072 | fall | 161.2 | 148.5 | 203.2 | 205.1 | 4.232 | 76.8 | 44.09 |
| ↳ sg13g2_a21oi_1 | kit (ours) | 9.072 | fall | 167.3 | 151.4 | 213.2 | 218.7 | 4.193 | 75.8 | 43.48 |
| ↳ sg13g2_a21oi_1 | kit (lib) | 9.072 | fall | 176.3 | 155.4 | 219.6 | 219.3 | 3.049 | 114.5 | — |
| rsm_aoi21_s1_x2 | ours | 19.958 | fall | 114.6 | 82.6 | 141.0 | 117.1 | 8.293 | 153.5 | 54.48 |
| ↳ sg13g2_a21oi_2 | kit (ours) | 14.515 | fall | 118.7 | 87.5 | 145.4 | 122.9 | 8.226 | 151.5 | 52.71 |
| ↳ sg13g2_a21oi_2 | kit (lib) | 14.515 | fall | 175.7 | 154.9 | 218.8 | 218.3 | 6.080 | 228.9 | — |
| rsm_aoi22_hs2_x1 | ours | 12.701 | rise | 169.5 | 159.5 | 303.9 | 312.4 | 3.512 | 88.4 | 45.25 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.8 | 176.6 | 160.9 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs2_x2 | ours | 25.402 | rise | 123.1 | 95.3 | 215.1 | 191.7 | 6.859 | 176.9 | 57.98 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.8 | 176.6 | 160.9 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x1 | ours | 12.701 | rise | 167.5 | 157.6 | 383.3 | 408.2 | 3.293 | 86.3 | 44.69 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.8 | 176.6 | 160.9 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_hs3_x2 | ours | 25.402 | rise | 121.0 | 93.8 | 266.6 | 250.1 | 6.422 | 172.6 | 56.88 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | rise | 183.6 | 174.8 | 176.6 | 160.9 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | rise | 226.0 | 232.9 | 181.7 | 161.0 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x1 | ours | 12.701 | fall | 155.4 | 139.7 | 291.1 | 309.4 | 3.274 | 59.3 | 43.38 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls2_x2 | ours | 25.402 | fall | 113.2 | 84.0 | 199.2 | 183.7 | 6.378 | 118.6 | 54.06 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x1 | ours | 12.701 | fall | 150.8 | 136.0 | 402.1 | 447.6 | 2.900 | 44.8 | 42.03 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_ls3_x2 | ours | 25.402 | fall | 108.6 | 80.5 | 266.1 | 262.0 | 5.649 | 89.5 | 51.36 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x1 | ours | 12.701 | fall | 169.6 | 151.2 | 177.8 | 166.3 | 4.387 | 98.4 | 47.45 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_aoi22_s1_x2 | ours | 25.402 | fall | 127.5 | 95.0 | 131.5 | 102.6 | 8.605 | 196.8 | 62.56 |
| ↳ sg13g2_a22oi_1 | kit (ours) | 10.849 | fall | 176.6 | 160.9 | 183.6 | 174.8 | 4.722 | 91.4 | 46.08 |
| ↳ sg13g2_a22oi_1 | kit (lib) | 10.849 | fall | 181.7 | 161.0 | 226.0 | 232.9 | 3.104 | 138.9 | — |
| rsm_nand2_hs2_x1 | ours | 7.258 | rise | 181.1 | 189.9 | 252.5 | 268.7 | 2.405 | 31.8 | 38.37 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.8 | 156.8 | 141.7 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2_x2 | ours | 7.258 | rise | 120.2 | 105.1 | 150.8 | 134.4 | 4.386 | 63.0 | 41.88 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.1 | 110.9 | 80.8 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs2c_x1 | ours | 12.701 | rise | 185.4 | 195.9 | 258.8 | 277.3 | 2.369 | 55578783.5 | 39.56 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.8 | 156.8 | 141.7 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs2c_x2 | ours | 27.216 | rise | 127.0 | 111.8 | 168.6 | 154.7 | 4.615 | 111157566.9 | 45.72 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.1 | 110.9 | 80.8 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3_x1 | ours | 7.258 | rise | 179.0 | 188.5 | 315.9 | 351.7 | 2.189 | 30.4 | 37.94 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.8 | 156.8 | 141.7 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3_x2 | ours | 7.258 | rise | 117.5 | 102.9 | 208.2 | 206.6 | 3.804 | 58.5 | 40.75 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.1 | 110.9 | 80.8 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_hs3c_x1 | ours | 12.701 | rise | 183.4 | 194.5 | 324.3 | 363.4 | 2.148 | 55578782.8 | 39.16 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | rise | 123.3 | 108.8 | 156.8 | 141.7 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | rise | 133.5 | 115.4 | 165.6 | 146.4 | 2.978 | 81.2 | — |
| rsm_nand2_hs3c_x2 | ours | 27.216 | rise | 125.1 | 110.3 | 205.7 | 202.3 | 4.178 | 111157565.5 | 44.90 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | rise | 90.2 | 65.1 | 110.9 | 80.8 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | rise | 133.5 | 115.5 | 170.2 | 151.7 | 5.713 | 160.6 | — |
| rsm_nand2_ls2_x1 | ours | 7.258 | fall | 141.7 | 127.1 | 322.4 | 370.9 | 2.742 | 23.8 | 39.18 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.8 | 141.7 | 123.3 | 108.8 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2_x2 | ours | 14.515 | fall | 97.9 | 70.8 | 204.8 | 203.5 | 5.345 | 47.6 | 43.93 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 80.8 | 90.2 | 65.1 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls2c_x1 | ours | 12.701 | fall | 145.3 | 131.7 | 331.0 | 383.2 | 2.691 | 12634691.2 | 40.51 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.8 | 141.7 | 123.3 | 108.8 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls2c_x2 | ours | 25.402 | fall | 102.4 | 75.8 | 216.0 | 219.5 | 5.279 | 25269382.4 | 47.31 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 80.8 | 90.2 | 65.1 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3_x1 | ours | 7.258 | fall | 141.7 | 127.1 | 326.6 | 375.5 | 2.738 | 23.5 | 39.17 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.8 | 141.7 | 123.3 | 108.8 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3_x2 | ours | 14.515 | fall | 97.8 | 70.8 | 207.2 | 206.4 | 5.329 | 47.0 | 43.91 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 80.8 | 90.2 | 65.1 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_ls3c_x1 | ours | 12.701 | fall | 145.3 | 131.7 | 335.4 | 388.7 | 2.693 | 12634691.0 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.8 | 141.7 | 123.3 | 108.8 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_ls3c_x2 | ours | 25.402 | fall | 102.4 | 75.8 | 218.5 | 222.6 | 5.261 | 25269382.0 | 47.29 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 80.8 | 90.2 | 65.1 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand2_s1_x1 | ours | 7.258 | fall | 144.9 | 129.6 | 189.3 | 196.6 | 3.287 | 38.4 | 40.10 |
| ↳ sg13g2_nand2_1 | kit (ours) | 7.258 | fall | 156.8 | 141.7 | 123.3 | 108.8 | 4.239 | 58.6 | 40.49 |
| ↳ sg13g2_nand2_1 | kit (lib) | 7.258 | fall | 165.6 | 146.4 | 133.5 | 115.4 | 2.978 | 81.2 | — |
| rsm_nand2_s1_x2 | ours | 14.515 | fall | 100.7 | 72.6 | 128.6 | 109.5 | 6.423 | 76.9 | 45.63 |
| ↳ sg13g2_nand2_2 | kit (ours) | 10.886 | fall | 110.9 | 80.8 | 90.2 | 65.1 | 8.133 | 116.5 | 46.48 |
| ↳ sg13g2_nand2_2 | kit (lib) | 10.886 | fall | 170.2 | 151.7 | 133.5 | 115.5 | 5.713 | 160.6 | — |
| rsm_nand3_hs2_x1 | ours | 9.072 | rise | 192.3 | 201.0 | 252.6 | 260.3 | 2.849 | 34.6 | 40.93 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.2 | 215.6 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs2_x2 | ours | 19.958 | rise | 133.0 | 115.6 | 166.7 | 142.6 | 5.543 | 69.1 | 48.30 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.2 | 215.6 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x1 | ours | 9.072 | rise | 186.2 | 195.6 | 359.0 | 396.2 | 2.413 | 32.0 | 39.61 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.2 | 215.6 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_hs3_x2 | ours | 9.072 | rise | 125.1 | 110.6 | 208.6 | 200.5 | 4.386 | 65.1 | 44.43 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | rise | 129.3 | 116.2 | 220.2 | 215.6 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | rise | 139.6 | 121.4 | 223.8 | 213.6 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x1 | ours | 19.958 | fall | 159.2 | 136.1 | 215.0 | 215.5 | 4.437 | 37.2 | 45.99 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls2_x2 | ours | 21.773 | fall | 106.8 | 74.7 | 183.3 | 165.3 | 7.921 | 64.2 | 54.40 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x1 | ours | 19.958 | fall | 159.2 | 136.1 | 215.0 | 215.5 | 4.437 | 37.2 | 45.99 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_ls3_x2 | ours | 21.773 | fall | 106.8 | 74.7 | 183.3 | 165.3 | 7.921 | 64.2 | 54.40 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x1 | ours | 19.958 | fall | 159.3 | 136.2 | 212.6 | 212.3 | 4.456 | 37.8 | 46.03 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand3_s1_x2 | ours | 21.773 | fall | 108.4 | 76.0 | 149.5 | 127.4 | 8.487 | 81.9 | 55.47 |
| ↳ sg13g2_nand3_1 | kit (ours) | 9.072 | fall | 220.2 | 215.6 | 129.3 | 116.2 | 4.237 | 60.4 | 43.50 |
| ↳ sg13g2_nand3_1 | kit (lib) | 9.072 | fall | 223.8 | 213.6 | 139.6 | 121.4 | 3.009 | 87.2 | — |
| rsm_nand4_hs2_x1 | ours | 12.701 | rise | 208.4 | 217.4 | 260.7 | 259.3 | 3.288 | 35.9 | 44.77 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.6 | 290.0 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs2_x2 | ours | 25.402 | rise | 148.9 | 132.8 | 179.6 | 146.6 | 6.435 | 71.9 | 56.51 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.6 | 290.0 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x1 | ours | 12.701 | rise | 198.0 | 208.6 | 370.6 | 397.7 | 2.702 | 33.4 | 42.54 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.6 | 290.0 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_hs3_x2 | ours | 25.402 | rise | 138.5 | 123.7 | 243.2 | 222.7 | 5.268 | 66.7 | 51.90 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | rise | 133.7 | 121.7 | 289.6 | 290.0 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | rise | 144.0 | 126.2 | 290.0 | 284.5 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x1 | ours | 25.402 | fall | 170.5 | 138.0 | 247.0 | 245.7 | 5.311 | 37.9 | 53.48 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls2_x2 | ours | 39.917 | fall | 125.4 | 82.1 | 181.3 | 156.4 | 10.505 | 75.9 | 70.92 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x1 | ours | 25.402 | fall | 170.5 | 138.0 | 247.0 | 245.7 | 5.311 | 37.9 | 53.48 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_ls3_x2 | ours | 39.917 | fall | 125.4 | 82.1 | 181.3 | 156.4 | 10.505 | 75.9 | 70.92 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x1 | ours | 25.402 | fall | 170.7 | 138.3 | 244.0 | 242.4 | 5.330 | 38.5 | 53.53 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nand4_s1_x2 | ours | 39.917 | fall | 125.6 | 82.3 | 179.3 | 154.3 | 10.513 | 77.1 | 71.02 |
| ↳ sg13g2_nand4_1 | kit (ours) | 10.886 | fall | 289.6 | 290.0 | 133.7 | 121.7 | 4.290 | 61.9 | 45.84 |
| ↳ sg13g2_nand4_1 | kit (lib) | 10.886 | fall | 290.0 | 284.5 | 144.0 | 126.2 | 3.029 | 91.6 | — |
| rsm_nor2_hs2_x1 | ours | 7.258 | rise | 184.9 | 194.3 | 205.3 | 204.2 | 3.285 | 50.3 | 40.29 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.0 | 210.4 | 109.5 | 81.9 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2_x2 | ours | 14.515 | rise | 121.7 | 105.2 | 139.4 | 114.1 | 6.445 | 100.6 | 46.15 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.7 | 114.6 | 83.4 | 51.1 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs2c_x1 | ours | 12.701 | rise | 189.3 | 199.8 | 209.4 | 210.1 | 3.246 | 16656196.2 | 41.43 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.0 | 210.4 | 109.5 | 81.9 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs2c_x2 | ours | 27.216 | rise | 127.5 | 112.6 | 145.1 | 122.0 | 6.380 | 33312542.3 | 49.25 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.7 | 114.6 | 83.4 | 51.1 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3_x1 | ours | 7.258 | rise | 184.9 | 194.3 | 205.3 | 204.2 | 3.285 | 50.3 | 40.29 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.0 | 210.4 | 109.5 | 81.9 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3_x2 | ours | 14.515 | rise | 121.7 | 105.2 | 139.4 | 114.1 | 6.445 | 100.6 | 46.15 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.7 | 114.6 | 83.4 | 51.1 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_hs3c_x1 | ours | 12.701 | rise | 189.3 | 199.8 | 209.4 | 210.1 | 3.246 | 16656196.2 | 41.43 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | rise | 199.0 | 210.4 | 109.5 | 81.9 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | rise | 204.0 | 209.5 | 123.2 | 93.2 | 3.041 | 82.9 | — |
| rsm_nor2_hs3c_x2 | ours | 27.216 | rise | 127.5 | 112.6 | 145.1 | 122.0 | 6.380 | 33312542.3 | 49.25 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | rise | 131.7 | 114.6 | 83.4 | 51.1 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | rise | 136.9 | 120.2 | 92.0 | 62.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2_x1 | ours | 7.258 | fall | 159.7 | 149.3 | 318.2 | 372.0 | 2.420 | 29.7 | 38.44 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.0 | 210.4 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2_x2 | ours | 7.258 | fall | 106.3 | 78.1 | 193.1 | 201.2 | 4.386 | 58.0 | 42.05 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.7 | 114.6 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls2c_x1 | ours | 12.701 | fall | 163.9 | 154.8 | 328.1 | 385.8 | 2.386 | 37937174.8 | 39.83 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.0 | 210.4 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls2c_x2 | ours | 25.402 | fall | 115.8 | 89.8 | 207.3 | 217.6 | 4.626 | 75874259.5 | 46.51 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.7 | 114.6 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3_x1 | ours | 7.258 | fall | 156.7 | 147.0 | 446.5 | 542.1 | 2.053 | 21.3 | 37.67 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.0 | 210.4 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3_x2 | ours | 7.258 | fall | 103.6 | 76.4 | 262.3 | 292.9 | 3.658 | 43.6 | 40.60 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.7 | 114.6 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_ls3c_x1 | ours | 12.701 | fall | 160.9 | 152.5 | 460.7 | 562.7 | 2.009 | 37937169.5 | 39.06 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.0 | 210.4 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_ls3c_x2 | ours | 25.402 | fall | 112.9 | 87.6 | 282.4 | 314.1 | 3.890 | 75874249.0 | 44.97 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.7 | 114.6 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor2_s1_x1 | ours | 7.258 | fall | 168.4 | 156.0 | 186.6 | 195.3 | 3.504 | 51.7 | 40.64 |
| ↳ sg13g2_nor2_1 | kit (ours) | 7.258 | fall | 109.5 | 81.9 | 199.0 | 210.4 | 4.185 | 54.0 | 40.62 |
| ↳ sg13g2_nor2_1 | kit (lib) | 7.258 | fall | 123.2 | 93.2 | 204.0 | 209.5 | 3.041 | 82.9 | — |
| rsm_nor2_s1_x2 | ours | 14.515 | fall | 118.0 | 88.2 | 123.2 | 106.4 | 6.878 | 103.3 | 46.78 |
| ↳ sg13g2_nor2_2 | kit (ours) | 10.886 | fall | 83.4 | 51.1 | 131.7 | 114.6 | 8.094 | 107.9 | 47.28 |
| ↳ sg13g2_nor2_2 | kit (lib) | 10.886 | fall | 92.0 | 62.2 | 136.9 | 120.2 | 5.803 | 165.9 | — |
| rsm_nor3_hs2_x1 | ours | 19.958 | rise | 210.9 | 209.6 | 142.9 | 120.7 | 5.328 | 75.7 | 48.67 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.0 | 330.2 | 111.7 | 84.6 | 4.174 | 50.9 | 44.21 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs2_x2 | ours | 21.773 | rise | 140.1 | 118.0 | 126.2 | 95.2 | 9.619 | 145.6 | 59.35 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.4 | 87.4 | 55.3 | 8.115 | 101.0 | 53.61 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_hs3_x1 | ours | 19.958 | rise | 210.9 | 209.6 | 142.9 | 120.7 | 5.328 | 75.7 | 48.67 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | rise | 299.0 | 330.2 | 111.7 | 84.6 | 4.174 | 50.9 | 44.21 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | rise | 303.0 | 323.8 | 125.7 | 95.2 | 3.022 | 95.1 | — |
| rsm_nor3_hs3_x2 | ours | 21.773 | rise | 140.1 | 118.0 | 126.2 | 95.2 | 9.619 | 145.6 | 59.35 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | rise | 193.3 | 183.4 | 87.4 | 55.3 | 8.115 | 101.0 | 53.61 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | rise | 301.9 | 321.9 | 128.3 | 97.8 | 5.760 | 185.7 | — |
| rsm_nor3_ls2_x1 | ours | 9.072 | fall | 170.4 | 159.9 | 339.6 | 389.7 | 2.959 | 38.8 | 41.50 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.0 | 330.2 | 4.174 | 50.9 | 44.21 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls2_x2 | ours | 19.958 | fall | 120.5 | 93.1 | 214.8 | 213.5 | 5.750 | 77.7 | 49.55 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.4 | 8.115 | 101.0 | 53.61 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_ls3_x1 | ours | 9.072 | fall | 164.2 | 154.5 | 473.2 | 566.4 | 2.413 | 27.7 | 39.86 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.0 | 330.2 | 4.174 | 50.9 | 44.21 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_ls3_x2 | ours | 9.072 | fall | 110.1 | 82.4 | 284.3 | 311.0 | 4.383 | 54.3 | 44.94 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.4 | 8.115 | 101.0 | 53.61 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor3_s1_x1 | ours | 19.958 | fall | 142.9 | 120.7 | 210.9 | 209.6 | 5.328 | 75.7 | 48.67 |
| ↳ sg13g2_nor3_1 | kit (ours) | 9.072 | fall | 111.7 | 84.6 | 299.0 | 330.2 | 4.174 | 50.9 | 44.21 |
| ↳ sg13g2_nor3_1 | kit (lib) | 9.072 | fall | 125.7 | 95.2 | 303.0 | 323.8 | 3.022 | 95.1 | — |
| rsm_nor3_s1_x2 | ours | 21.773 | fall | 126.2 | 95.2 | 140.1 | 118.0 | 9.619 | 145.6 | 59.35 |
| ↳ sg13g2_nor3_2 | kit (ours) | 16.330 | fall | 87.4 | 55.3 | 193.3 | 183.4 | 8.115 | 101.0 | 53.61 |
| ↳ sg13g2_nor3_2 | kit (lib) | 16.330 | fall | 128.3 | 97.8 | 301.9 | 321.9 | 5.760 | 185.7 | — |
| rsm_nor6_ls2_x1 | ours | 32.659 | fall | 159.4 | 147.1 | 455.6 | 480.3 | 5.545 | 62.0 | 61.01 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls2_x2 | ours | 76.205 | fall | 123.4 | 101.2 | 333.8 | 304.0 | 10.779 | 124.0 | 91.28 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x1 | ours | 32.659 | fall | 147.2 | 133.8 | 610.5 | 680.8 | 4.454 | 41.9 | 54.65 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_nor6_ls3_x2 | ours | 32.659 | fall | 141.4 | 122.8 | 387.4 | 388.8 | 7.063 | 82.0 | 68.96 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai21_hs2_x1 | ours | 9.072 | rise | 192.6 | 200.5 | 280.1 | 285.7 | 3.425 | 58.4 | 41.87 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.5 | 169.1 | 152.0 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs2_x2 | ours | 19.958 | rise | 130.8 | 113.0 | 189.2 | 163.2 | 6.802 | 116.8 | 50.24 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.5 | 169.1 | 152.0 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x1 | ours | 9.072 | rise | 190.0 | 198.5 | 351.3 | 374.6 | 3.217 | 56.7 | 41.35 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.5 | 169.1 | 152.0 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_hs3_x2 | ours | 19.958 | rise | 128.3 | 111.3 | 232.2 | 213.4 | 6.367 | 113.4 | 49.22 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | rise | 252.6 | 266.5 | 169.1 | 152.0 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | rise | 256.0 | 262.5 | 176.6 | 154.8 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x1 | ours | 9.072 | fall | 150.6 | 131.1 | 350.5 | 397.4 | 3.189 | 39.8 | 41.52 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls2_x2 | ours | 19.958 | fall | 107.1 | 73.2 | 227.1 | 223.8 | 6.231 | 79.7 | 49.25 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x1 | ours | 9.072 | fall | 148.0 | 129.2 | 495.5 | 579.4 | 2.824 | 33.4 | 40.81 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_ls3_x2 | ours | 19.958 | fall | 104.7 | 71.4 | 313.3 | 325.3 | 5.503 | 66.7 | 47.84 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x1 | ours | 9.072 | fall | 159.1 | 137.8 | 203.4 | 209.4 | 4.285 | 66.4 | 44.00 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai21_s1_x2 | ours | 19.958 | fall | 115.7 | 79.9 | 141.1 | 120.9 | 8.468 | 132.9 | 54.42 |
| ↳ sg13g2_o21ai_1 | kit (ours) | 9.072 | fall | 169.1 | 152.0 | 252.6 | 266.5 | 4.577 | 69.2 | 44.11 |
| ↳ sg13g2_o21ai_1 | kit (lib) | 9.072 | fall | 176.6 | 154.8 | 256.0 | 262.5 | 3.372 | 126.6 | — |
| rsm_oai22_hs2_x1 | ours | 12.701 | rise | 198.5 | 208.1 | 289.6 | 294.5 | 3.501 | 88.9 | 43.36 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs2_x2 | ours | 25.402 | rise | 138.5 | 123.0 | 201.5 | 176.0 | 6.840 | 177.9 | 54.40 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x1 | ours | 12.701 | rise | 195.2 | 205.0 | 362.3 | 385.0 | 3.282 | 87.0 | 42.65 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_hs3_x2 | ours | 25.402 | rise | 135.2 | 120.2 | 246.7 | 229.0 | 6.399 | 173.9 | 52.95 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x1 | ours | 12.701 | fall | 156.6 | 135.7 | 366.6 | 415.5 | 3.275 | 59.1 | 43.43 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls2_x2 | ours | 25.402 | fall | 114.3 | 80.2 | 246.8 | 248.2 | 6.370 | 118.3 | 54.20 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x1 | ours | 12.701 | fall | 153.4 | 132.8 | 516.9 | 603.9 | 2.909 | 44.4 | 42.46 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_ls3_x2 | ours | 25.402 | fall | 111.3 | 78.0 | 340.4 | 357.2 | 5.657 | 88.9 | 52.31 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x1 | ours | 12.701 | fall | 166.0 | 143.2 | 212.3 | 220.1 | 4.373 | 98.3 | 46.19 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_oai22_s1_x2 | ours | 25.402 | fall | 124.2 | 87.6 | 152.4 | 135.2 | 8.601 | 196.5 | 60.20 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x1 | ours | 16.330 | rise | 188.3 | 197.4 | 273.2 | 289.9 | 6.410 | 108.8 | 48.81 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs2_x2 | ours | 32.659 | rise | 128.0 | 112.1 | 183.5 | 168.9 | 12.658 | 217.6 | 63.27 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x1 | ours | 16.330 | rise | 186.9 | 196.3 | 343.7 | 378.9 | 6.194 | 107.1 | 48.48 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_hs3_x2 | ours | 32.659 | rise | 126.5 | 110.8 | 226.1 | 220.1 | 12.238 | 214.1 | 62.57 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x1 | ours | 16.330 | fall | 166.5 | 156.1 | 342.0 | 398.0 | 5.255 | 63.4 | 40.49 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls2_x2 | ours | 32.659 | fall | 117.5 | 90.2 | 221.1 | 228.9 | 10.345 | 126.7 | 47.89 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x1 | ours | 16.330 | fall | 161.8 | 152.0 | 481.9 | 575.9 | 4.897 | 52.8 | 39.88 |
| ↳ (no kit cell of this function) | | | | | | | | | | |
| rsm_pg2_ls3_x2 | ours | 32.659 | fall | 112.9 | 86.4 | 303.4 | 328.4 | 9.607 | 105.6 | 46.74 |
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
| rsm_nand2_s1_x1 | A | 3.144 | 14.14 | 62.4 | 1.273 | 4/3 |
| rsm_nand2_s1_x1 | B | 3.278 | 14.86 | 56.4 | 1.337 | 4/3 |
| rsm_nor2_s1_x1 | A | 3.330 | 16.16 | 64.3 | 1.454 | 5/3 |
| rsm_nor2_s1_x1 | B | 3.503 | 17.09 | 58.3 | 1.538 | 5/3 |
| sg13g2_inv_1 | A | 4.095 | 11.11 | 48.1 | 1.000 | 1 |
| sg13g2_nand2_1 | A | 4.236 | 15.00 | 54.2 | 1.350 | 4/3 |
| sg13g2_nand2_1 | B | 4.081 | 14.35 | 58.1 | 1.291 | 4/3 |
| sg13g2_nor2_1 | A | 3.996 | 16.33 | 59.0 | 1.469 | 5/3 |
| sg13g2_nor2_1 | B | 4.178 | 17.20 | 55.3 | 1.548 | 5/3 |

## Time

Whole library (114 cells) at typ_1p20V_25C,slow_1p08V_125C, no cached results: extraction (unless the
note says it was cached) + operating points + transient benches, **2780 s on 2 processes** (2 cores, x86_64; taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included).

All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, where measured with /usr/bin/time):

| cells | corners | processes | cores visible | wall s | CPU s | date | note |
|---|---|---|---|---|---|---|---|
| 114 | typ_1p20V_25C,slow_1p08V_125C | 2 | 2 | 2780 | 5442 | 2026-12-16 09:24 | taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included |
| 118 | typ_1p20V_25C,slow_1p08V_125C | 2 | 2 | 2557 | 4881 | 2026-12-16 11:10 | taskset -c 0,1 (2 cores), fingers merged, byte-code compiled; extraction cached, not included; the other 6 cores ran this session's own reskew lib/verify (load average 4.0 at the start, 2.0 at the end, 8-12 during) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 4 | 4 | 1895 | 5740 | 2026-12-16 06:49 | load average 17.0 at the start, 5.5 at the end (8-core machine shared with other sessions); extraction cached, not included (114 netlists reused: see the extraction-only row); taskset -c 4-7 --jobs 4, not 2 cores, to finish before the session's deadline; before the folded fingers were merged (netlist of every finger) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 8 | 8 | 1170 | 6318 | 2026-12-16 07:19 | load average 7.7 at the start, 7.1 at the end (8-core machine shared with other sessions); extraction of 13 cells included; before the folded fingers were merged (netlist of every finger) |
| 114 | typ_1p20V_25C,slow_1p08V_125C | 8 | 8 | 2998 | 18602 | 2026-12-16 04:52 | before: commit 0d1c776 (fixed step ceiling over whole multi-copy decks), from its report; load average 10-30 |
| 114 | (extraction only) | 2 | 2 | 1376 | 1219 | 2026-12-16 05:51 | kpex --2.5D of all 114 cells, taskset -c 0,1, /usr/bin/time: user 1155 s + system 64 s; load average 9-31; the same extractions the run above reused; before the folded fingers were merged (netlist of every finger) |

Target: the whole library at both corners in under 20 minutes on 2 cores: **NOT met** on this run (2780 s wall on 2 cores, 5442 CPU-s; taskset -c 0,1 (2 cores), fingers merged; the other 6 cores ran two helper sessions' jobs (load average 1.2 at the start, 6.1 at the end): extraction 12:12, operating points 0:46, transients 33:20; extraction included).
