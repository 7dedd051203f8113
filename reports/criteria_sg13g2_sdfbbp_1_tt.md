# Constraints of sg13g2_sdfbbp_1 at tt

Run tt-20261222T233338Z: tt, 1.2 V, 25 C, tau 281.1 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.0 | Q, Q_N, from operating point | 76.8 | Q_N, from operating point | 34.8 | 26 | 15 | 1.2 ps/ps | 2.1 |
| 0.0186 | 0.11 | 8.3 | Q, Q_N, from operating point | 37.9 | Q_N, from operating point | 29.7 | 20 | 11 | 1.46 ps/ps | 2.0 |
| 0.0186 | 0.23 | -20.9 | Q, Q_N, from operating point | 5.5 | Q_N, from operating point | 26.3 | 14 | 10 | 1.72 ps/ps | 2.0 |
| 0.0186 | 0.51636 | -65.3 | Q, Q_N, from operating point | -42.4 | Q_N, from operating point | 22.9 | 11 | 11 | 2.16 ps/ps | 1.8 |
| 0.0186 | 0.8 | -96.4 | Q, Q_N, from operating point | -74.6 | Q_N, from operating point | 21.8 | 10 | 10 | 2.38 ps/ps | 1.8 |
| 0.0186 | 1.263 | -135.0 | Q, Q_N, from operating point | -114.6 | Q_N, from operating point | 20.4 | 10 | 10 | 2.56 ps/ps | 1.9 |
| 0.0186 | 1.85 | -174.2 | Q, Q_N, from operating point | -154.1 | Q_N, from operating point | 20.1 | 8 | 9 | 2.7 ps/ps | 2.0 |
| 0.0186 | 2.5074 | -210.2 | Q, Q_N, from operating point | -190.4 | Q_N, from operating point | 19.8 | 7 | 9 | 2.8 ps/ps | 2.1 |
| 0.16 | 0.0186 | 100.8 | Q, Q_N, from operating point | 135.5 | Q_N, from operating point | 34.8 | 20 | 8 | 1.2 ps/ps | 2.1 |
| 0.16 | 0.11 | 66.7 | Q, Q_N, from operating point | 96.8 | Q_N, from operating point | 30.1 | 15 | 8 | 1.44 ps/ps | 2.0 |
| 0.16 | 0.23 | 37.3 | Q, Q_N, from operating point | 64.1 | Q_N, from operating point | 26.7 | 6 | 8 | 1.71 ps/ps | 2.0 |
| 0.16 | 0.51636 | -7.4 | Q, Q_N, from operating point | 15.9 | Q_N, from operating point | 23.3 | 8 | 8 | 2.08 ps/ps | 1.9 |
| 0.16 | 0.8 | -38.5 | Q, Q_N, from operating point | -16.5 | Q_N, from operating point | 22.0 | 7 | 9 | 2.33 ps/ps | 1.9 |
| 0.16 | 1.263 | -77.6 | Q, Q_N, from operating point | -56.7 | Q_N, from operating point | 20.9 | 9 | 9 | 2.58 ps/ps | 1.9 |
| 0.16 | 1.85 | -116.5 | Q, Q_N, from operating point | -96.2 | Q_N, from operating point | 20.3 | 7 | 9 | 2.74 ps/ps | 2.0 |
| 0.16 | 2.5074 | -152.5 | Q, Q_N, from operating point | -132.5 | Q_N, from operating point | 20.0 | 7 | 8 | 2.74 ps/ps | 2.2 |
| 0.33 | 0.0186 | 149.5 | Q, Q_N, from operating point | 185.7 | Q_N, from operating point | 36.2 | 11 | 9 | 1.18 ps/ps | 2.1 |
| 0.33 | 0.11 | 114.9 | Q, Q_N, from operating point | 146.7 | Q_N, from operating point | 31.7 | 10 | 9 | 1.42 ps/ps | 2.1 |
| 0.33 | 0.23 | 85.2 | Q, Q_N, from operating point | 113.4 | Q_N, from operating point | 28.2 | 6 | 9 | 1.66 ps/ps | 2.0 |
| 0.33 | 0.51636 | 40.0 | Q, Q_N, from operating point | 64.6 | Q_N, from operating point | 24.6 | 10 | 9 | 2.02 ps/ps | 2.0 |
| 0.33 | 0.8 | 8.6 | Q, Q_N, from operating point | 31.6 | Q_N, from operating point | 23.0 | 7 | 9 | 2.25 ps/ps | 2.0 |
| 0.33 | 1.263 | -30.5 | Q, Q_N, from operating point | -9.0 | Q_N, from operating point | 21.6 | 7 | 10 | 2.5 ps/ps | 2.0 |
| 0.33 | 1.85 | -69.4 | Q, Q_N, from operating point | -48.7 | Q_N, from operating point | 20.7 | 7 | 9 | 2.73 ps/ps | 2.0 |
| 0.33 | 2.5074 | -105.4 | Q, Q_N, from operating point | -85.0 | Q_N, from operating point | 20.4 | 7 | 8 | 2.87 ps/ps | 2.0 |
| 0.51636 | 0.0186 | 188.6 | Q, Q_N, from operating point | 226.5 | Q_N, from operating point | 37.9 | 9 | 9 | 1.16 ps/ps | 2.2 |
| 0.51636 | 0.11 | 153.5 | Q, Q_N, from operating point | 187.1 | Q_N, from operating point | 33.5 | 6 | 9 | 1.41 ps/ps | 2.1 |
| 0.51636 | 0.23 | 123.8 | Q, Q_N, from operating point | 153.8 | Q_N, from operating point | 30.0 | 7 | 8 | 1.6 ps/ps | 2.1 |
| 0.51636 | 0.51636 | 77.8 | Q, Q_N, from operating point | 104.0 | Q_N, from operating point | 26.2 | 8 | 9 | 1.94 ps/ps | 2.0 |
| 0.51636 | 0.8 | 46.4 | Q, Q_N, from operating point | 70.6 | Q_N, from operating point | 24.2 | 9 | 10 | 2.16 ps/ps | 2.0 |
| 0.51636 | 1.263 | 7.0 | Q, Q_N, from operating point | 29.5 | Q_N, from operating point | 22.5 | 7 | 10 | 2.39 ps/ps | 2.1 |
| 0.51636 | 1.85 | -31.9 | Q, Q_N, from operating point | -10.6 | Q_N, from operating point | 21.3 | 7 | 9 | 2.63 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -67.9 | Q, Q_N, from operating point | -47.1 | Q_N, from operating point | 20.8 | 7 | 9 | 2.73 ps/ps | 2.2 |
| 0.8 | 0.0186 | 234.1 | Q, Q_N, from operating point | 275.4 | Q_N, from operating point | 41.2 | 8 | 9 | 1.12 ps/ps | 2.3 |
| 0.8 | 0.11 | 199.1 | Q, Q_N, from operating point | 235.5 | Q_N, from operating point | 36.5 | 5 | 9 | 1.34 ps/ps | 2.2 |
| 0.8 | 0.23 | 168.5 | Q, Q_N, from operating point | 201.9 | Q_N, from operating point | 33.4 | 10 | 8 | 1.51 ps/ps | 2.2 |
| 0.8 | 0.51636 | 122.5 | Q, Q_N, from operating point | 151.3 | Q_N, from operating point | 28.8 | 8 | 9 | 1.82 ps/ps | 2.2 |
| 0.8 | 0.8 | 90.5 | Q, Q_N, from operating point | 117.0 | Q_N, from operating point | 26.4 | 9 | 9 | 2.04 ps/ps | 2.2 |
| 0.8 | 1.263 | 51.1 | Q, Q_N, from operating point | 75.2 | Q_N, from operating point | 24.1 | 7 | 9 | 2.27 ps/ps | 2.2 |
| 0.8 | 1.85 | 12.0 | Q, Q_N, from operating point | 34.6 | Q_N, from operating point | 22.6 | 7 | 9 | 2.49 ps/ps | 2.2 |
| 0.8 | 2.5074 | -24.0 | Q, Q_N, from operating point | -2.1 | Q_N, from operating point | 21.9 | 7 | 10 | 2.61 ps/ps | 2.3 |
| 1.263 | 0.0186 | 291.5 | Q, Q_N, from operating point | 337.5 | Q_N, from operating point | 46.0 | 6 | 9 | 1.05 ps/ps | 2.4 |
| 1.263 | 0.11 | 255.8 | Q, Q_N, from operating point | 297.5 | Q_N, from operating point | 41.8 | 6 | 8 | 1.22 ps/ps | 2.4 |
| 1.263 | 0.23 | 225.2 | Q, Q_N, from operating point | 263.0 | Q_N, from operating point | 37.8 | 4 | 10 | 1.39 ps/ps | 2.4 |
| 1.263 | 0.51636 | 178.3 | Q, Q_N, from operating point | 211.0 | Q_N, from operating point | 32.7 | 10 | 10 | 1.62 ps/ps | 2.5 |
| 1.263 | 0.8 | 146.4 | Q, Q_N, from operating point | 175.9 | Q_N, from operating point | 29.5 | 7 | 9 | 1.88 ps/ps | 2.3 |
| 1.263 | 1.263 | 106.1 | Q, Q_N, from operating point | 133.1 | Q_N, from operating point | 27.0 | 9 | 10 | 2.07 ps/ps | 2.4 |
| 1.263 | 1.85 | 66.7 | Q, Q_N, from operating point | 91.7 | Q_N, from operating point | 25.0 | 7 | 15 | 2.3 ps/ps | 2.4 |
| 1.263 | 2.5074 | 30.7 | Q, Q_N, from operating point | 54.5 | Q_N, from operating point | 23.8 | 7 | 14 | 2.48 ps/ps | 2.4 |
| 1.85 | 0.0186 | 347.4 | Q, Q_N, from operating point | 400.1 | Q_N, from operating point | 52.7 | 7 | 9 | 0.956 ps/ps | 2.6 |
| 1.85 | 0.11 | 313.3 | Q, Q_N, from operating point | 359.9 | Q_N, from operating point | 46.6 | 4 | 10 | 1.1 ps/ps | 2.7 |
| 1.85 | 0.23 | 281.3 | Q, Q_N, from operating point | 324.0 | Q_N, from operating point | 42.6 | 7 | 8 | 1.23 ps/ps | 2.7 |
| 1.85 | 0.51636 | 233.8 | Q, Q_N, from operating point | 270.9 | Q_N, from operating point | 37.1 | 6 | 10 | 1.49 ps/ps | 2.7 |
| 1.85 | 0.8 | 200.8 | Q, Q_N, from operating point | 234.4 | Q_N, from operating point | 33.6 | 8 | 9 | 1.65 ps/ps | 2.7 |
| 1.85 | 1.263 | 160.6 | Q, Q_N, from operating point | 191.2 | Q_N, from operating point | 30.6 | 7 | 10 | 1.87 ps/ps | 2.6 |
| 1.85 | 1.85 | 120.6 | Q, Q_N, from operating point | 148.9 | Q_N, from operating point | 28.3 | 9 | 9 | 2.08 ps/ps | 2.6 |
| 1.85 | 2.5074 | 84.3 | Q, Q_N, from operating point | 111.0 | Q_N, from operating point | 26.6 | 7 | 14 | 2.2 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 398.2 | Q, Q_N, from operating point | 458.6 | Q_N, from operating point | 60.4 | 6 | 10 | 0.845 ps/ps | 3.0 |
| 2.5074 | 0.11 | 363.2 | Q, Q_N, from operating point | 416.8 | Q_N, from operating point | 53.6 | 5 | 9 | 0.987 ps/ps | 3.0 |
| 2.5074 | 0.23 | 332.9 | Q, Q_N, from operating point | 381.3 | Q_N, from operating point | 48.4 | 7 | 10 | 1.09 ps/ps | 3.1 |
| 2.5074 | 0.51636 | 283.9 | Q, Q_N, from operating point | 326.2 | Q_N, from operating point | 42.3 | 7 | 10 | 1.33 ps/ps | 3.0 |
| 2.5074 | 0.8 | 251.0 | Q, Q_N, from operating point | 289.2 | Q_N, from operating point | 38.3 | 7 | 9 | 1.49 ps/ps | 3.0 |
| 2.5074 | 1.263 | 210.2 | Q, Q_N, from operating point | 245.0 | Q_N, from operating point | 34.8 | 6 | 10 | 1.66 ps/ps | 3.0 |
| 2.5074 | 1.85 | 170.2 | Q, Q_N, from operating point | 202.0 | Q_N, from operating point | 31.8 | 8 | 9 | 1.85 ps/ps | 2.9 |
| 2.5074 | 2.5074 | 133.6 | Q, Q_N, from operating point | 163.3 | Q_N, from operating point | 29.7 | 7 | 9 | 2.02 ps/ps | 2.9 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.8 | Q, Q_N, from capture | -36.8 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.16 | 11.2 | Q, Q_N, from capture | 11.2 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | 59.2 | Q, Q_N, from capture | 59.2 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 72.4 | Q, Q_N, from capture | 72.4 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.8 | 104.5 | Q, Q_N, from capture | 104.5 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 144.8 | Q, Q_N, from capture | 144.8 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.85 | 184.8 | Q, Q_N, from capture | 184.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 221.9 | Q, Q_N, from capture | 221.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -95.5 | Q, Q_N, from capture | -95.5 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.16 | -47.0 | Q, Q_N, from capture | -47.0 | Q, Q_N, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.42 | 1.3 | Q, Q_N, from capture | 1.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.51636 | 14.9 | Q, Q_N, from capture | 14.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.8 | 46.6 | Q, Q_N, from capture | 46.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.263 | 86.5 | Q, Q_N, from capture | 86.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.85 | 126.4 | Q, Q_N, from capture | 126.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 2.5074 | 163.2 | Q, Q_N, from capture | 163.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.0186 | -143.8 | Q, Q_N, from capture | -143.8 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.16 | -94.9 | Q, Q_N, from capture | -94.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.42 | -46.1 | Q, Q_N, from capture | -46.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.51636 | -32.7 | Q, Q_N, from capture | -32.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.8 | -0.5 | Q, Q_N, from capture | -0.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 1.263 | 39.4 | Q, Q_N, from capture | 39.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 1.85 | 78.9 | Q, Q_N, from capture | 78.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 2.5074 | 115.5 | Q, Q_N, from capture | 115.5 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -182.5 | Q, Q_N, from capture | -182.5 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.16 | -133.0 | Q, Q_N, from capture | -133.0 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | -83.9 | Q, Q_N, from capture | -83.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -70.7 | Q, Q_N, from capture | -70.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.8 | -38.5 | Q, Q_N, from capture | -38.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 1.7 | Q, Q_N, from capture | 1.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.85 | 41.6 | Q, Q_N, from capture | 41.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 77.8 | Q, Q_N, from capture | 77.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -227.9 | Q, Q_N, from capture | -227.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -179.1 | Q, Q_N, from capture | -179.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | -128.9 | Q, Q_N, from capture | -128.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -115.6 | Q, Q_N, from capture | -115.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.8 | -82.9 | Q, Q_N, from capture | -82.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | -42.5 | Q, Q_N, from capture | -42.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.85 | -2.5 | Q, Q_N, from capture | -2.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | 33.7 | Q, Q_N, from capture | 33.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -284.7 | Q, Q_N, from capture | -284.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -235.8 | Q, Q_N, from capture | -235.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -185.2 | Q, Q_N, from capture | -185.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -171.4 | Q, Q_N, from capture | -171.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.8 | -138.5 | Q, Q_N, from capture | -138.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -98.1 | Q, Q_N, from capture | -98.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.85 | -57.9 | Q, Q_N, from capture | -57.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -21.2 | Q, Q_N, from capture | -21.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -341.5 | Q, Q_N, from capture | -341.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -291.9 | Q, Q_N, from capture | -291.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -241.4 | Q, Q_N, from capture | -241.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -227.5 | Q, Q_N, from capture | -227.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.8 | -194.0 | Q, Q_N, from capture | -194.0 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -153.2 | Q, Q_N, from capture | -153.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.85 | -112.4 | Q, Q_N, from capture | -112.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | -75.3 | Q, Q_N, from capture | -75.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -393.2 | Q, Q_N, from capture | -393.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -343.5 | Q, Q_N, from capture | -343.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -292.2 | Q, Q_N, from capture | -292.2 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -278.3 | Q, Q_N, from capture | -278.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.8 | -244.8 | Q, Q_N, from capture | -244.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -203.3 | Q, Q_N, from capture | -203.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.85 | -162.9 | Q, Q_N, from capture | -162.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -125.1 | Q, Q_N, from capture | -125.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of SET_B rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -27.9 | Q, Q_N, from operating point | 36.8 | Q_N, from operating point | 64.7 | 26 | 13 | 0.985 ps/ps | 2.1 |
| 0.0186 | 0.16 | -82.8 | Q, Q_N, from operating point | -21.7 | Q_N, from operating point | 61.1 | 20 | 19 | 0.95 ps/ps | 2.8, solved 2.7 |
| 0.0186 | 0.42 | -141.1 | Q, Q_N, from operating point | -86.6 | Q_N, from operating point | 54.4 | 12 | 19 | 0.842 ps/ps | 4.0, solved 3.8 |
| 0.0186 | 0.51636 | -157.2 | Q, Q_N, from operating point | -104.6 | Q_N, from operating point | 52.6 | 10 | 20 | 0.828 ps/ps | 4.3, solved 4.4 |
| 0.0186 | 0.8 | -194.9 | Q, Q_N, from operating point | -148.4 | Q_N, from operating point | 46.5 | 8 | 20 | 0.777 ps/ps | 5.2, solved 5.2 |
| 0.0186 | 1.263 | -241.3 | Q, Q_N, from operating point | -201.8 | Q_N, from operating point | 39.5 | 8 | 19 | 0.771 ps/ps | 6.0, solved 5.8 |
| 0.0186 | 1.85 | -286.6 | Q, Q_N, from operating point | -251.6 | Q_N, from operating point | 35.0 | 7 | 15 | 0.789 ps/ps | 6.6, solved 6.5 |
| 0.0186 | 2.5074 | -326.7 | Q, Q_N, from operating point | -294.7 | Q_N, from operating point | 32.0 | 7 | 9 | 0.788 ps/ps | 7.3 |
| 0.23 | 0.0186 | 26.2 | Q, Q_N, from operating point | 104.5 | Q_N, from operating point | 78.3 | 20 | 17 | 0.893 ps/ps | 2.4 |
| 0.23 | 0.16 | -28.7 | Q, Q_N, from operating point | 44.5 | Q_N, from operating point | 73.3 | 15 | 18 | 0.891 ps/ps | 3.0, solved 3.1 |
| 0.23 | 0.42 | -86.0 | Q, Q_N, from operating point | -20.6 | Q_N, from operating point | 65.4 | 8 | 20 | 0.842 ps/ps | 4.0, solved 4.2 |
| 0.23 | 0.51636 | -101.6 | Q, Q_N, from operating point | -38.6 | Q_N, from operating point | 63.0 | 7 | 20 | 0.817 ps/ps | 4.4, solved 4.4 |
| 0.23 | 0.8 | -139.3 | Q, Q_N, from operating point | -82.1 | Q_N, from operating point | 57.2 | 6 | 19 | 0.789 ps/ps | 5.1, solved 4.9 |
| 0.23 | 1.263 | -185.3 | Q, Q_N, from operating point | -135.0 | Q_N, from operating point | 50.2 | 6 | 19 | 0.722 ps/ps | 6.4, solved 5.7 |
| 0.23 | 1.85 | -230.5 | Q, Q_N, from operating point | -184.8 | Q_N, from operating point | 45.7 | 6 | 19 | 0.721 ps/ps | 7.3, solved 6.8 |
| 0.23 | 2.5074 | -270.7 | Q, Q_N, from operating point | -228.3 | Q_N, from operating point | 42.4 | 5 | 20 | 0.698 ps/ps | 8.3, solved 7.6 |
| 0.51636 | 0.0186 | 63.0 | Q, Q_N, from operating point | 179.6 | Q_N, from operating point | 116.6 | 16 | 21 | 0.49 ps/ps | 4.3 |
| 0.51636 | 0.16 | 8.6 | Q, Q_N, from operating point | 116.2 | Q_N, from operating point | 107.6 | 7 | 22 | 0.662 ps/ps | 4.1, solved 4.0 |
| 0.51636 | 0.42 | -48.7 | Q, Q_N, from operating point | 50.5 | Q_N, from operating point | 99.1 | 7 | 21 | 0.697 ps/ps | 4.8, solved 4.8 |
| 0.51636 | 0.51636 | -64.3 | Q, Q_N, from operating point | 32.3 | Q_N, from operating point | 96.6 | 7 | 20 | 0.696 ps/ps | 5.1, solved 5.0 |
| 0.51636 | 0.8 | -101.2 | Q, Q_N, from operating point | -11.1 | Q_N, from operating point | 90.1 | 9 | 20 | 0.674 ps/ps | 6.0, solved 5.9, ill-conditioned |
| 0.51636 | 1.263 | -147.2 | Q, Q_N, from operating point | -64.9 | Q_N, from operating point | 82.3 | 6 | 20 | 0.651 ps/ps | 7.1, solved 7.0, ill-conditioned |
| 0.51636 | 1.85 | -191.5 | Q, Q_N, from operating point | -116.1 | Q_N, from operating point | 75.3 | 6 | 20 | 0.62 ps/ps | 8.4, solved 8.4, ill-conditioned |
| 0.51636 | 2.5074 | -231.6 | Q, Q_N, from operating point | -161.3 | Q_N, from operating point | 70.3 | 6 | 19 | 0.589 ps/ps | 9.8, solved 9.6, ill-conditioned |
| 0.65818 | 0.0186 | 76.4 | Q, Q_N, from operating point | 222.9 | Q_N, from operating point | 146.4 | 10 | 25 | 0.296 ps/ps | 7.1, solved 6.0 |
| 0.65818 | 0.16 | 21.5 | Q, Q_N, from operating point | 153.1 | Q_N, from operating point | 131.6 | 8 | 25 | 0.451 ps/ps | 6.0, solved 5.4 |
| 0.65818 | 0.42 | -35.5 | Q, Q_N, from operating point | 84.4 | Q_N, from operating point | 119.8 | 8 | 24 | 0.588 ps/ps | 5.7, solved 5.6, ill-conditioned |
| 0.65818 | 0.51636 | -50.7 | Q, Q_N, from operating point | 66.1 | Q_N, from operating point | 116.9 | 7 | 22 | 0.591 ps/ps | 6.0, solved 5.9, ill-conditioned |
| 0.65818 | 0.8 | -87.6 | Q, Q_N, from operating point | 22.3 | Q_N, from operating point | 109.9 | 7 | 22 | 0.604 ps/ps | 6.7, solved 6.7, ill-conditioned |
| 0.65818 | 1.263 | -133.3 | Q, Q_N, from operating point | -31.6 | Q_N, from operating point | 101.7 | 8 | 21 | 0.582 ps/ps | 8.0, solved 7.7, ill-conditioned |
| 0.65818 | 1.85 | -177.6 | Q, Q_N, from operating point | -83.2 | Q_N, from operating point | 94.3 | 5 | 20 | 0.554 ps/ps | 9.5, solved 8.9, ill-conditioned |
| 0.65818 | 2.5074 | -217.7 | Q, Q_N, from operating point | -128.8 | Q_N, from operating point | 88.9 | 5 | 20 | 0.556 ps/ps | 10.4, solved 10.2, ill-conditioned |
| 0.8 | 0.0186 | 88.5 | Q, Q_N, from operating point | 273.7 | Q_N, from operating point | 185.2 | 9 | 28 | 0.195 ps/ps | 10.8, solved 10.7 |
| 0.8 | 0.16 | 33.6 | Q, Q_N, from operating point | 196.1 | Q_N, from operating point | 162.5 | 6 | 29 | 0.258 ps/ps | 10.5, solved 9.2 |
| 0.8 | 0.42 | -23.6 | Q, Q_N, from operating point | 119.4 | Q_N, from operating point | 143.1 | 6 | 26 | 0.424 ps/ps | 8.0, solved 7.1, ill-conditioned |
| 0.8 | 0.51636 | -38.9 | Q, Q_N, from operating point | 100.0 | Q_N, from operating point | 138.9 | 7 | 23 | 0.461 ps/ps | 7.7, solved 7.0, ill-conditioned |
| 0.8 | 0.8 | -75.8 | Q, Q_N, from operating point | 55.0 | Q_N, from operating point | 130.8 | 7 | 23 | 0.525 ps/ps | 7.7, solved 7.6, ill-conditioned |
| 0.8 | 1.263 | -121.1 | Q, Q_N, from operating point | 0.4 | Q_N, from operating point | 121.5 | 7 | 23 | 0.533 ps/ps | 8.7, solved 8.5, ill-conditioned |
| 0.8 | 1.85 | -165.4 | Q, Q_N, from operating point | -51.8 | Q_N, from operating point | 113.7 | 6 | 20 | 0.542 ps/ps | 9.6, solved 9.5, ill-conditioned |
| 0.8 | 2.5074 | -205.6 | Q, Q_N, from operating point | -97.8 | Q_N, from operating point | 107.7 | 5 | 20 | 0.529 ps/ps | 10.9, solved 10.7, ill-conditioned |
| 1.0315 | 0.0186 | 106.1 | Q, Q_N, from operating point | 375.0 | Q_N, from capture | 268.9 | 8 | 26 | 0.106 ps/ps | 19.8, solved 18.0 |
| 1.0315 | 0.16 | 51.2 | Q, Q_N, from operating point | 280.7 | Q, Q_N, from operating point | 229.5 | 5 | 27 | 0.189 ps/ps | 16.7, solved 15.2, ill-conditioned |
| 1.0315 | 0.42 | -6.0 | Q, Q_N, from operating point | 190.5 | Q, from operating point | 196.5 | 6 | 30 | 0.237 ps/ps | 16.2, solved 14.5, ill-conditioned |
| 1.0315 | 0.51636 | -21.3 | Q, Q_N, from operating point | 166.5 | Q, from operating point | 187.8 | 6 | 28 | 0.267 ps/ps | 15.1, solved 13.5, ill-conditioned |
| 1.0315 | 0.8 | -58.2 | Q, Q_N, from operating point | 113.1 | Q, from operating point | 171.3 | 6 | 27 | 0.35 ps/ps | 12.9, solved 11.5, ill-conditioned |
| 1.0315 | 1.263 | -103.3 | Q, Q_N, from operating point | 53.5 | Q, from operating point | 156.8 | 7 | 24 | 0.423 ps/ps | 12.1, solved 10.6, ill-conditioned |
| 1.0315 | 1.85 | -147.6 | Q, Q_N, from operating point | -1.3 | Q, from operating point | 146.2 | 7 | 24 | 0.485 ps/ps | 11.8, solved 11.1, ill-conditioned |
| 1.0315 | 2.5074 | -187.2 | Q, Q_N, from operating point | -49.3 | Q, from operating point | 137.9 | 6 | 22 | 0.499 ps/ps | 12.5, solved 11.7, ill-conditioned |
| 1.263 | 0.0186 | 122.3 | Q, Q_N, from operating point | 487.5 | Q_N, from operating point | 365.3 | 6 | 24 | 0.09 ps/ps | 23.4, solved 22.2 |
| 1.263 | 0.16 | 67.4 | Q, Q_N, from operating point | 383.3 | Q, from operating point | 316.0 | 5 | 23 | 0.129 ps/ps | 24.5, solved 22.0, ill-conditioned |
| 1.263 | 0.42 | 10.1 | Q, Q_N, from operating point | 280.6 | Q, from operating point | 270.4 | 5 | 26 | 0.166 ps/ps | 23.2, solved 21.4, ill-conditioned |
| 1.263 | 0.51636 | -5.2 | Q, Q_N, from operating point | 253.9 | Q, from operating point | 259.0 | 5 | 24 | 0.181 ps/ps | 22.3, solved 21.8, ill-conditioned |
| 1.263 | 0.8 | -42.0 | Q, Q_N, from operating point | 187.5 | Q, from operating point | 229.5 | 6 | 29 | 0.203 ps/ps | 22.2, solved 19.2, ill-conditioned |
| 1.263 | 1.263 | -87.2 | Q, Q_N, from operating point | 114.1 | Q, from operating point | 201.3 | 6 | 28 | 0.312 ps/ps | 16.3, solved 15.2, ill-conditioned |
| 1.263 | 1.85 | -131.1 | Q, Q_N, from operating point | 52.6 | Q, from operating point | 183.8 | 7 | 24 | 0.392 ps/ps | 14.6, solved 13.5, ill-conditioned |
| 1.263 | 2.5074 | -170.8 | Q, Q_N, from operating point | 1.6 | Q, from operating point | 172.4 | 5 | 24 | 0.435 ps/ps | 14.4, solved 13.4, ill-conditioned |
| 1.5565 | 0.0186 | 141.1 | Q, Q_N, from operating point | 632.7 | Q_N, from operating point | 491.6 | 5 | 24 | 0.0735 ps/ps | 28.7, solved 27.7 |
| 1.5565 | 0.16 | 86.2 | Q, Q_N, from operating point | 518.9 | Q, from operating point | 432.7 | 5 | 22 | 0.103 ps/ps | 30.7, solved 27.7, ill-conditioned |
| 1.5565 | 0.42 | 29.5 | Q, Q_N, from operating point | 402.4 | Q, from operating point | 372.9 | 5 | 23 | 0.128 ps/ps | 30.0, solved 27.6, ill-conditioned |
| 1.5565 | 0.51636 | 14.2 | Q, Q_N, from operating point | 372.0 | Q, from operating point | 357.8 | 5 | 22 | 0.14 ps/ps | 28.9, solved 27.7, ill-conditioned |
| 1.5565 | 0.8 | -22.7 | Q, Q_N, from operating point | 298.6 | Q, from operating point | 321.3 | 7 | 26 | 0.153 ps/ps | 29.5, solved 27.1, ill-conditioned |
| 1.5565 | 1.263 | -67.8 | Q, Q_N, from operating point | 209.1 | Q, from operating point | 276.9 | 6 | 27 | 0.186 ps/ps | 27.5, solved 24.8, ill-conditioned |
| 1.5565 | 1.85 | -111.8 | Q, Q_N, from operating point | 130.1 | Q, from operating point | 241.8 | 6 | 28 | 0.25 ps/ps | 22.8, solved 20.4, ill-conditioned |
| 1.5565 | 2.5074 | -151.4 | Q, Q_N, from operating point | 69.2 | Q, from operating point | 220.6 | 7 | 25 | 0.314 ps/ps | 19.9, solved 17.2, ill-conditioned |
| 1.85 | 0.0186 | 159.5 | Q, Q_N, from operating point | 778.6 | Q_N, from capture | 619.1 | 8 | 23 | 0.0669 ps/ps | 31.5, solved 33.1 |
| 1.85 | 0.16 | 104.6 | Q, Q_N, from operating point | 657.1 | Q, from operating point | 552.5 | 5 | 22 | 0.0892 ps/ps | 35.5, solved 34.5, ill-conditioned |
| 1.85 | 0.42 | 47.3 | Q, Q_N, from operating point | 528.1 | Q, from operating point | 480.8 | 7 | 22 | 0.107 ps/ps | 35.9, solved 33.0, ill-conditioned |
| 1.85 | 0.51636 | 32.1 | Q, Q_N, from operating point | 494.5 | Q, from operating point | 462.4 | 5 | 22 | 0.116 ps/ps | 34.8, solved 33.6, ill-conditioned |
| 1.85 | 0.8 | -4.3 | Q, Q_N, from operating point | 412.1 | Q, from operating point | 416.4 | 6 | 23 | 0.135 ps/ps | 33.3, solved 32.1, ill-conditioned |
| 1.85 | 1.263 | -49.4 | Q, Q_N, from operating point | 316.0 | Q, from operating point | 365.5 | 6 | 26 | 0.155 ps/ps | 32.9, solved 32.2, ill-conditioned |
| 1.85 | 1.85 | -93.4 | Q, Q_N, from operating point | 223.8 | Q, from operating point | 317.2 | 6 | 26 | 0.16 ps/ps | 35.7, solved 30.0, ill-conditioned |
| 1.85 | 2.5074 | -133.0 | Q, Q_N, from operating point | 147.8 | Q, from operating point | 280.8 | 6 | 28 | 0.18 ps/ps | 34.7, solved 25.7, ill-conditioned |
| 2.5074 | 0.0186 | 197.0 | Q, Q_N, from operating point | 1105.7 | Q, from operating point | 908.7 | 5 | 24 | 0.0559 ps/ps | 46.0, solved 42.5 |
| 2.5074 | 0.16 | 142.1 | Q, Q_N, from operating point | 962.8 | Q, from operating point | 820.7 | 4 | 23 | 0.0676 ps/ps | 46.8, solved 44.3 |
| 2.5074 | 0.42 | 85.3 | Q, Q_N, from operating point | 811.3 | Q, from operating point | 726.0 | 5 | 22 | 0.0822 ps/ps | 46.7, solved 44.4, ill-conditioned |
| 2.5074 | 0.51636 | 70.0 | Q, Q_N, from operating point | 771.7 | Q, from operating point | 701.7 | 5 | 22 | 0.0857 ps/ps | 47.1, solved 45.4, ill-conditioned |
| 2.5074 | 0.8 | 33.2 | Q, Q_N, from operating point | 673.5 | Q, from operating point | 640.3 | 7 | 22 | 0.0949 ps/ps | 47.5, solved 43.6, ill-conditioned |
| 2.5074 | 1.263 | -11.5 | Q, Q_N, from operating point | 557.0 | Q, from operating point | 568.4 | 6 | 23 | 0.112 ps/ps | 45.5, solved 43.2, ill-conditioned |
| 2.5074 | 1.85 | -54.9 | Q, Q_N, from operating point | 449.0 | Q, from operating point | 503.9 | 6 | 23 | 0.126 ps/ps | 45.4, solved 41.5, ill-conditioned |
| 2.5074 | 2.5074 | -94.6 | Q, Q_N, from operating point | 357.5 | Q, from operating point | 452.1 | 6 | 25 | 0.142 ps/ps | 44.1, solved 41.3, ill-conditioned |

50 of 80 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of SET_B rising to CLK when !SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.4 | Q, Q_N, from capture | 33.4 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.16 | 88.0 | Q, Q_N, from capture | 88.0 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | 145.7 | Q, Q_N, from capture | 145.7 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 161.6 | Q, Q_N, from capture | 161.6 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.8 | 198.5 | Q, Q_N, from capture | 198.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 244.4 | Q, Q_N, from capture | 244.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.85 | 288.6 | Q, Q_N, from capture | 288.6 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 329.4 | Q, Q_N, from capture | 329.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -5.0 | Q, Q_N, from capture | -5.0 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.16 | 49.5 | Q, Q_N, from capture | 49.5 | Q, Q_N, from capture | 0.0 | 15 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.42 | 106.3 | Q, Q_N, from capture | 106.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.51636 | 121.4 | Q, Q_N, from capture | 121.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.8 | 158.5 | Q, Q_N, from capture | 158.5 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.263 | 203.8 | Q, Q_N, from capture | 203.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.85 | 247.3 | Q, Q_N, from capture | 247.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 2.5074 | 287.4 | Q, Q_N, from capture | 287.4 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.0186 | -42.4 | Q, Q_N, from capture | -42.4 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.16 | 12.1 | Q, Q_N, from capture | 12.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.42 | 68.4 | Q, Q_N, from capture | 68.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.51636 | 83.5 | Q, Q_N, from capture | 83.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.8 | 119.4 | Q, Q_N, from capture | 119.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 1.263 | 163.8 | Q, Q_N, from capture | 163.8 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 1.85 | 207.5 | Q, Q_N, from capture | 207.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 2.5074 | 246.6 | Q, Q_N, from capture | 246.6 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -52.6 | Q, Q_N, from capture | -52.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.16 | 2.1 | Q, Q_N, from capture | 2.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | 58.4 | Q, Q_N, from capture | 58.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | 73.4 | Q, Q_N, from capture | 73.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.8 | 109.3 | Q, Q_N, from capture | 109.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 154.2 | Q, Q_N, from capture | 154.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.85 | 197.3 | Q, Q_N, from capture | 197.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 236.2 | Q, Q_N, from capture | 236.2 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -78.1 | Q, Q_N, from capture | -78.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -23.2 | Q, Q_N, from capture | -23.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | 33.3 | Q, Q_N, from capture | 33.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | 48.5 | Q, Q_N, from capture | 48.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.8 | 84.3 | Q, Q_N, from capture | 84.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | 128.5 | Q, Q_N, from capture | 128.5 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.85 | 171.1 | Q, Q_N, from capture | 171.1 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | 210.3 | Q, Q_N, from capture | 210.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -112.3 | Q, Q_N, from capture | -112.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -57.4 | Q, Q_N, from capture | -57.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -0.9 | Q, Q_N, from capture | -0.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | 14.3 | Q, Q_N, from capture | 14.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.8 | 50.1 | Q, Q_N, from capture | 50.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | 94.1 | Q, Q_N, from capture | 94.1 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.85 | 136.7 | Q, Q_N, from capture | 136.7 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | 175.8 | Q, Q_N, from capture | 175.8 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -149.9 | Q, Q_N, from capture | -149.9 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -95.0 | Q, Q_N, from capture | -95.0 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -38.5 | Q, Q_N, from capture | -38.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -23.7 | Q, Q_N, from capture | -23.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.8 | 12.5 | Q, Q_N, from capture | 12.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | 56.5 | Q, Q_N, from capture | 56.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.85 | 99.1 | Q, Q_N, from capture | 99.1 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | 137.4 | Q, Q_N, from capture | 137.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -186.4 | Q, Q_N, from capture | -186.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -131.9 | Q, Q_N, from capture | -131.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -75.6 | Q, Q_N, from capture | -75.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -60.6 | Q, Q_N, from capture | -60.6 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.8 | -24.9 | Q, Q_N, from capture | -24.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | 19.3 | Q, Q_N, from capture | 19.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.85 | 61.9 | Q, Q_N, from capture | 61.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | 100.4 | Q, Q_N, from capture | 100.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of RESET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 42.0 | Q, Q_N, from operating point | 76.8 | Q_N, from operating point | 34.8 | 26 | 15 | 1.2 ps/ps | 2.1 |
| 0.0186 | 0.11 | 8.3 | Q, Q_N, from operating point | 37.9 | Q_N, from operating point | 29.7 | 20 | 11 | 1.43 ps/ps | 2.1 |
| 0.0186 | 0.23 | -20.9 | Q, Q_N, from operating point | 5.4 | Q_N, from operating point | 26.3 | 14 | 10 | 1.71 ps/ps | 2.0 |
| 0.0186 | 0.51636 | -65.3 | Q, Q_N, from operating point | -42.4 | Q_N, from operating point | 22.9 | 11 | 11 | 2.12 ps/ps | 1.9 |
| 0.0186 | 0.8 | -96.4 | Q, Q_N, from operating point | -74.6 | Q_N, from operating point | 21.8 | 10 | 9 | 2.34 ps/ps | 1.9 |
| 0.0186 | 1.263 | -135.0 | Q, Q_N, from operating point | -114.6 | Q_N, from operating point | 20.4 | 10 | 10 | 2.58 ps/ps | 1.9 |
| 0.0186 | 1.85 | -174.2 | Q, Q_N, from operating point | -154.1 | Q_N, from operating point | 20.1 | 8 | 9 | 2.71 ps/ps | 2.0 |
| 0.0186 | 2.5074 | -210.2 | Q, Q_N, from operating point | -190.4 | Q_N, from operating point | 19.7 | 7 | 9 | 2.85 ps/ps | 2.1 |
| 0.16 | 0.0186 | 100.8 | Q, Q_N, from operating point | 135.6 | Q_N, from operating point | 34.8 | 20 | 8 | 1.19 ps/ps | 2.1 |
| 0.16 | 0.11 | 66.7 | Q, Q_N, from operating point | 96.8 | Q_N, from operating point | 30.1 | 15 | 8 | 1.45 ps/ps | 2.0 |
| 0.16 | 0.23 | 37.3 | Q, Q_N, from operating point | 64.1 | Q_N, from operating point | 26.7 | 6 | 8 | 1.7 ps/ps | 2.0 |
| 0.16 | 0.51636 | -7.4 | Q, Q_N, from operating point | 15.9 | Q_N, from operating point | 23.3 | 8 | 8 | 2.15 ps/ps | 1.8 |
| 0.16 | 0.8 | -38.5 | Q, Q_N, from operating point | -16.5 | Q_N, from operating point | 22.0 | 7 | 9 | 2.34 ps/ps | 1.9 |
| 0.16 | 1.263 | -77.6 | Q, Q_N, from operating point | -56.7 | Q_N, from operating point | 20.9 | 9 | 9 | 2.57 ps/ps | 1.9 |
| 0.16 | 1.85 | -116.5 | Q, Q_N, from operating point | -96.2 | Q_N, from operating point | 20.3 | 7 | 9 | 2.74 ps/ps | 2.0 |
| 0.16 | 2.5074 | -152.5 | Q, Q_N, from operating point | -132.5 | Q_N, from operating point | 20.0 | 7 | 8 | 2.84 ps/ps | 2.1 |
| 0.33 | 0.0186 | 149.5 | Q, Q_N, from operating point | 185.7 | Q_N, from operating point | 36.2 | 11 | 9 | 1.18 ps/ps | 2.1 |
| 0.33 | 0.11 | 114.9 | Q, Q_N, from operating point | 146.7 | Q_N, from operating point | 31.8 | 10 | 9 | 1.42 ps/ps | 2.1 |
| 0.33 | 0.23 | 85.2 | Q, Q_N, from operating point | 113.4 | Q_N, from operating point | 28.2 | 6 | 9 | 1.67 ps/ps | 2.0 |
| 0.33 | 0.51636 | 40.0 | Q, Q_N, from operating point | 64.6 | Q_N, from operating point | 24.6 | 10 | 9 | 2.05 ps/ps | 1.9 |
| 0.33 | 0.8 | 8.6 | Q, Q_N, from operating point | 31.6 | Q_N, from operating point | 23.0 | 7 | 9 | 2.25 ps/ps | 2.0 |
| 0.33 | 1.263 | -30.5 | Q, Q_N, from operating point | -9.0 | Q_N, from operating point | 21.5 | 7 | 10 | 2.41 ps/ps | 2.0 |
| 0.33 | 1.85 | -69.4 | Q, Q_N, from operating point | -48.7 | Q_N, from operating point | 20.7 | 7 | 9 | 2.63 ps/ps | 2.1 |
| 0.33 | 2.5074 | -105.4 | Q, Q_N, from operating point | -85.1 | Q_N, from operating point | 20.3 | 7 | 8 | 2.71 ps/ps | 2.2 |
| 0.51636 | 0.0186 | 188.6 | Q, Q_N, from operating point | 226.5 | Q_N, from operating point | 38.0 | 9 | 9 | 1.16 ps/ps | 2.2 |
| 0.51636 | 0.11 | 153.5 | Q, Q_N, from operating point | 187.1 | Q_N, from operating point | 33.5 | 6 | 9 | 1.41 ps/ps | 2.1 |
| 0.51636 | 0.23 | 123.8 | Q, Q_N, from operating point | 153.8 | Q_N, from operating point | 30.0 | 7 | 8 | 1.59 ps/ps | 2.1 |
| 0.51636 | 0.51636 | 77.8 | Q, Q_N, from operating point | 104.0 | Q_N, from operating point | 26.2 | 8 | 10 | 1.95 ps/ps | 2.0 |
| 0.51636 | 0.8 | 46.4 | Q, Q_N, from operating point | 70.6 | Q_N, from operating point | 24.2 | 7 | 9 | 2.17 ps/ps | 2.0 |
| 0.51636 | 1.263 | 7.0 | Q, Q_N, from operating point | 29.4 | Q_N, from operating point | 22.5 | 7 | 9 | 2.42 ps/ps | 2.0 |
| 0.51636 | 1.85 | -31.9 | Q, Q_N, from operating point | -10.6 | Q_N, from operating point | 21.3 | 7 | 9 | 2.64 ps/ps | 2.1 |
| 0.51636 | 2.5074 | -67.9 | Q, Q_N, from operating point | -47.1 | Q_N, from operating point | 20.8 | 7 | 10 | 2.8 ps/ps | 2.1 |
| 0.8 | 0.0186 | 234.1 | Q, Q_N, from operating point | 275.4 | Q_N, from operating point | 41.3 | 8 | 9 | 1.12 ps/ps | 2.3 |
| 0.8 | 0.11 | 199.1 | Q, Q_N, from operating point | 235.5 | Q_N, from operating point | 36.5 | 5 | 9 | 1.35 ps/ps | 2.2 |
| 0.8 | 0.23 | 168.5 | Q, Q_N, from operating point | 201.9 | Q_N, from operating point | 33.4 | 10 | 8 | 1.5 ps/ps | 2.2 |
| 0.8 | 0.51636 | 122.5 | Q, Q_N, from operating point | 151.3 | Q_N, from operating point | 28.8 | 8 | 9 | 1.81 ps/ps | 2.2 |
| 0.8 | 0.8 | 90.5 | Q, Q_N, from operating point | 117.0 | Q_N, from operating point | 26.4 | 9 | 9 | 2.04 ps/ps | 2.2 |
| 0.8 | 1.263 | 51.1 | Q, Q_N, from operating point | 75.2 | Q_N, from operating point | 24.1 | 7 | 10 | 2.26 ps/ps | 2.2 |
| 0.8 | 1.85 | 12.0 | Q, Q_N, from operating point | 34.6 | Q_N, from operating point | 22.6 | 7 | 9 | 2.49 ps/ps | 2.2 |
| 0.8 | 2.5074 | -24.0 | Q, Q_N, from operating point | -2.1 | Q_N, from operating point | 21.9 | 7 | 10 | 2.66 ps/ps | 2.2 |
| 1.263 | 0.0186 | 291.5 | Q, Q_N, from operating point | 337.5 | Q_N, from operating point | 46.1 | 6 | 9 | 1.06 ps/ps | 2.4 |
| 1.263 | 0.11 | 255.8 | Q, Q_N, from operating point | 297.6 | Q_N, from operating point | 41.8 | 6 | 8 | 1.22 ps/ps | 2.4 |
| 1.263 | 0.23 | 225.2 | Q, Q_N, from operating point | 263.0 | Q_N, from operating point | 37.8 | 4 | 10 | 1.39 ps/ps | 2.4 |
| 1.263 | 0.51636 | 178.3 | Q, Q_N, from operating point | 211.0 | Q_N, from operating point | 32.7 | 10 | 10 | 1.61 ps/ps | 2.5 |
| 1.263 | 0.8 | 146.4 | Q, Q_N, from operating point | 175.9 | Q_N, from operating point | 29.5 | 7 | 9 | 1.85 ps/ps | 2.4 |
| 1.263 | 1.263 | 106.1 | Q, Q_N, from operating point | 133.1 | Q_N, from operating point | 27.0 | 9 | 10 | 2.08 ps/ps | 2.4 |
| 1.263 | 1.85 | 66.7 | Q, Q_N, from operating point | 91.7 | Q_N, from operating point | 25.0 | 7 | 15 | 2.29 ps/ps | 2.4 |
| 1.263 | 2.5074 | 30.7 | Q, Q_N, from operating point | 54.5 | Q_N, from operating point | 23.8 | 7 | 14 | 2.51 ps/ps | 2.4 |
| 1.85 | 0.0186 | 347.4 | Q, Q_N, from operating point | 400.1 | Q_N, from operating point | 52.7 | 7 | 9 | 0.957 ps/ps | 2.6 |
| 1.85 | 0.11 | 313.3 | Q, Q_N, from operating point | 359.9 | Q_N, from operating point | 46.6 | 4 | 10 | 1.1 ps/ps | 2.7 |
| 1.85 | 0.23 | 281.3 | Q, Q_N, from operating point | 324.0 | Q_N, from operating point | 42.7 | 7 | 8 | 1.23 ps/ps | 2.7 |
| 1.85 | 0.51636 | 233.8 | Q, Q_N, from operating point | 270.9 | Q_N, from operating point | 37.1 | 8 | 9 | 1.49 ps/ps | 2.7 |
| 1.85 | 0.8 | 200.8 | Q, Q_N, from operating point | 234.4 | Q_N, from operating point | 33.5 | 8 | 9 | 1.64 ps/ps | 2.7 |
| 1.85 | 1.263 | 160.6 | Q, Q_N, from operating point | 191.2 | Q_N, from operating point | 30.6 | 7 | 10 | 1.87 ps/ps | 2.6 |
| 1.85 | 1.85 | 120.6 | Q, Q_N, from operating point | 148.9 | Q_N, from operating point | 28.3 | 9 | 9 | 2.08 ps/ps | 2.6 |
| 1.85 | 2.5074 | 84.3 | Q, Q_N, from operating point | 110.9 | Q_N, from operating point | 26.6 | 7 | 14 | 2.23 ps/ps | 2.6 |
| 2.5074 | 0.0186 | 398.2 | Q, Q_N, from operating point | 458.6 | Q_N, from operating point | 60.4 | 6 | 10 | 0.843 ps/ps | 3.0 |
| 2.5074 | 0.11 | 363.2 | Q, Q_N, from operating point | 416.8 | Q_N, from operating point | 53.6 | 5 | 9 | 0.991 ps/ps | 3.0 |
| 2.5074 | 0.23 | 332.9 | Q, Q_N, from operating point | 381.3 | Q_N, from operating point | 48.4 | 7 | 10 | 1.09 ps/ps | 3.1 |
| 2.5074 | 0.51636 | 283.9 | Q, Q_N, from operating point | 326.2 | Q_N, from operating point | 42.3 | 7 | 10 | 1.32 ps/ps | 3.0 |
| 2.5074 | 0.8 | 251.0 | Q, Q_N, from operating point | 289.2 | Q_N, from operating point | 38.3 | 7 | 9 | 1.49 ps/ps | 3.0 |
| 2.5074 | 1.263 | 210.2 | Q, Q_N, from operating point | 245.0 | Q_N, from operating point | 34.8 | 6 | 10 | 1.67 ps/ps | 2.9 |
| 2.5074 | 1.85 | 170.2 | Q, Q_N, from operating point | 202.0 | Q_N, from operating point | 31.8 | 8 | 9 | 1.86 ps/ps | 2.9 |
| 2.5074 | 2.5074 | 133.6 | Q, Q_N, from operating point | 163.3 | Q_N, from operating point | 29.7 | 7 | 9 | 2.02 ps/ps | 2.9 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -36.8 | Q, Q_N, from capture | -36.8 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.16 | 11.2 | Q, Q_N, from capture | 11.2 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | 59.2 | Q, Q_N, from capture | 59.2 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 72.4 | Q, Q_N, from capture | 72.4 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.8 | 104.5 | Q, Q_N, from capture | 104.5 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 144.8 | Q, Q_N, from capture | 144.8 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.85 | 184.8 | Q, Q_N, from capture | 184.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 221.9 | Q, Q_N, from capture | 221.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -95.5 | Q, Q_N, from capture | -95.5 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.16 | -47.0 | Q, Q_N, from capture | -47.0 | Q, Q_N, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.42 | 1.3 | Q, Q_N, from capture | 1.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.51636 | 14.9 | Q, Q_N, from capture | 14.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.8 | 46.6 | Q, Q_N, from capture | 46.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.263 | 86.5 | Q, Q_N, from capture | 86.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.85 | 126.4 | Q, Q_N, from capture | 126.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 2.5074 | 163.2 | Q, Q_N, from capture | 163.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.0186 | -143.8 | Q, Q_N, from capture | -143.8 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.16 | -94.9 | Q, Q_N, from capture | -94.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.42 | -46.1 | Q, Q_N, from capture | -46.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.51636 | -32.7 | Q, Q_N, from capture | -32.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 0.8 | -0.5 | Q, Q_N, from capture | -0.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 1.263 | 39.4 | Q, Q_N, from capture | 39.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 1.85 | 79.3 | Q, Q_N, from capture | 79.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.33 | 2.5074 | 115.5 | Q, Q_N, from capture | 115.5 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -182.5 | Q, Q_N, from capture | -182.5 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.16 | -133.0 | Q, Q_N, from capture | -133.0 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | -83.9 | Q, Q_N, from capture | -83.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -70.7 | Q, Q_N, from capture | -70.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.8 | -38.3 | Q, Q_N, from capture | -38.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 1.7 | Q, Q_N, from capture | 1.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.85 | 41.6 | Q, Q_N, from capture | 41.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 77.8 | Q, Q_N, from capture | 77.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -227.9 | Q, Q_N, from capture | -227.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -179.1 | Q, Q_N, from capture | -179.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | -128.9 | Q, Q_N, from capture | -128.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -115.3 | Q, Q_N, from capture | -115.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.8 | -83.0 | Q, Q_N, from capture | -83.0 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | -42.5 | Q, Q_N, from capture | -42.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.85 | -2.6 | Q, Q_N, from capture | -2.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | 33.6 | Q, Q_N, from capture | 33.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -284.7 | Q, Q_N, from capture | -284.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -235.8 | Q, Q_N, from capture | -235.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -185.2 | Q, Q_N, from capture | -185.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -171.4 | Q, Q_N, from capture | -171.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.8 | -138.6 | Q, Q_N, from capture | -138.6 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -97.8 | Q, Q_N, from capture | -97.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.85 | -57.6 | Q, Q_N, from capture | -57.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -21.3 | Q, Q_N, from capture | -21.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -341.5 | Q, Q_N, from capture | -341.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -291.9 | Q, Q_N, from capture | -291.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -241.4 | Q, Q_N, from capture | -241.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -227.5 | Q, Q_N, from capture | -227.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.8 | -194.1 | Q, Q_N, from capture | -194.1 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -153.0 | Q, Q_N, from capture | -153.0 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.85 | -112.2 | Q, Q_N, from capture | -112.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | -75.5 | Q, Q_N, from capture | -75.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -393.2 | Q, Q_N, from capture | -393.2 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -343.5 | Q, Q_N, from capture | -343.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -292.2 | Q, Q_N, from capture | -292.2 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -278.3 | Q, Q_N, from capture | -278.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.8 | -244.9 | Q, Q_N, from capture | -244.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -203.3 | Q, Q_N, from capture | -203.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.85 | -162.1 | Q, Q_N, from capture | -162.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -125.1 | Q, Q_N, from capture | -125.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Recovery of SET_B rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -27.9 | Q, Q_N, from operating point | 36.7 | Q_N, from operating point | 64.6 | 26 | 13 | 0.98 ps/ps | 2.2 |
| 0.0186 | 0.16 | -82.8 | Q, Q_N, from operating point | -21.7 | Q_N, from operating point | 61.1 | 20 | 19 | 0.961 ps/ps | 2.8, solved 2.7 |
| 0.0186 | 0.42 | -141.1 | Q, Q_N, from operating point | -86.7 | Q_N, from operating point | 54.4 | 12 | 19 | 0.849 ps/ps | 4.0, solved 3.8 |
| 0.0186 | 0.51636 | -157.2 | Q, Q_N, from operating point | -104.6 | Q_N, from operating point | 52.6 | 10 | 20 | 0.835 ps/ps | 4.3, solved 4.4 |
| 0.0186 | 0.8 | -194.9 | Q, Q_N, from operating point | -148.4 | Q_N, from operating point | 46.5 | 8 | 20 | 0.777 ps/ps | 5.2, solved 5.2 |
| 0.0186 | 1.263 | -241.3 | Q, Q_N, from operating point | -201.8 | Q_N, from operating point | 39.5 | 8 | 19 | 0.776 ps/ps | 6.0, solved 5.8 |
| 0.0186 | 1.85 | -286.6 | Q, Q_N, from operating point | -251.6 | Q_N, from operating point | 35.0 | 7 | 15 | 0.789 ps/ps | 6.6, solved 6.5 |
| 0.0186 | 2.5074 | -326.7 | Q, Q_N, from operating point | -294.7 | Q_N, from operating point | 32.1 | 7 | 13 | 0.782 ps/ps | 7.4, solved 6.7 |
| 0.23 | 0.0186 | 26.2 | Q, Q_N, from operating point | 104.4 | Q_N, from operating point | 78.3 | 20 | 17 | 0.886 ps/ps | 2.4 |
| 0.23 | 0.16 | -28.7 | Q, Q_N, from operating point | 44.5 | Q_N, from operating point | 73.2 | 15 | 18 | 0.89 ps/ps | 3.0, solved 3.1 |
| 0.23 | 0.42 | -86.0 | Q, Q_N, from operating point | -20.6 | Q_N, from operating point | 65.4 | 8 | 20 | 0.84 ps/ps | 4.0, solved 4.2 |
| 0.23 | 0.51636 | -101.6 | Q, Q_N, from operating point | -38.6 | Q_N, from operating point | 63.0 | 7 | 20 | 0.82 ps/ps | 4.4, solved 4.4 |
| 0.23 | 0.8 | -139.3 | Q, Q_N, from operating point | -82.1 | Q_N, from operating point | 57.2 | 8 | 19 | 0.784 ps/ps | 5.2, solved 4.9 |
| 0.23 | 1.263 | -185.3 | Q, Q_N, from operating point | -135.0 | Q_N, from operating point | 50.3 | 6 | 19 | 0.75 ps/ps | 6.2, solved 5.7 |
| 0.23 | 1.85 | -230.5 | Q, Q_N, from operating point | -184.8 | Q_N, from operating point | 45.8 | 6 | 19 | 0.721 ps/ps | 7.3, solved 6.8 |
| 0.23 | 2.5074 | -270.7 | Q, Q_N, from operating point | -228.3 | Q_N, from operating point | 42.4 | 5 | 20 | 0.696 ps/ps | 8.3, solved 7.6 |
| 0.51636 | 0.0186 | 63.0 | Q, Q_N, from operating point | 179.6 | Q_N, from operating point | 116.6 | 16 | 21 | 0.507 ps/ps | 4.2 |
| 0.51636 | 0.16 | 8.1 | Q, Q_N, from operating point | 116.2 | Q_N, from operating point | 108.1 | 7 | 22 | 0.675 ps/ps | 4.0, solved 4.0 |
| 0.51636 | 0.42 | -48.7 | Q, Q_N, from operating point | 50.5 | Q_N, from operating point | 99.2 | 6 | 21 | 0.704 ps/ps | 4.8, solved 4.9 |
| 0.51636 | 0.51636 | -64.3 | Q, Q_N, from operating point | 32.3 | Q_N, from operating point | 96.6 | 7 | 20 | 0.699 ps/ps | 5.1, solved 5.0, ill-conditioned |
| 0.51636 | 0.8 | -101.2 | Q, Q_N, from operating point | -11.1 | Q_N, from operating point | 90.1 | 9 | 20 | 0.676 ps/ps | 6.0, solved 5.9, ill-conditioned |
| 0.51636 | 1.263 | -146.7 | Q, Q_N, from operating point | -64.8 | Q_N, from operating point | 81.9 | 6 | 20 | 0.645 ps/ps | 7.2, solved 7.1, ill-conditioned |
| 0.51636 | 1.85 | -191.5 | Q, Q_N, from operating point | -116.2 | Q_N, from operating point | 75.3 | 8 | 20 | 0.618 ps/ps | 8.5, solved 8.4, ill-conditioned |
| 0.51636 | 2.5074 | -231.6 | Q, Q_N, from operating point | -161.3 | Q_N, from operating point | 70.3 | 6 | 19 | 0.585 ps/ps | 9.9, solved 9.6, ill-conditioned |
| 0.65818 | 0.0186 | 76.4 | Q, Q_N, from operating point | 222.9 | Q_N, from operating point | 146.5 | 10 | 25 | 0.297 ps/ps | 7.1, solved 6.0 |
| 0.65818 | 0.16 | 21.5 | Q, Q_N, from operating point | 153.2 | Q_N, from operating point | 131.6 | 6 | 25 | 0.435 ps/ps | 6.2, solved 5.4 |
| 0.65818 | 0.42 | -35.2 | Q, Q_N, from operating point | 84.4 | Q_N, from operating point | 119.6 | 6 | 24 | 0.582 ps/ps | 5.8, solved 5.6, ill-conditioned |
| 0.65818 | 0.51636 | -50.8 | Q, Q_N, from operating point | 66.0 | Q_N, from operating point | 116.8 | 6 | 22 | 0.607 ps/ps | 5.9, solved 5.8, ill-conditioned |
| 0.65818 | 0.8 | -87.7 | Q, Q_N, from operating point | 22.2 | Q_N, from operating point | 110.0 | 6 | 23 | 0.594 ps/ps | 6.8, solved 6.6, ill-conditioned |
| 0.65818 | 1.263 | -133.3 | Q, Q_N, from operating point | -31.6 | Q_N, from operating point | 101.6 | 8 | 21 | 0.586 ps/ps | 7.9, solved 7.6, ill-conditioned |
| 0.65818 | 1.85 | -177.6 | Q, Q_N, from operating point | -83.2 | Q_N, from operating point | 94.4 | 6 | 20 | 0.557 ps/ps | 9.4, solved 9.0, ill-conditioned |
| 0.65818 | 2.5074 | -217.7 | Q, Q_N, from operating point | -128.8 | Q_N, from operating point | 88.9 | 6 | 20 | 0.556 ps/ps | 10.4, solved 10.2, ill-conditioned |
| 0.8 | 0.0186 | 88.5 | Q, Q_N, from operating point | 273.7 | Q_N, from operating point | 185.2 | 9 | 28 | 0.19 ps/ps | 11.1, solved 10.6 |
| 0.8 | 0.16 | 33.6 | Q, Q_N, from operating point | 196.1 | Q_N, from operating point | 162.5 | 5 | 30 | 0.265 ps/ps | 10.2, solved 9.2 |
| 0.8 | 0.42 | -23.6 | Q, Q_N, from operating point | 119.4 | Q_N, from operating point | 143.1 | 8 | 26 | 0.424 ps/ps | 8.0, solved 7.1, ill-conditioned |
| 0.8 | 0.51636 | -38.8 | Q, Q_N, from operating point | 100.0 | Q_N, from operating point | 138.8 | 6 | 23 | 0.472 ps/ps | 7.6, solved 7.0, ill-conditioned |
| 0.8 | 0.8 | -75.6 | Q, Q_N, from operating point | 54.8 | Q_N, from operating point | 130.4 | 6 | 24 | 0.518 ps/ps | 7.8, solved 7.3, ill-conditioned |
| 0.8 | 1.263 | -121.2 | Q, Q_N, from operating point | 0.4 | Q_N, from operating point | 121.5 | 8 | 23 | 0.531 ps/ps | 8.7, solved 8.5, ill-conditioned |
| 0.8 | 1.85 | -165.5 | Q, Q_N, from operating point | -51.8 | Q_N, from operating point | 113.8 | 6 | 20 | 0.536 ps/ps | 9.8, solved 9.5, ill-conditioned |
| 0.8 | 2.5074 | -205.7 | Q, Q_N, from operating point | -97.8 | Q_N, from operating point | 107.8 | 5 | 20 | 0.526 ps/ps | 11.0, solved 10.7, ill-conditioned |
| 1.0315 | 0.0186 | 106.1 | Q, Q_N, from operating point | 375.1 | Q_N, from capture | 269.0 | 8 | 26 | 0.109 ps/ps | 19.3, solved 18.0 |
| 1.0315 | 0.16 | 51.2 | Q, Q_N, from operating point | 280.7 | Q, Q_N, from operating point | 229.4 | 4 | 27 | 0.177 ps/ps | 17.9, solved 15.2, ill-conditioned |
| 1.0315 | 0.42 | -6.0 | Q, Q_N, from operating point | 190.5 | Q, from operating point | 196.5 | 5 | 30 | 0.227 ps/ps | 17.0, solved 14.5, ill-conditioned |
| 1.0315 | 0.51636 | -21.4 | Q, Q_N, from operating point | 166.5 | Q, from operating point | 187.9 | 6 | 28 | 0.268 ps/ps | 15.1, solved 13.5, ill-conditioned |
| 1.0315 | 0.8 | -57.8 | Q, Q_N, from operating point | 113.1 | Q, from operating point | 170.9 | 6 | 27 | 0.323 ps/ps | 13.9, solved 11.5, ill-conditioned |
| 1.0315 | 1.263 | -103.3 | Q, Q_N, from operating point | 53.5 | Q, from operating point | 156.8 | 8 | 24 | 0.451 ps/ps | 11.3, solved 10.6, ill-conditioned |
| 1.0315 | 1.85 | -147.7 | Q, Q_N, from operating point | -1.3 | Q, from operating point | 146.3 | 5 | 24 | 0.485 ps/ps | 11.8, solved 11.1, ill-conditioned |
| 1.0315 | 2.5074 | -187.3 | Q, Q_N, from operating point | -49.3 | Q, from operating point | 138.0 | 6 | 22 | 0.497 ps/ps | 12.6, solved 11.7, ill-conditioned |
| 1.263 | 0.0186 | 122.3 | Q, Q_N, from operating point | 487.6 | Q_N, from capture | 365.3 | 5 | 24 | 0.0887 ps/ps | 23.8, solved 22.4 |
| 1.263 | 0.16 | 67.4 | Q, Q_N, from operating point | 383.3 | Q, from operating point | 316.0 | 5 | 23 | 0.129 ps/ps | 24.5, solved 22.0, ill-conditioned |
| 1.263 | 0.42 | 10.1 | Q, Q_N, from operating point | 280.5 | Q, from operating point | 270.4 | 5 | 26 | 0.161 ps/ps | 23.9, solved 21.4, ill-conditioned |
| 1.263 | 0.51636 | -5.3 | Q, Q_N, from operating point | 253.2 | Q, from operating point | 258.5 | 5 | 25 | 0.173 ps/ps | 23.3, solved 21.1, ill-conditioned |
| 1.263 | 0.8 | -41.7 | Q, Q_N, from operating point | 187.5 | Q, from operating point | 229.2 | 6 | 29 | 0.218 ps/ps | 20.7, solved 19.2, ill-conditioned |
| 1.263 | 1.263 | -87.2 | Q, Q_N, from operating point | 114.1 | Q, from operating point | 201.3 | 8 | 28 | 0.298 ps/ps | 17.1, solved 15.2, ill-conditioned |
| 1.263 | 1.85 | -131.2 | Q, Q_N, from operating point | 52.7 | Q, from operating point | 183.9 | 6 | 24 | 0.38 ps/ps | 15.0, solved 13.5, ill-conditioned |
| 1.263 | 2.5074 | -170.9 | Q, Q_N, from operating point | 1.6 | Q, from operating point | 172.5 | 5 | 24 | 0.436 ps/ps | 14.3, solved 13.4, ill-conditioned |
| 1.5565 | 0.0186 | 141.1 | Q, Q_N, from operating point | 632.7 | Q_N, from operating point | 491.6 | 5 | 24 | 0.0714 ps/ps | 29.5, solved 27.7 |
| 1.5565 | 0.16 | 86.2 | Q, Q_N, from operating point | 518.9 | Q, from operating point | 432.7 | 5 | 22 | 0.103 ps/ps | 30.8, solved 27.8, ill-conditioned |
| 1.5565 | 0.42 | 29.5 | Q, Q_N, from operating point | 402.4 | Q, from operating point | 373.0 | 5 | 23 | 0.126 ps/ps | 30.5, solved 27.6, ill-conditioned |
| 1.5565 | 0.51636 | 14.1 | Q, Q_N, from operating point | 371.9 | Q, from operating point | 357.8 | 5 | 22 | 0.137 ps/ps | 29.5, solved 27.6, ill-conditioned |
| 1.5565 | 0.8 | -22.6 | Q, Q_N, from operating point | 298.6 | Q, from operating point | 321.2 | 6 | 26 | 0.154 ps/ps | 29.2, solved 27.1, ill-conditioned |
| 1.5565 | 1.263 | -67.6 | Q, Q_N, from operating point | 209.1 | Q, from operating point | 276.7 | 6 | 27 | 0.183 ps/ps | 27.8, solved 24.8, ill-conditioned |
| 1.5565 | 1.85 | -111.6 | Q, Q_N, from operating point | 130.1 | Q, from operating point | 241.7 | 7 | 28 | 0.252 ps/ps | 22.6, solved 20.4, ill-conditioned |
| 1.5565 | 2.5074 | -151.3 | Q, Q_N, from operating point | 69.2 | Q, from operating point | 220.5 | 5 | 25 | 0.301 ps/ps | 20.8, solved 17.2, ill-conditioned |
| 1.85 | 0.0186 | 159.5 | Q, Q_N, from operating point | 778.4 | Q_N, from operating point | 618.9 | 8 | 23 | 0.0591 ps/ps | 35.7, solved 32.7 |
| 1.85 | 0.16 | 104.6 | Q, Q_N, from operating point | 657.1 | Q, from operating point | 552.5 | 5 | 22 | 0.0885 ps/ps | 35.8, solved 34.5, ill-conditioned |
| 1.85 | 0.42 | 47.3 | Q, Q_N, from operating point | 528.1 | Q, from operating point | 480.8 | 7 | 22 | 0.107 ps/ps | 36.0, solved 33.0, ill-conditioned |
| 1.85 | 0.51636 | 32.5 | Q, Q_N, from operating point | 494.5 | Q, from operating point | 462.1 | 5 | 22 | 0.115 ps/ps | 35.0, solved 33.6, ill-conditioned |
| 1.85 | 0.8 | -4.2 | Q, Q_N, from operating point | 412.1 | Q, from operating point | 416.2 | 5 | 23 | 0.132 ps/ps | 34.2, solved 32.0, ill-conditioned |
| 1.85 | 1.263 | -49.2 | Q, Q_N, from operating point | 316.1 | Q, from operating point | 365.3 | 6 | 25 | 0.151 ps/ps | 33.8, solved 31.4, ill-conditioned |
| 1.85 | 1.85 | -93.2 | Q, Q_N, from operating point | 223.9 | Q, from operating point | 317.1 | 6 | 26 | 0.173 ps/ps | 32.9, solved 30.0, ill-conditioned |
| 1.85 | 2.5074 | -132.9 | Q, Q_N, from operating point | 147.8 | Q, from operating point | 280.7 | 7 | 28 | 0.212 ps/ps | 29.5, solved 25.7, ill-conditioned |
| 2.5074 | 0.0186 | 197.0 | Q, Q_N, from operating point | 1106.5 | Q, from capture | 909.5 | 5 | 24 | 0.0536 ps/ps | 48.0, solved 44.0 |
| 2.5074 | 0.16 | 142.1 | Q, Q_N, from operating point | 962.7 | Q, from operating point | 820.7 | 4 | 23 | 0.0659 ps/ps | 48.0, solved 44.2 |
| 2.5074 | 0.42 | 85.3 | Q, Q_N, from operating point | 811.3 | Q, from operating point | 726.0 | 6 | 23 | 0.0818 ps/ps | 47.0, solved 44.4, ill-conditioned |
| 2.5074 | 0.51636 | 69.9 | Q, Q_N, from operating point | 771.7 | Q, from operating point | 701.7 | 7 | 22 | 0.0852 ps/ps | 47.4, solved 45.3, ill-conditioned |
| 2.5074 | 0.8 | 33.3 | Q, Q_N, from operating point | 673.5 | Q, from operating point | 640.2 | 5 | 22 | 0.0966 ps/ps | 46.6, solved 43.6, ill-conditioned |
| 2.5074 | 1.263 | -11.3 | Q, Q_N, from operating point | 557.0 | Q, from operating point | 568.2 | 6 | 23 | 0.109 ps/ps | 46.8, solved 43.3, ill-conditioned |
| 2.5074 | 1.85 | -54.8 | Q, Q_N, from operating point | 449.0 | Q, from operating point | 503.8 | 6 | 23 | 0.126 ps/ps | 45.2, solved 41.5, ill-conditioned |
| 2.5074 | 2.5074 | -94.4 | Q, Q_N, from operating point | 357.5 | Q, from operating point | 452.0 | 6 | 25 | 0.14 ps/ps | 44.5, solved 41.3, ill-conditioned |

51 of 80 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of SET_B rising to CLK when SCE

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 33.4 | Q, Q_N, from capture | 33.4 | Q, Q_N, from capture | 0.0 | 26 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.16 | 88.0 | Q, Q_N, from capture | 88.0 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | 145.7 | Q, Q_N, from capture | 145.7 | Q, Q_N, from capture | 0.0 | 14 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | 161.6 | Q, Q_N, from capture | 161.6 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.8 | 198.5 | Q, Q_N, from capture | 198.5 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | 244.4 | Q, Q_N, from capture | 244.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.85 | 288.6 | Q, Q_N, from capture | 288.6 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 329.4 | Q, Q_N, from capture | 329.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.0186 | -5.0 | Q, Q_N, from capture | -5.0 | Q, Q_N, from capture | 0.0 | 20 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.16 | 49.5 | Q, Q_N, from capture | 49.5 | Q, Q_N, from capture | 0.0 | 15 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.42 | 106.3 | Q, Q_N, from capture | 106.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.51636 | 121.4 | Q, Q_N, from capture | 121.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 0.8 | 158.5 | Q, Q_N, from capture | 158.5 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.263 | 203.8 | Q, Q_N, from capture | 203.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 1.85 | 247.3 | Q, Q_N, from capture | 247.3 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.16 | 2.5074 | 287.4 | Q, Q_N, from capture | 287.4 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.0186 | -42.4 | Q, Q_N, from capture | -42.4 | Q, Q_N, from capture | 0.0 | 16 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.16 | 12.1 | Q, Q_N, from capture | 12.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.42 | 68.4 | Q, Q_N, from capture | 68.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.51636 | 83.5 | Q, Q_N, from capture | 83.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 0.8 | 119.4 | Q, Q_N, from capture | 119.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 1.263 | 163.8 | Q, Q_N, from capture | 163.8 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 1.85 | 207.5 | Q, Q_N, from capture | 207.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.42 | 2.5074 | 246.6 | Q, Q_N, from capture | 246.6 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -52.6 | Q, Q_N, from capture | -52.6 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.16 | 2.1 | Q, Q_N, from capture | 2.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | 58.2 | Q, Q_N, from capture | 58.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | 73.4 | Q, Q_N, from capture | 73.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.8 | 109.4 | Q, Q_N, from capture | 109.4 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.263 | 153.5 | Q, Q_N, from capture | 153.5 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 1.85 | 197.2 | Q, Q_N, from capture | 197.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | 236.1 | Q, Q_N, from capture | 236.1 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -77.8 | Q, Q_N, from capture | -77.8 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.16 | -23.3 | Q, Q_N, from capture | -23.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | 33.2 | Q, Q_N, from capture | 33.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | 48.4 | Q, Q_N, from capture | 48.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.8 | 84.2 | Q, Q_N, from capture | 84.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | 128.4 | Q, Q_N, from capture | 128.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.85 | 171.9 | Q, Q_N, from capture | 171.9 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | 210.2 | Q, Q_N, from capture | 210.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -112.4 | Q, Q_N, from capture | -112.4 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.16 | -57.5 | Q, Q_N, from capture | -57.5 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -0.9 | Q, Q_N, from capture | -0.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | 13.9 | Q, Q_N, from capture | 13.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.8 | 49.9 | Q, Q_N, from capture | 49.9 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | 94.3 | Q, Q_N, from capture | 94.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.85 | 136.9 | Q, Q_N, from capture | 136.9 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | 175.2 | Q, Q_N, from capture | 175.2 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.0186 | -149.3 | Q, Q_N, from capture | -149.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.16 | -95.1 | Q, Q_N, from capture | -95.1 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -38.6 | Q, Q_N, from capture | -38.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -23.4 | Q, Q_N, from capture | -23.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.8 | 12.5 | Q, Q_N, from capture | 12.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | 56.5 | Q, Q_N, from capture | 56.5 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.85 | 99.1 | Q, Q_N, from capture | 99.1 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | 137.4 | Q, Q_N, from capture | 137.4 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -186.5 | Q, Q_N, from capture | -186.5 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.16 | -131.9 | Q, Q_N, from capture | -131.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -75.7 | Q, Q_N, from capture | -75.7 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -60.6 | Q, Q_N, from capture | -60.6 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.8 | -24.6 | Q, Q_N, from capture | -24.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | 19.2 | Q, Q_N, from capture | 19.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.85 | 61.8 | Q, Q_N, from capture | 61.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | 100.3 | Q, Q_N, from capture | 100.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through D, stored through SCD), and the bound names the one that set it.

The other history (stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 13 of 64 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 106.3 | Q, Q_N, stored through D | 135.7 | Q_N, stored through D | 29.4 | 17 | 10 | 1.3 ps/ps | 1.9 |
| 0.0186 | 0.11 | 81.6 | Q, Q_N, stored through D | 100.1 | Q_N, stored through D | 18.5 | 11 | 11 | 2.03 ps/ps | 1.5 |
| 0.0186 | 0.23 | 67.3 | Q, Q_N, stored through D | 79.0 | Q_N, stored through SCD | 11.7 | 21 | 14 | 3.6 ps/ps | 0.9 |
| 0.0186 | 0.51636 | 46.6 | Q, Q_N, stored through D | 54.7 | Q_N, stored through SCD | 8.0 | 20 | 14 | 6.11 ps/ps | 0.6 |
| 0.0186 | 0.8 | 32.0 | Q, Q_N, stored through D | 38.8 | Q_N, stored through D | 6.8 | 9 | 7 | 7.55 ps/ps | 0.6 |
| 0.0186 | 1.263 | 13.2 | Q, Q_N, stored through SCD | 18.8 | Q_N, stored through SCD | 5.6 | 10 | 11 | 8.96 ps/ps | 0.5 |
| 0.0186 | 1.85 | -5.8 | Q, Q_N, stored through SCD | -1.0 | Q_N, stored through D | 4.8 | 9 | 11 | 10.8 ps/ps | 0.5 |
| 0.0186 | 2.5074 | -23.3 | Q, Q_N, stored through D | -19.0 | Q_N, stored through D | 4.3 | 6 | 7 | 12.3 ps/ps | 0.5 |
| 0.23 | 0.0186 | 185.9 | Q, Q_N, stored through D | 214.9 | Q_N, stored through D | 29.0 | 12 | 7 | 1.29 ps/ps | 2.0 |
| 0.23 | 0.11 | 160.7 | Q, Q_N, stored through D | 179.4 | Q_N, stored through D | 18.7 | 10 | 6 | 1.99 ps/ps | 1.5 |
| 0.23 | 0.23 | 145.3 | Q, Q_N, stored through D | 157.1 | Q_N, stored through SCD | 11.9 | 15 | 9 | 3.56 ps/ps | 0.9 |
| 0.23 | 0.51636 | 123.0 | Q, Q_N, stored through D | 131.1 | Q_N, stored through D | 8.1 | 7 | 6 | 5.66 ps/ps | 0.7 |
| 0.23 | 0.8 | 107.5 | Q, Q_N, stored through D | 114.4 | Q_N, stored through D | 7.0 | 6 | 6 | 7.17 ps/ps | 0.6 |
| 0.23 | 1.263 | 88.5 | Q, Q_N, stored through D | 94.3 | Q_N, stored through D | 5.8 | 6 | 7 | 8.84 ps/ps | 0.6 |
| 0.23 | 1.85 | 69.5 | Q, Q_N, stored through SCD | 74.4 | Q_N, stored through D | 4.9 | 9 | 9 | 10.2 ps/ps | 0.5 |
| 0.23 | 2.5074 | 52.1 | Q, Q_N, stored through SCD | 56.3 | Q_N, stored through SCD | 4.3 | 8 | 10 | 12.4 ps/ps | 0.5 |
| 0.42 | 0.0186 | 242.6 | Q, Q_N, stored through D | 272.1 | Q_N, stored through D | 29.5 | 9 | 6 | 1.29 ps/ps | 2.0 |
| 0.42 | 0.11 | 216.2 | Q, Q_N, stored through D | 236.5 | Q_N, stored through D | 20.2 | 6 | 6 | 1.94 ps/ps | 1.5 |
| 0.42 | 0.23 | 199.2 | Q, Q_N, stored through D | 212.6 | Q_N, stored through SCD | 13.4 | 7 | 9 | 3.19 ps/ps | 1.1 |
| 0.42 | 0.51636 | 175.2 | Q, Q_N, stored through D | 184.6 | Q_N, stored through D | 9.4 | 5 | 7 | 5.11 ps/ps | 0.8 |
| 0.42 | 0.8 | 159.7 | Q, Q_N, stored through D | 167.2 | Q_N, stored through D | 7.5 | 5 | 7 | 6.33 ps/ps | 0.7 |
| 0.42 | 1.263 | 140.2 | Q, Q_N, stored through D | 146.3 | Q_N, stored through D | 6.1 | 5 | 7 | 7.81 ps/ps | 0.6 |
| 0.42 | 1.85 | 120.6 | Q, Q_N, stored through D | 126.0 | Q_N, stored through D | 5.4 | 5 | 6 | 9.59 ps/ps | 0.6 |
| 0.42 | 2.5074 | 103.2 | Q, Q_N, stored through D | 107.7 | Q_N, stored through D | 4.6 | 5 | 6 | 11.3 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 266.3 | Q, Q_N, stored through D | 295.8 | Q_N, stored through D | 29.5 | 8 | 6 | 1.31 ps/ps | 1.9 |
| 0.51636 | 0.11 | 239.1 | Q, Q_N, stored through D | 260.4 | Q_N, stored through D | 21.2 | 4 | 6 | 1.9 ps/ps | 1.6 |
| 0.51636 | 0.23 | 222.1 | Q, Q_N, stored through D | 235.9 | Q_N, stored through D | 13.8 | 4 | 7 | 3.02 ps/ps | 1.1 |
| 0.51636 | 0.51636 | 198.0 | Q, Q_N, stored through SCD | 207.1 | Q_N, stored through SCD | 9.1 | 7 | 10 | 5.21 ps/ps | 0.8 |
| 0.51636 | 0.8 | 181.0 | Q, Q_N, stored through D | 189.1 | Q_N, stored through D | 8.1 | 5 | 6 | 6.42 ps/ps | 0.7 |
| 0.51636 | 1.263 | 161.8 | Q, Q_N, stored through SCD | 168.0 | Q_N, stored through SCD | 6.2 | 7 | 10 | 7.45 ps/ps | 0.7 |
| 0.51636 | 1.85 | 141.9 | Q, Q_N, stored through D | 147.5 | Q_N, stored through D | 5.6 | 4 | 7 | 9.03 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 124.5 | Q, Q_N, stored through D | 129.1 | Q_N, stored through D | 4.5 | 4 | 7 | 10.9 ps/ps | 0.5 |
| 0.8 | 0.0186 | 324.3 | Q, Q_N, stored through D | 355.7 | Q_N, stored through D | 31.4 | 7 | 7 | 1.28 ps/ps | 2.0 |
| 0.8 | 0.11 | 296.3 | Q, Q_N, stored through D | 318.9 | Q_N, stored through D | 22.6 | 4 | 7 | 1.82 ps/ps | 1.6 |
| 0.8 | 0.23 | 277.6 | Q, Q_N, stored through D | 293.9 | Q_N, stored through D | 16.3 | 6 | 6 | 2.67 ps/ps | 1.3 |
| 0.8 | 0.51636 | 252.5 | Q, Q_N, stored through D | 263.1 | Q_N, stored through D | 10.5 | 4 | 6 | 4.14 ps/ps | 1.0 |
| 0.8 | 0.8 | 235.7 | Q, Q_N, stored through D | 243.9 | Q_N, stored through D | 8.2 | 4 | 7 | 5.6 ps/ps | 0.8 |
| 0.8 | 1.263 | 214.9 | Q, Q_N, stored through D | 221.7 | Q_N, stored through D | 6.8 | 4 | 6 | 6.76 ps/ps | 0.7 |
| 0.8 | 1.85 | 195.0 | Q, Q_N, stored through D | 200.7 | Q_N, stored through D | 5.7 | 4 | 6 | 8.07 ps/ps | 0.7 |
| 0.8 | 2.5074 | 177.1 | Q, Q_N, stored through D | 182.1 | Q_N, stored through D | 5.0 | 4 | 6 | 9.73 ps/ps | 0.6 |
| 1.263 | 0.0186 | 397.8 | Q, Q_N, stored through D | 431.3 | Q_N, stored through D | 33.5 | 6 | 6 | 1.24 ps/ps | 2.0 |
| 1.263 | 0.11 | 369.8 | Q, Q_N, stored through D | 394.6 | Q_N, stored through D | 24.7 | 3 | 6 | 1.59 ps/ps | 1.9 |
| 1.263 | 0.23 | 349.4 | Q, Q_N, stored through D | 367.3 | Q_N, stored through SCD | 18.0 | 9 | 10 | 2.34 ps/ps | 1.4 |
| 1.263 | 0.51636 | 323.2 | Q, Q_N, stored through D | 335.3 | Q_N, stored through D | 12.1 | 4 | 6 | 3.59 ps/ps | 1.1 |
| 1.263 | 0.8 | 305.5 | Q, Q_N, stored through D | 315.3 | Q_N, stored through D | 9.8 | 4 | 6 | 4.56 ps/ps | 1.0 |
| 1.263 | 1.263 | 283.9 | Q, Q_N, stored through D | 292.3 | Q_N, stored through D | 8.4 | 4 | 6 | 5.66 ps/ps | 0.9 |
| 1.263 | 1.85 | 264.0 | Q, Q_N, stored through D | 270.6 | Q_N, stored through D | 6.6 | 4 | 7 | 6.95 ps/ps | 0.8 |
| 1.263 | 2.5074 | 245.4 | Q, Q_N, stored through D | 251.0 | Q_N, stored through SCD | 5.6 | 6 | 10 | 8.73 ps/ps | 0.7 |
| 1.85 | 0.0186 | 468.6 | Q, Q_N, stored through D | 506.7 | Q_N, stored through D | 38.1 | 6 | 7 | 1.12 ps/ps | 2.3 |
| 1.85 | 0.11 | 440.6 | Q, Q_N, stored through D | 469.2 | Q_N, stored through D | 28.6 | 3 | 7 | 1.48 ps/ps | 2.0 |
| 1.85 | 0.23 | 420.1 | Q, Q_N, stored through D | 441.8 | Q_N, stored through D | 21.7 | 4 | 6 | 1.96 ps/ps | 1.7 |
| 1.85 | 0.51636 | 394.0 | Q, Q_N, stored through D | 408.6 | Q_N, stored through D | 14.6 | 4 | 7 | 3.05 ps/ps | 1.3 |
| 1.85 | 0.8 | 376.3 | Q, Q_N, stored through D | 388.0 | Q_N, stored through D | 11.7 | 4 | 7 | 3.93 ps/ps | 1.1 |
| 1.85 | 1.263 | 356.5 | Q, Q_N, stored through SCD | 364.7 | Q_N, stored through SCD | 8.2 | 5 | 11 | 4.91 ps/ps | 1.0 |
| 1.85 | 1.85 | 334.8 | Q, Q_N, stored through D | 342.1 | Q_N, stored through D | 7.3 | 3 | 7 | 5.99 ps/ps | 0.9 |
| 1.85 | 2.5074 | 316.1 | Q, Q_N, stored through D | 322.4 | Q_N, stored through D | 6.2 | 4 | 6 | 7.71 ps/ps | 0.8 |
| 2.5074 | 0.0186 | 535.5 | Q, Q_N, stored through D | 575.2 | Q_N, stored through D | 39.7 | 4 | 6 | 1.02 ps/ps | 2.5 |
| 2.5074 | 0.11 | 507.5 | Q, Q_N, stored through D | 537.6 | Q_N, stored through D | 30.1 | 3 | 6 | 1.32 ps/ps | 2.2 |
| 2.5074 | 0.23 | 487.0 | Q, Q_N, stored through D | 509.4 | Q_N, stored through D | 22.4 | 3 | 7 | 1.76 ps/ps | 1.9 |
| 2.5074 | 0.51636 | 460.9 | Q, Q_N, stored through D | 475.4 | Q_N, stored through D | 14.6 | 3 | 7 | 2.7 ps/ps | 1.5 |
| 2.5074 | 0.8 | 442.1 | Q, Q_N, stored through D | 455.6 | Q_N, stored through D | 13.5 | 4 | 6 | 3.41 ps/ps | 1.3 |
| 2.5074 | 1.263 | 422.6 | Q, Q_N, stored through D | 432.1 | Q_N, stored through D | 9.5 | 3 | 7 | 4.22 ps/ps | 1.2 |
| 2.5074 | 1.85 | 400.7 | Q, Q_N, stored through D | 409.8 | Q, Q_N, stored through D | 9.1 | 6 | 6 | 5.54 ps/ps | 1.1 |
| 2.5074 | 2.5074 | 383.9 | Q, Q_N, stored through D | 390.2 | Q_N, stored through D | 6.3 | 3 | 7 | 6.4 ps/ps | 0.9 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through D, stored through SCD), and the bound names the one that set it.

The other history (stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 5 of 56 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 124.1 | Q, Q_N, stored through D | 180.1 | Q_N, stored through D | 56.0 | 16 | 11 | 0.968 ps/ps | 2.2 |
| 0.0186 | 0.16 | 69.8 | Q, Q_N, stored through D | 122.1 | Q_N, stored through D | 52.3 | 11 | 8 | 0.967 ps/ps | 2.8 |
| 0.0186 | 0.33 | 29.4 | Q, Q_N, stored through D | 80.1 | Q_N, stored through D | 50.7 | 12 | 13 | 0.846 ps/ps | 3.8, solved 3.6 |
| 0.0186 | 0.51636 | -2.3 | Q, Q_N, stored through D | 47.4 | Q_N, stored through D | 49.7 | 9 | 14 | 0.731 ps/ps | 4.9, solved 4.6, ill-conditioned |
| 0.0186 | 0.8 | -38.5 | Q, Q_N, stored through D | 10.6 | Q_N, stored through D | 49.1 | 8 | 13 | 0.596 ps/ps | 6.8, solved 6.5, ill-conditioned |
| 0.0186 | 1.263 | -82.7 | Q, Q_N, stored through D | -32.5 | Q_N, stored through D | 50.2 | 7 | 14 | 0.447 ps/ps | 10.4, solved 9.2, ill-conditioned |
| 0.0186 | 1.85 | -125.1 | Q, Q_N, stored through D | -70.0 | Q_N, stored through D | 55.2 | 7 | 14 | 0.401 ps/ps | 13.1, solved 12.7, ill-conditioned |
| 0.0186 | 2.5074 | -162.9 | Q, Q_N, stored through D | -99.7 | Q_N, stored through D | 63.2 | 6 | 12 | 0.351 ps/ps | 16.5, solved 16.0, ill-conditioned |
| 0.23 | 0.0186 | 198.8 | Q, Q_N, stored through D | 254.7 | Q_N, stored through D | 56.0 | 12 | 6 | 0.951 ps/ps | 2.2 |
| 0.23 | 0.16 | 145.0 | Q, Q_N, stored through D | 197.0 | Q_N, stored through D | 52.0 | 10 | 7 | 0.964 ps/ps | 2.8 |
| 0.23 | 0.33 | 105.4 | Q, Q_N, stored through D | 155.1 | Q_N, stored through D | 49.7 | 5 | 7 | 0.821 ps/ps | 3.9 |
| 0.23 | 0.51636 | 73.7 | Q, Q_N, stored through D | 122.2 | Q_N, stored through D | 48.4 | 5 | 13 | 0.8 ps/ps | 4.5, solved 4.8 |
| 0.23 | 0.8 | 37.1 | Q, Q_N, stored through SCD | 84.8 | Q_N, stored through D | 47.7 | 17 | 22 | 0.606 ps/ps | 6.7, solved 6.1, ill-conditioned |
| 0.23 | 1.263 | -7.5 | Q, Q_N, stored through SCD | 41.8 | Q_N, stored through D | 49.2 | 17 | 23 | 0.474 ps/ps | 9.8, solved 9.0, ill-conditioned |
| 0.23 | 1.85 | -50.3 | Q, Q_N, stored through SCD | 4.1 | Q_N, stored through SCD | 54.4 | 9 | 22 | 0.402 ps/ps | 13.0, solved 12.4, ill-conditioned |
| 0.23 | 2.5074 | -88.6 | Q, Q_N, stored through D | -26.2 | Q_N, stored through D | 62.4 | 5 | 12 | 0.331 ps/ps | 17.5, solved 15.6, ill-conditioned |
| 0.33 | 0.0186 | 230.4 | Q, Q_N, stored through D | 286.3 | Q_N, stored through D | 56.0 | 9 | 6 | 0.954 ps/ps | 2.2 |
| 0.33 | 0.16 | 177.1 | Q, Q_N, stored through D | 228.8 | Q_N, stored through D | 51.6 | 4 | 7 | 0.968 ps/ps | 2.8 |
| 0.33 | 0.33 | 138.2 | Q, Q_N, stored through D | 186.9 | Q_N, stored through D | 48.7 | 4 | 7 | 0.86 ps/ps | 3.7 |
| 0.33 | 0.51636 | 106.2 | Q, Q_N, stored through D | 153.7 | Q_N, stored through D | 47.5 | 5 | 11 | 0.649 ps/ps | 5.5, solved 4.4 |
| 0.33 | 0.8 | 69.4 | Q, Q_N, stored through D | 116.1 | Q_N, stored through D | 46.7 | 5 | 13 | 0.615 ps/ps | 6.6, solved 6.0, ill-conditioned |
| 0.33 | 1.263 | 24.3 | Q, Q_N, stored through D | 72.7 | Q_N, stored through D | 48.5 | 6 | 12 | 0.495 ps/ps | 9.4, solved 8.8, ill-conditioned |
| 0.33 | 1.85 | -19.1 | Q, Q_N, stored through D | 34.8 | Q_N, stored through D | 53.9 | 6 | 13 | 0.421 ps/ps | 12.4, solved 12.1, ill-conditioned |
| 0.33 | 2.5074 | -57.9 | Q, Q_N, stored through D | 4.3 | Q_N, stored through D | 62.2 | 5 | 13 | 0.314 ps/ps | 18.4, solved 15.4, ill-conditioned |
| 0.51636 | 0.0186 | 278.4 | Q, Q_N, stored through D | 334.4 | Q_N, stored through D | 56.0 | 7 | 6 | 0.948 ps/ps | 2.2 |
| 0.51636 | 0.16 | 225.2 | Q, Q_N, stored through D | 276.8 | Q_N, stored through D | 51.6 | 3 | 6 | 0.961 ps/ps | 2.8 |
| 0.51636 | 0.33 | 186.2 | Q, Q_N, stored through D | 234.9 | Q_N, stored through D | 48.7 | 4 | 6 | 0.879 ps/ps | 3.6 |
| 0.51636 | 0.51636 | 155.0 | Q, Q_N, stored through D | 202.2 | Q_N, stored through D | 47.2 | 4 | 7 | 0.773 ps/ps | 4.6 |
| 0.51636 | 0.8 | 118.3 | Q, Q_N, stored through D | 164.4 | Q_N, stored through D | 46.1 | 4 | 12 | 0.656 ps/ps | 6.2, solved 5.8 |
| 0.51636 | 1.263 | 72.4 | Q, Q_N, stored through D | 120.1 | Q_N, stored through D | 47.6 | 5 | 13 | 0.499 ps/ps | 9.3, solved 8.2, ill-conditioned |
| 0.51636 | 1.85 | 28.4 | Q, Q_N, stored through SCD | 81.6 | Q_N, stored through D | 53.2 | 8 | 22 | 0.408 ps/ps | 12.8, solved 11.7, ill-conditioned |
| 0.51636 | 2.5074 | -11.1 | Q, Q_N, stored through D | 50.7 | Q_N, stored through SCD | 61.8 | 10 | 22 | 0.335 ps/ps | 17.3, solved 15.2, ill-conditioned |
| 0.8 | 0.0186 | 334.3 | Q, Q_N, stored through D | 391.2 | Q_N, stored through D | 56.9 | 6 | 6 | 0.935 ps/ps | 2.3 |
| 0.8 | 0.16 | 282.4 | Q, Q_N, stored through D | 334.0 | Q_N, stored through D | 51.5 | 3 | 7 | 0.977 ps/ps | 2.8 |
| 0.8 | 0.33 | 243.5 | Q, Q_N, stored through D | 292.1 | Q_N, stored through D | 48.6 | 3 | 6 | 0.899 ps/ps | 3.5 |
| 0.8 | 0.51636 | 212.3 | Q, Q_N, stored through D | 259.4 | Q_N, stored through D | 47.1 | 4 | 6 | 0.801 ps/ps | 4.5 |
| 0.8 | 0.8 | 175.5 | Q, Q_N, stored through D | 221.5 | Q_N, stored through D | 46.0 | 4 | 11 | 0.683 ps/ps | 5.9, solved 5.6 |
| 0.8 | 1.263 | 130.1 | Q, Q_N, stored through D | 177.0 | Q_N, stored through D | 46.9 | 4 | 13 | 0.529 ps/ps | 8.8, solved 8.2 |
| 0.8 | 1.85 | 85.9 | Q, Q_N, stored through D | 137.6 | Q_N, stored through D | 51.7 | 4 | 13 | 0.434 ps/ps | 12.1, solved 11.3, ill-conditioned |
| 0.8 | 2.5074 | 45.7 | Q, Q_N, stored through D | 105.7 | Q_N, stored through D | 60.0 | 6 | 12 | 0.361 ps/ps | 16.0, solved 14.5, ill-conditioned |
| 1.263 | 0.0186 | 403.0 | Q, Q_N, stored through D | 461.6 | Q_N, stored through D | 58.5 | 5 | 6 | 0.921 ps/ps | 2.3 |
| 1.263 | 0.16 | 351.2 | Q, Q_N, stored through D | 404.4 | Q_N, stored through D | 53.2 | 4 | 6 | 0.994 ps/ps | 2.7 |
| 1.263 | 0.33 | 313.8 | Q, Q_N, stored through D | 363.5 | Q_N, stored through D | 49.7 | 3 | 7 | 0.917 ps/ps | 3.5 |
| 1.263 | 0.51636 | 284.0 | Q, Q_N, stored through D | 331.1 | Q_N, stored through D | 47.1 | 3 | 7 | 0.824 ps/ps | 4.3 |
| 1.263 | 0.8 | 247.3 | Q, Q_N, stored through D | 292.8 | Q_N, stored through D | 45.5 | 4 | 7 | 0.72 ps/ps | 5.6 |
| 1.263 | 1.263 | 202.8 | Q, Q_N, stored through D | 248.4 | Q_N, stored through D | 45.5 | 3 | 12 | 0.582 ps/ps | 8.0, solved 7.6 |
| 1.263 | 1.85 | 158.2 | Q, Q_N, stored through D | 208.0 | Q_N, stored through D | 49.8 | 4 | 12 | 0.467 ps/ps | 11.2, solved 10.3 |
| 1.263 | 2.5074 | 118.0 | Q, Q_N, stored through D | 175.3 | Q_N, stored through D | 57.3 | 4 | 12 | 0.388 ps/ps | 14.9, solved 13.7, ill-conditioned |
| 2.5074 | 0.0186 | 527.1 | Q, Q_N, stored through D | 592.1 | Q_N, stored through D | 65.0 | 7 | 7 | 0.84 ps/ps | 2.5 |
| 2.5074 | 0.16 | 477.6 | Q, Q_N, stored through D | 535.6 | Q_N, stored through D | 58.0 | 3 | 7 | 0.964 ps/ps | 2.8 |
| 2.5074 | 0.33 | 442.4 | Q, Q_N, stored through D | 495.2 | Q_N, stored through D | 52.8 | 3 | 7 | 0.926 ps/ps | 3.4 |
| 2.5074 | 0.51636 | 412.7 | Q, Q_N, stored through D | 462.8 | Q_N, stored through D | 50.1 | 3 | 6 | 0.854 ps/ps | 4.2 |
| 2.5074 | 0.8 | 377.8 | Q, Q_N, stored through D | 425.7 | Q_N, stored through D | 47.9 | 3 | 7 | 0.763 ps/ps | 5.3 |
| 2.5074 | 1.263 | 335.0 | Q, Q_N, stored through D | 381.4 | Q_N, stored through D | 46.4 | 3 | 7 | 0.643 ps/ps | 7.2 |
| 2.5074 | 1.85 | 293.3 | Q, Q_N, stored through D | 340.4 | Q_N, stored through D | 47.1 | 5 | 12 | 0.53 ps/ps | 9.9, solved 9.5 |
| 2.5074 | 2.5074 | 253.1 | Q, Q_N, stored through D | 306.0 | Q_N, stored through D | 52.9 | 4 | 12 | 0.446 ps/ps | 13.0, solved 12.1 |

19 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through D, stored through SCD), and the bound names the one that set it.

The other history (stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 64 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -102.7 | Q, Q_N, stored through D | -87.9 | Q_N, stored through D | 14.8 | 17 | 12 | 2.37 ps/ps | 0.9 |
| 0.0186 | 0.11 | -78.5 | Q, Q_N, stored through D | -68.1 | Q_N, stored through D | 10.4 | 11 | 10 | 3.49 ps/ps | 0.7 |
| 0.0186 | 0.33 | -54.8 | Q, Q_N, stored through D | -46.6 | Q_N, stored through D | 8.2 | 12 | 8 | 4.45 ps/ps | 0.7 |
| 0.0186 | 0.51636 | -41.7 | Q, Q_N, stored through D | -34.6 | Q_N, stored through D | 7.1 | 9 | 7 | 5.32 ps/ps | 0.7 |
| 0.0186 | 0.8 | -26.1 | Q, Q_N, stored through D | -20.1 | Q_N, stored through D | 6.0 | 9 | 7 | 6.83 ps/ps | 0.6 |
| 0.0186 | 1.263 | -5.8 | Q, Q_N, stored through D | -1.1 | Q_N, stored through D | 4.7 | 7 | 8 | 8.93 ps/ps | 0.5 |
| 0.0186 | 1.85 | 14.6 | Q, Q_N, stored through D | 18.2 | Q_N, stored through D | 3.6 | 6 | 8 | 11.7 ps/ps | 0.4 |
| 0.0186 | 2.5074 | 33.4 | Q, Q_N, stored through D | 36.2 | Q_N, stored through D | 2.9 | 6 | 8 | 13.8 ps/ps | 0.4 |
| 0.23 | 0.0186 | -181.7 | Q, Q_N, stored through D | -166.6 | Q_N, stored through D | 15.1 | 12 | 6 | 2.03 ps/ps | 1.0 |
| 0.23 | 0.11 | -157.0 | Q, Q_N, stored through D | -145.7 | Q_N, stored through D | 11.3 | 10 | 6 | 3.03 ps/ps | 0.8 |
| 0.23 | 0.33 | -131.7 | Q, Q_N, stored through D | -122.7 | Q_N, stored through D | 9.0 | 6 | 7 | 4.17 ps/ps | 0.8 |
| 0.23 | 0.51636 | -117.5 | Q, Q_N, stored through D | -110.1 | Q_N, stored through D | 7.4 | 5 | 7 | 4.91 ps/ps | 0.7 |
| 0.23 | 0.8 | -101.6 | Q, Q_N, stored through D | -95.4 | Q_N, stored through D | 6.1 | 6 | 7 | 6.3 ps/ps | 0.6 |
| 0.23 | 1.263 | -81.3 | Q, Q_N, stored through D | -76.5 | Q_N, stored through D | 4.8 | 6 | 6 | 8.63 ps/ps | 0.5 |
| 0.23 | 1.85 | -60.6 | Q, Q_N, stored through D | -57.0 | Q_N, stored through D | 3.6 | 5 | 7 | 10.8 ps/ps | 0.5 |
| 0.23 | 2.5074 | -41.9 | Q, Q_N, stored through D | -38.9 | Q_N, stored through D | 3.0 | 5 | 6 | 14 ps/ps | 0.4 |
| 0.42 | 0.0186 | -238.1 | Q, Q_N, stored through D | -219.9 | Q_N, stored through D | 18.2 | 9 | 6 | 1.65 ps/ps | 1.3 |
| 0.42 | 0.11 | -211.8 | Q, Q_N, stored through D | -197.9 | Q_N, stored through D | 13.9 | 6 | 7 | 2.31 ps/ps | 1.1 |
| 0.42 | 0.33 | -183.9 | Q, Q_N, stored through D | -174.0 | Q_N, stored through D | 9.9 | 5 | 6 | 3.46 ps/ps | 0.9 |
| 0.42 | 0.51636 | -169.7 | Q, Q_N, stored through D | -161.4 | Q_N, stored through D | 8.3 | 5 | 6 | 4.53 ps/ps | 0.8 |
| 0.42 | 0.8 | -153.3 | Q, Q_N, stored through D | -146.5 | Q_N, stored through D | 6.8 | 5 | 7 | 5.43 ps/ps | 0.7 |
| 0.42 | 1.263 | -132.4 | Q, Q_N, stored through D | -127.2 | Q_N, stored through D | 5.3 | 4 | 7 | 7.47 ps/ps | 0.6 |
| 0.42 | 1.85 | -111.8 | Q, Q_N, stored through D | -108.0 | Q_N, stored through D | 3.8 | 4 | 7 | 10.3 ps/ps | 0.5 |
| 0.42 | 2.5074 | -93.0 | Q, Q_N, stored through D | -90.0 | Q_N, stored through D | 3.1 | 5 | 7 | 12.7 ps/ps | 0.5 |
| 0.51636 | 0.0186 | -261.7 | Q, Q_N, stored through D | -241.6 | Q_N, stored through D | 20.1 | 8 | 7 | 1.48 ps/ps | 1.4 |
| 0.51636 | 0.11 | -234.2 | Q, Q_N, stored through D | -219.5 | Q_N, stored through D | 14.7 | 4 | 7 | 2.17 ps/ps | 1.2 |
| 0.51636 | 0.33 | -206.4 | Q, Q_N, stored through D | -195.7 | Q_N, stored through D | 10.7 | 5 | 6 | 3.37 ps/ps | 0.9 |
| 0.51636 | 0.51636 | -191.7 | Q, Q_N, stored through D | -182.8 | Q_N, stored through D | 8.9 | 5 | 7 | 4.15 ps/ps | 0.9 |
| 0.51636 | 0.8 | -174.7 | Q, Q_N, stored through D | -167.6 | Q_N, stored through D | 7.1 | 4 | 7 | 5.23 ps/ps | 0.8 |
| 0.51636 | 1.263 | -153.8 | Q, Q_N, stored through D | -148.3 | Q_N, stored through D | 5.5 | 4 | 6 | 7.28 ps/ps | 0.6 |
| 0.51636 | 1.85 | -133.2 | Q, Q_N, stored through D | -129.1 | Q_N, stored through D | 4.1 | 4 | 6 | 9.69 ps/ps | 0.5 |
| 0.51636 | 2.5074 | -114.4 | Q, Q_N, stored through D | -111.1 | Q_N, stored through D | 3.3 | 4 | 6 | 11.8 ps/ps | 0.5 |
| 0.8 | 0.0186 | -319.4 | Q, Q_N, stored through D | -294.6 | Q_N, stored through D | 24.8 | 7 | 7 | 1.18 ps/ps | 1.8 |
| 0.8 | 0.11 | -290.9 | Q, Q_N, stored through D | -272.4 | Q_N, stored through D | 18.5 | 4 | 7 | 1.75 ps/ps | 1.4 |
| 0.8 | 0.33 | -262.0 | Q, Q_N, stored through D | -248.7 | Q_N, stored through D | 13.3 | 4 | 7 | 2.7 ps/ps | 1.2 |
| 0.8 | 0.51636 | -246.1 | Q, Q_N, stored through D | -235.5 | Q_N, stored through D | 10.6 | 4 | 7 | 3.46 ps/ps | 1.0 |
| 0.8 | 0.8 | -228.0 | Q, Q_N, stored through D | -220.1 | Q_N, stored through D | 7.9 | 4 | 7 | 4.59 ps/ps | 0.9 |
| 0.8 | 1.263 | -206.6 | Q, Q_N, stored through D | -200.6 | Q_N, stored through D | 6.0 | 4 | 7 | 6.25 ps/ps | 0.7 |
| 0.8 | 1.85 | -186.0 | Q, Q_N, stored through D | -181.4 | Q_N, stored through D | 4.6 | 4 | 6 | 9.46 ps/ps | 0.6 |
| 0.8 | 2.5074 | -166.7 | Q, Q_N, stored through D | -163.1 | Q_N, stored through D | 3.5 | 4 | 7 | 10.9 ps/ps | 0.5 |
| 1.263 | 0.0186 | -391.5 | Q, Q_N, stored through D | -360.0 | Q_N, stored through D | 31.4 | 6 | 7 | 0.942 ps/ps | 2.2 |
| 1.263 | 0.11 | -362.9 | Q, Q_N, stored through D | -338.5 | Q_N, stored through D | 24.4 | 4 | 7 | 1.35 ps/ps | 1.9 |
| 1.263 | 0.33 | -331.8 | Q, Q_N, stored through D | -316.4 | Q_N, stored through D | 15.4 | 4 | 7 | 2.22 ps/ps | 1.4 |
| 1.263 | 0.51636 | -316.0 | Q, Q_N, stored through D | -303.8 | Q_N, stored through D | 12.2 | 4 | 7 | 2.93 ps/ps | 1.2 |
| 1.263 | 0.8 | -297.9 | Q, Q_N, stored through D | -288.9 | Q_N, stored through D | 9.0 | 4 | 7 | 3.85 ps/ps | 1.1 |
| 1.263 | 1.263 | -275.8 | Q, Q_N, stored through D | -269.1 | Q_N, stored through D | 6.7 | 4 | 7 | 5.98 ps/ps | 0.8 |
| 1.263 | 1.85 | -254.5 | Q, Q_N, stored through D | -249.2 | Q_N, stored through D | 5.3 | 4 | 6 | 7.7 ps/ps | 0.7 |
| 1.263 | 2.5074 | -235.2 | Q, Q_N, stored through D | -231.0 | Q_N, stored through D | 4.2 | 4 | 6 | 9.01 ps/ps | 0.6 |
| 1.85 | 0.0186 | -461.3 | Q, Q_N, stored through D | -424.3 | Q_N, stored through D | 37.0 | 4 | 7 | 0.761 ps/ps | 2.8 |
| 1.85 | 0.11 | -433.8 | Q, Q_N, stored through D | -403.9 | Q_N, stored through D | 30.0 | 4 | 6 | 1.1 ps/ps | 2.3 |
| 1.85 | 0.33 | -402.7 | Q, Q_N, stored through D | -383.2 | Q_N, stored through D | 19.5 | 4 | 7 | 1.82 ps/ps | 1.7 |
| 1.85 | 0.51636 | -386.9 | Q, Q_N, stored through D | -371.7 | Q_N, stored through D | 15.1 | 4 | 7 | 2.38 ps/ps | 1.5 |
| 1.85 | 0.8 | -368.8 | Q, Q_N, stored through D | -357.4 | Q_N, stored through D | 11.4 | 4 | 7 | 3.25 ps/ps | 1.2 |
| 1.85 | 1.263 | -346.7 | Q, Q_N, stored through D | -338.2 | Q_N, stored through D | 8.5 | 3 | 7 | 4.56 ps/ps | 1.0 |
| 1.85 | 1.85 | -325.4 | Q, Q_N, stored through D | -318.9 | Q_N, stored through D | 6.5 | 3 | 7 | 6.43 ps/ps | 0.8 |
| 1.85 | 2.5074 | -305.3 | Q, Q_N, stored through D | -300.4 | Q_N, stored through D | 4.9 | 4 | 7 | 7.56 ps/ps | 0.8 |
| 2.5074 | 0.0186 | -527.3 | Q, Q_N, stored through D | -482.0 | Q_N, stored through D | 45.2 | 5 | 7 | 0.646 ps/ps | 3.3 |
| 2.5074 | 0.11 | -498.6 | Q, Q_N, stored through D | -461.4 | Q_N, stored through D | 37.2 | 4 | 7 | 0.887 ps/ps | 2.8 |
| 2.5074 | 0.33 | -467.4 | Q, Q_N, stored through D | -443.9 | Q_N, stored through D | 23.6 | 3 | 6 | 1.54 ps/ps | 2.1 |
| 2.5074 | 0.51636 | -452.7 | Q, Q_N, stored through D | -434.2 | Q_N, stored through D | 18.5 | 4 | 7 | 2.04 ps/ps | 1.8 |
| 2.5074 | 0.8 | -434.6 | Q, Q_N, stored through D | -420.8 | Q_N, stored through D | 13.8 | 3 | 7 | 2.76 ps/ps | 1.5 |
| 2.5074 | 1.263 | -412.6 | Q, Q_N, stored through D | -402.8 | Q_N, stored through D | 9.7 | 3 | 7 | 3.93 ps/ps | 1.2 |
| 2.5074 | 1.85 | -391.3 | Q, Q_N, stored through D | -384.1 | Q_N, stored through D | 7.1 | 4 | 7 | 5.38 ps/ps | 1.0 |
| 2.5074 | 2.5074 | -371.2 | Q, Q_N, stored through D | -366.3 | Q_N, stored through D | 4.9 | 3 | 7 | 6.65 ps/ps | 0.9 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK when !SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through D, stored through SCD), and the bound names the one that set it.

The other history (stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 81 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -116.2 | Q, Q_N, stored through D | -97.6 | Q_N, stored through D | 18.6 | 16 | 10 | 1.97 ps/ps | 1.3 |
| 0.0186 | 0.11 | -78.1 | Q, Q_N, stored through D | -62.4 | Q_N, stored through D | 15.6 | 11 | 7 | 2.29 ps/ps | 1.3 |
| 0.0186 | 0.23 | -44.6 | Q, Q_N, stored through D | -30.3 | Q_N, stored through D | 14.3 | 12 | 14 | 2.51 ps/ps | 1.3, solved 1.2 |
| 0.0186 | 0.33 | -23.5 | Q, Q_N, stored through D | -10.2 | Q_N, stored through D | 13.3 | 9 | 14 | 2.91 ps/ps | 1.2, solved 1.1 |
| 0.0186 | 0.51636 | 7.2 | Q, Q_N, stored through D | 18.9 | Q_N, stored through D | 11.8 | 8 | 13 | 3.7 ps/ps | 1.1, solved 1.0 |
| 0.0186 | 0.8 | 42.3 | Q, Q_N, stored through D | 52.9 | Q_N, stored through D | 10.6 | 7 | 7 | 3.97 ps/ps | 1.1 |
| 0.0186 | 1.263 | 85.5 | Q, Q_N, stored through D | 94.8 | Q_N, stored through D | 9.3 | 7 | 7 | 4.79 ps/ps | 1.0 |
| 0.0186 | 1.85 | 127.3 | Q, Q_N, stored through D | 135.5 | Q_N, stored through D | 8.2 | 6 | 7 | 5.44 ps/ps | 1.0 |
| 0.0186 | 2.5074 | 164.3 | Q, Q_N, stored through D | 172.1 | Q_N, stored through D | 7.9 | 6 | 7 | 5.9 ps/ps | 1.0 |
| 0.23 | 0.0186 | -190.9 | Q, Q_N, stored through D | -172.3 | Q_N, stored through D | 18.6 | 12 | 6 | 1.93 ps/ps | 1.3 |
| 0.23 | 0.11 | -153.3 | Q, Q_N, stored through D | -137.9 | Q_N, stored through D | 15.4 | 10 | 7 | 2.25 ps/ps | 1.3 |
| 0.23 | 0.23 | -120.4 | Q, Q_N, stored through D | -106.3 | Q_N, stored through D | 14.1 | 4 | 6 | 2.9 ps/ps | 1.2 |
| 0.23 | 0.33 | -99.5 | Q, Q_N, stored through D | -86.2 | Q_N, stored through D | 13.3 | 5 | 6 | 3.23 ps/ps | 1.1 |
| 0.23 | 0.51636 | -68.9 | Q, Q_N, stored through D | -56.7 | Q_N, stored through D | 12.1 | 5 | 7 | 3.64 ps/ps | 1.1 |
| 0.23 | 0.8 | -33.2 | Q, Q_N, stored through D | -22.3 | Q_N, stored through D | 10.9 | 6 | 12 | 3.84 ps/ps | 1.1, solved 1.1 |
| 0.23 | 1.263 | 10.4 | Q, Q_N, stored through D | 19.9 | Q_N, stored through D | 9.5 | 6 | 11 | 4.68 ps/ps | 1.1, solved 1.0 |
| 0.23 | 1.85 | 52.6 | Q, Q_N, stored through D | 61.2 | Q_N, stored through D | 8.7 | 5 | 6 | 5.04 ps/ps | 1.1 |
| 0.23 | 2.5074 | 90.5 | Q, Q_N, stored through D | 98.6 | Q_N, stored through D | 8.1 | 4 | 7 | 5.71 ps/ps | 1.0 |
| 0.33 | 0.0186 | -222.5 | Q, Q_N, stored through D | -202.9 | Q_N, stored through D | 19.6 | 9 | 6 | 1.78 ps/ps | 1.4 |
| 0.33 | 0.11 | -185.4 | Q, Q_N, stored through D | -169.1 | Q_N, stored through D | 16.4 | 4 | 6 | 2.28 ps/ps | 1.3 |
| 0.33 | 0.23 | -152.6 | Q, Q_N, stored through D | -137.7 | Q_N, stored through D | 14.8 | 4 | 7 | 2.65 ps/ps | 1.3 |
| 0.33 | 0.33 | -131.7 | Q, Q_N, stored through D | -117.7 | Q_N, stored through D | 14.0 | 4 | 6 | 2.75 ps/ps | 1.3 |
| 0.33 | 0.51636 | -101.0 | Q, Q_N, stored through D | -88.1 | Q_N, stored through D | 12.9 | 4 | 6 | 3.12 ps/ps | 1.3 |
| 0.33 | 0.8 | -65.1 | Q, Q_N, stored through D | -53.5 | Q_N, stored through D | 11.6 | 4 | 6 | 3.76 ps/ps | 1.2 |
| 0.33 | 1.263 | -20.9 | Q, Q_N, stored through D | -10.7 | Q_N, stored through D | 10.3 | 5 | 11 | 3.76 ps/ps | 1.3, solved 1.0 |
| 0.33 | 1.85 | 21.8 | Q, Q_N, stored through D | 31.2 | Q_N, stored through D | 9.3 | 5 | 12 | 4.84 ps/ps | 1.1, solved 1.0 |
| 0.33 | 2.5074 | 60.4 | Q, Q_N, stored through D | 69.1 | Q_N, stored through D | 8.7 | 5 | 7 | 5.18 ps/ps | 1.1 |
| 0.42 | 0.0186 | -247.0 | Q, Q_N, stored through D | -226.3 | Q_N, stored through D | 20.8 | 8 | 7 | 1.67 ps/ps | 1.5 |
| 0.42 | 0.11 | -210.0 | Q, Q_N, stored through D | -192.4 | Q_N, stored through D | 17.5 | 4 | 6 | 2.01 ps/ps | 1.5 |
| 0.42 | 0.23 | -177.1 | Q, Q_N, stored through D | -161.4 | Q_N, stored through D | 15.7 | 4 | 7 | 2.48 ps/ps | 1.4 |
| 0.42 | 0.33 | -156.2 | Q, Q_N, stored through D | -141.5 | Q_N, stored through D | 14.7 | 3 | 7 | 2.78 ps/ps | 1.3 |
| 0.42 | 0.51636 | -125.6 | Q, Q_N, stored through D | -112.0 | Q_N, stored through D | 13.6 | 3 | 6 | 3.26 ps/ps | 1.2 |
| 0.42 | 0.8 | -89.7 | Q, Q_N, stored through D | -77.2 | Q_N, stored through D | 12.4 | 4 | 6 | 3.44 ps/ps | 1.3 |
| 0.42 | 1.263 | -45.2 | Q, Q_N, stored through D | -34.1 | Q_N, stored through D | 11.1 | 4 | 11 | 3.98 ps/ps | 1.2, solved 1.1 |
| 0.42 | 1.85 | -2.1 | Q, Q_N, stored through D | 8.0 | Q_N, stored through D | 10.2 | 5 | 12 | 4.49 ps/ps | 1.2, solved 1.1 |
| 0.42 | 2.5074 | 36.7 | Q, Q_N, stored through D | 46.2 | Q_N, stored through D | 9.5 | 5 | 11 | 4.92 ps/ps | 1.2, solved 1.1 |
| 0.51636 | 0.0186 | -269.8 | Q, Q_N, stored through D | -248.2 | Q_N, stored through D | 21.6 | 7 | 6 | 1.57 ps/ps | 1.6 |
| 0.51636 | 0.11 | -232.8 | Q, Q_N, stored through D | -214.8 | Q_N, stored through D | 18.0 | 3 | 7 | 2.04 ps/ps | 1.4 |
| 0.51636 | 0.23 | -199.9 | Q, Q_N, stored through D | -184.0 | Q_N, stored through D | 15.9 | 3 | 7 | 2.43 ps/ps | 1.4 |
| 0.51636 | 0.33 | -179.9 | Q, Q_N, stored through D | -163.9 | Q_N, stored through D | 16.0 | 5 | 7 | 2.57 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -148.9 | Q, Q_N, stored through D | -134.4 | Q_N, stored through D | 14.5 | 4 | 7 | 2.92 ps/ps | 1.4 |
| 0.51636 | 0.8 | -113.0 | Q, Q_N, stored through D | -99.8 | Q_N, stored through D | 13.2 | 4 | 7 | 3.39 ps/ps | 1.3 |
| 0.51636 | 1.263 | -68.4 | Q, Q_N, stored through D | -56.6 | Q_N, stored through D | 11.8 | 4 | 7 | 4.28 ps/ps | 1.2 |
| 0.51636 | 1.85 | -24.9 | Q, Q_N, stored through D | -14.1 | Q_N, stored through D | 10.8 | 5 | 11 | 4.02 ps/ps | 1.3, solved 1.2 |
| 0.51636 | 2.5074 | 14.3 | Q, Q_N, stored through D | 24.4 | Q_N, stored through D | 10.1 | 5 | 12 | 4.46 ps/ps | 1.3, solved 1.2 |
| 0.8 | 0.0186 | -325.1 | Q, Q_N, stored through D | -300.3 | Q_N, stored through D | 24.8 | 4 | 7 | 1.34 ps/ps | 1.9 |
| 0.8 | 0.11 | -288.8 | Q, Q_N, stored through D | -268.0 | Q_N, stored through D | 20.7 | 4 | 7 | 1.76 ps/ps | 1.7 |
| 0.8 | 0.23 | -256.5 | Q, Q_N, stored through D | -237.9 | Q_N, stored through D | 18.6 | 4 | 6 | 2.06 ps/ps | 1.6 |
| 0.8 | 0.33 | -236.5 | Q, Q_N, stored through D | -218.2 | Q_N, stored through D | 18.4 | 3 | 7 | 2.24 ps/ps | 1.6 |
| 0.8 | 0.51636 | -205.5 | Q, Q_N, stored through D | -189.1 | Q_N, stored through D | 16.4 | 3 | 7 | 2.53 ps/ps | 1.6 |
| 0.8 | 0.8 | -169.6 | Q, Q_N, stored through D | -154.8 | Q_N, stored through D | 14.8 | 3 | 7 | 3 ps/ps | 1.5 |
| 0.8 | 1.263 | -125.3 | Q, Q_N, stored through D | -111.6 | Q_N, stored through D | 13.7 | 4 | 6 | 3.34 ps/ps | 1.5 |
| 0.8 | 1.85 | -81.4 | Q, Q_N, stored through D | -68.8 | Q_N, stored through D | 12.6 | 4 | 7 | 3.66 ps/ps | 1.5 |
| 0.8 | 2.5074 | -41.7 | Q, Q_N, stored through D | -29.9 | Q_N, stored through D | 11.8 | 5 | 13 | 4.02 ps/ps | 1.5, solved 1.4 |
| 1.263 | 0.0186 | -393.7 | Q, Q_N, stored through D | -364.0 | Q_N, stored through D | 29.7 | 6 | 6 | 1.1 ps/ps | 2.3 |
| 1.263 | 0.11 | -357.4 | Q, Q_N, stored through D | -332.2 | Q_N, stored through D | 25.2 | 4 | 7 | 1.48 ps/ps | 2.0 |
| 1.263 | 0.23 | -325.1 | Q, Q_N, stored through D | -302.8 | Q_N, stored through D | 22.3 | 3 | 7 | 1.72 ps/ps | 1.9 |
| 1.263 | 0.33 | -305.1 | Q, Q_N, stored through D | -284.2 | Q_N, stored through D | 20.9 | 3 | 7 | 1.89 ps/ps | 1.9 |
| 1.263 | 0.51636 | -275.5 | Q, Q_N, stored through D | -256.6 | Q_N, stored through D | 18.9 | 5 | 6 | 2.19 ps/ps | 1.8 |
| 1.263 | 0.8 | -240.8 | Q, Q_N, stored through D | -222.6 | Q_N, stored through D | 18.2 | 5 | 6 | 2.44 ps/ps | 1.8 |
| 1.263 | 1.263 | -196.0 | Q, Q_N, stored through D | -180.0 | Q_N, stored through D | 16.0 | 4 | 7 | 2.81 ps/ps | 1.8 |
| 1.263 | 1.85 | -152.4 | Q, Q_N, stored through D | -137.8 | Q_N, stored through D | 14.6 | 4 | 7 | 3.1 ps/ps | 1.7 |
| 1.263 | 2.5074 | -112.8 | Q, Q_N, stored through D | -98.9 | Q_N, stored through D | 13.9 | 4 | 6 | 3.28 ps/ps | 1.8 |
| 1.85 | 0.0186 | -457.9 | Q, Q_N, stored through D | -423.1 | Q_N, stored through D | 34.8 | 6 | 7 | 0.943 ps/ps | 2.7 |
| 1.85 | 0.11 | -423.6 | Q, Q_N, stored through D | -393.4 | Q_N, stored through D | 30.2 | 5 | 6 | 1.23 ps/ps | 2.4 |
| 1.85 | 0.23 | -392.4 | Q, Q_N, stored through D | -365.6 | Q_N, stored through D | 26.8 | 4 | 7 | 1.49 ps/ps | 2.2 |
| 1.85 | 0.33 | -372.4 | Q, Q_N, stored through D | -347.6 | Q_N, stored through D | 24.8 | 4 | 7 | 1.64 ps/ps | 2.2 |
| 1.85 | 0.51636 | -342.7 | Q, Q_N, stored through D | -320.5 | Q_N, stored through D | 22.3 | 3 | 7 | 1.87 ps/ps | 2.1 |
| 1.85 | 0.8 | -308.8 | Q, Q_N, stored through D | -287.9 | Q_N, stored through D | 20.9 | 4 | 7 | 2.14 ps/ps | 2.1 |
| 1.85 | 1.263 | -265.4 | Q, Q_N, stored through D | -247.0 | Q_N, stored through D | 18.3 | 5 | 7 | 2.49 ps/ps | 2.0 |
| 1.85 | 1.85 | -222.3 | Q, Q_N, stored through D | -205.0 | Q_N, stored through D | 17.4 | 4 | 6 | 2.86 ps/ps | 1.9 |
| 1.85 | 2.5074 | -182.6 | Q, Q_N, stored through D | -166.6 | Q_N, stored through D | 16.0 | 4 | 7 | 2.94 ps/ps | 2.0 |
| 2.5074 | 0.0186 | -515.9 | Q, Q_N, stored through D | -475.7 | Q_N, stored through D | 40.2 | 4 | 7 | 0.811 ps/ps | 3.1 |
| 2.5074 | 0.11 | -481.7 | Q, Q_N, stored through D | -446.8 | Q_N, stored through D | 34.9 | 3 | 7 | 1.07 ps/ps | 2.8 |
| 2.5074 | 0.23 | -450.4 | Q, Q_N, stored through D | -420.2 | Q_N, stored through D | 30.2 | 3 | 7 | 1.29 ps/ps | 2.6 |
| 2.5074 | 0.33 | -430.4 | Q, Q_N, stored through D | -403.1 | Q_N, stored through D | 27.4 | 3 | 7 | 1.45 ps/ps | 2.5 |
| 2.5074 | 0.51636 | -402.8 | Q, Q_N, stored through D | -377.9 | Q_N, stored through D | 24.9 | 5 | 6 | 1.69 ps/ps | 2.4 |
| 2.5074 | 0.8 | -368.9 | Q, Q_N, stored through D | -345.9 | Q_N, stored through D | 22.9 | 3 | 7 | 1.87 ps/ps | 2.3 |
| 2.5074 | 1.263 | -327.0 | Q, Q_N, stored through D | -305.6 | Q_N, stored through D | 21.5 | 5 | 6 | 2.19 ps/ps | 2.3 |
| 2.5074 | 1.85 | -284.7 | Q, Q_N, stored through D | -264.9 | Q_N, stored through D | 19.8 | 4 | 7 | 2.47 ps/ps | 2.2 |
| 2.5074 | 2.5074 | -245.0 | Q, Q_N, stored through D | -227.3 | Q_N, stored through D | 17.7 | 3 | 7 | 2.7 ps/ps | 2.2 |

0 of 81 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through SCD, stored through D), and the bound names the one that set it.

The other history (stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 40 entries.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 133.7 | Q, Q_N, stored through SCD | 163.5 | Q_N, stored through SCD | 29.8 | 16 | 8 | 1.29 ps/ps | 2.0 |
| 0.0186 | 0.11 | 109.0 | Q, Q_N, stored through SCD | 127.6 | Q_N, stored through SCD | 18.6 | 11 | 11 | 2.01 ps/ps | 1.5 |
| 0.0186 | 0.23 | 94.1 | Q, Q_N, stored through SCD | 106.1 | Q_N, stored through SCD | 12.0 | 11 | 10 | 3.57 ps/ps | 0.9 |
| 0.0186 | 0.51636 | 73.5 | Q, Q_N, stored through SCD | 81.4 | Q_N, stored through SCD | 8.0 | 8 | 10 | 5.84 ps/ps | 0.7 |
| 0.0186 | 0.8 | 58.9 | Q, Q_N, stored through SCD | 65.8 | Q_N, stored through SCD | 6.9 | 8 | 7 | 7.36 ps/ps | 0.6 |
| 0.0186 | 1.263 | 40.3 | Q, Q_N, stored through SCD | 46.1 | Q_N, stored through SCD | 5.8 | 9 | 7 | 8.97 ps/ps | 0.5 |
| 0.0186 | 1.85 | 21.6 | Q, Q_N, stored through SCD | 26.5 | Q_N, stored through SCD | 4.9 | 8 | 7 | 10.4 ps/ps | 0.5 |
| 0.0186 | 2.5074 | 4.3 | Q, Q_N, stored through SCD | 8.7 | Q_N, stored through SCD | 4.4 | 6 | 7 | 12.4 ps/ps | 0.5 |
| 0.23 | 0.0186 | 212.2 | Q, Q_N, stored through SCD | 241.6 | Q_N, stored through SCD | 29.4 | 12 | 7 | 1.29 ps/ps | 2.0 |
| 0.23 | 0.11 | 187.0 | Q, Q_N, stored through SCD | 206.0 | Q_N, stored through SCD | 19.1 | 10 | 6 | 1.99 ps/ps | 1.5 |
| 0.23 | 0.23 | 172.1 | Q, Q_N, stored through SCD | 184.1 | Q_N, stored through SCD | 12.1 | 4 | 7 | 3.42 ps/ps | 1.0 |
| 0.23 | 0.51636 | 150.3 | Q, Q_N, stored through SCD | 158.6 | Q_N, stored through SCD | 8.3 | 6 | 6 | 5.6 ps/ps | 0.7 |
| 0.23 | 0.8 | 135.8 | Q, Q_N, stored through SCD | 142.5 | Q_N, stored through SCD | 6.7 | 4 | 7 | 7.21 ps/ps | 0.6 |
| 0.23 | 1.263 | 117.1 | Q, Q_N, stored through SCD | 122.6 | Q_N, stored through SCD | 5.4 | 3 | 7 | 8.6 ps/ps | 0.6 |
| 0.23 | 1.85 | 97.9 | Q, Q_N, stored through SCD | 102.9 | Q_N, stored through SCD | 5.0 | 6 | 6 | 10.5 ps/ps | 0.5 |
| 0.23 | 2.5074 | 80.6 | Q, Q_N, stored through SCD | 85.0 | Q_N, stored through SCD | 4.4 | 4 | 7 | 12 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 298.7 | Q, Q_N, stored through SCD | 328.1 | Q_N, stored through SCD | 29.4 | 9 | 6 | 1.32 ps/ps | 1.9 |
| 0.51636 | 0.11 | 272.8 | Q, Q_N, stored through SCD | 293.0 | Q_N, stored through SCD | 20.2 | 4 | 6 | 1.94 ps/ps | 1.5 |
| 0.51636 | 0.23 | 256.6 | Q, Q_N, stored through SCD | 269.9 | Q_N, stored through SCD | 13.2 | 6 | 6 | 3.12 ps/ps | 1.1 |
| 0.51636 | 0.51636 | 234.1 | Q, Q_N, stored through SCD | 243.1 | Q_N, stored through SCD | 8.9 | 4 | 7 | 5.21 ps/ps | 0.8 |
| 0.51636 | 0.8 | 218.2 | Q, Q_N, stored through SCD | 226.0 | Q_N, stored through SCD | 7.8 | 6 | 6 | 6.31 ps/ps | 0.7 |
| 0.51636 | 1.263 | 199.6 | Q, Q_N, stored through SCD | 205.7 | Q_N, stored through SCD | 6.0 | 4 | 7 | 7.74 ps/ps | 0.6 |
| 0.51636 | 1.85 | 180.4 | Q, Q_N, stored through SCD | 185.7 | Q_N, stored through SCD | 5.3 | 4 | 7 | 9.65 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 163.1 | Q, Q_N, stored through SCD | 167.5 | Q_N, stored through SCD | 4.4 | 4 | 7 | 11.7 ps/ps | 0.5 |
| 1.263 | 0.0186 | 451.4 | Q, Q_N, stored through SCD | 482.6 | Q_N, stored through SCD | 31.2 | 8 | 6 | 1.26 ps/ps | 2.0 |
| 1.263 | 0.11 | 423.3 | Q, Q_N, stored through SCD | 446.6 | Q_N, stored through SCD | 23.2 | 6 | 6 | 1.71 ps/ps | 1.7 |
| 1.263 | 0.23 | 405.1 | Q, Q_N, stored through SCD | 421.4 | Q_N, stored through SCD | 16.3 | 6 | 6 | 2.56 ps/ps | 1.3 |
| 1.263 | 0.51636 | 382.6 | Q, Q_N, stored through SCD | 392.4 | Q_N, stored through SCD | 9.7 | 3 | 6 | 4.28 ps/ps | 0.9 |
| 1.263 | 0.8 | 364.9 | Q, Q_N, stored through SCD | 373.5 | Q_N, stored through SCD | 8.6 | 6 | 6 | 5.55 ps/ps | 0.8 |
| 1.263 | 1.263 | 344.5 | Q, Q_N, stored through SCD | 352.5 | Q_N, stored through SCD | 7.9 | 6 | 6 | 6.4 ps/ps | 0.8 |
| 1.263 | 1.85 | 325.4 | Q, Q_N, stored through SCD | 331.9 | Q_N, stored through SCD | 6.6 | 3 | 7 | 7.75 ps/ps | 0.7 |
| 1.263 | 2.5074 | 308.0 | Q, Q_N, stored through SCD | 313.1 | Q_N, stored through SCD | 5.1 | 3 | 7 | 9.14 ps/ps | 0.6 |
| 2.5074 | 0.0186 | 617.4 | Q, Q_N, stored through SCD | 654.0 | Q_N, stored through SCD | 36.6 | 7 | 7 | 1.13 ps/ps | 2.2 |
| 2.5074 | 0.11 | 589.4 | Q, Q_N, stored through SCD | 618.0 | Q_N, stored through SCD | 28.6 | 4 | 6 | 1.43 ps/ps | 2.1 |
| 2.5074 | 0.23 | 571.2 | Q, Q_N, stored through SCD | 591.8 | Q_N, stored through SCD | 20.7 | 3 | 7 | 2.03 ps/ps | 1.7 |
| 2.5074 | 0.51636 | 548.7 | Q, Q_N, stored through SCD | 561.2 | Q_N, stored through SCD | 12.5 | 3 | 7 | 3.14 ps/ps | 1.3 |
| 2.5074 | 0.8 | 531.0 | Q, Q_N, stored through SCD | 541.4 | Q_N, stored through SCD | 10.4 | 3 | 7 | 4.18 ps/ps | 1.1 |
| 2.5074 | 1.263 | 510.6 | Q, Q_N, stored through SCD | 519.6 | Q_N, stored through SCD | 9.0 | 4 | 7 | 5.35 ps/ps | 0.9 |
| 2.5074 | 1.85 | 491.4 | Q, Q_N, stored through SCD | 498.1 | Q_N, stored through SCD | 6.7 | 3 | 7 | 6.22 ps/ps | 0.9 |
| 2.5074 | 2.5074 | 474.1 | Q, Q_N, stored through SCD | 479.4 | Q_N, stored through SCD | 5.3 | 3 | 6 | 7.62 ps/ps | 0.8 |

0 of 40 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through SCD, stored through D), and the bound names the one that set it.

The other history (stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 56 entries.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 157.4 | Q, Q_N, stored through SCD | 213.8 | Q_N, stored through SCD | 56.4 | 16 | 10 | 0.958 ps/ps | 2.2 |
| 0.0186 | 0.16 | 103.3 | Q, Q_N, stored through SCD | 155.9 | Q_N, stored through SCD | 52.6 | 11 | 7 | 0.95 ps/ps | 2.8 |
| 0.0186 | 0.42 | 47.1 | Q, Q_N, stored through SCD | 96.6 | Q_N, stored through SCD | 49.5 | 12 | 14 | 0.796 ps/ps | 4.2, solved 4.2 |
| 0.0186 | 0.51636 | 31.8 | Q, Q_N, stored through SCD | 80.9 | Q_N, stored through SCD | 49.2 | 9 | 13 | 0.733 ps/ps | 4.9, solved 4.6, ill-conditioned |
| 0.0186 | 0.8 | -4.4 | Q, Q_N, stored through SCD | 44.0 | Q_N, stored through SCD | 48.4 | 8 | 13 | 0.586 ps/ps | 6.9, solved 6.3, ill-conditioned |
| 0.0186 | 1.263 | -48.3 | Q, Q_N, stored through SCD | 1.3 | Q_N, stored through SCD | 49.5 | 8 | 13 | 0.486 ps/ps | 9.6, solved 9.1, ill-conditioned |
| 0.0186 | 1.85 | -90.5 | Q, Q_N, stored through SCD | -36.2 | Q_N, stored through SCD | 54.3 | 7 | 14 | 0.417 ps/ps | 12.5, solved 12.3, ill-conditioned |
| 0.0186 | 2.5074 | -128.2 | Q, Q_N, stored through SCD | -66.1 | Q_N, stored through SCD | 62.1 | 7 | 11 | 0.346 ps/ps | 16.7, solved 15.7, ill-conditioned |
| 0.16 | 0.0186 | 204.6 | Q, Q_N, stored through SCD | 261.5 | Q_N, stored through SCD | 56.9 | 10 | 6 | 0.951 ps/ps | 2.2 |
| 0.16 | 0.16 | 151.1 | Q, Q_N, stored through SCD | 203.4 | Q_N, stored through SCD | 52.3 | 10 | 7 | 0.961 ps/ps | 2.8 |
| 0.16 | 0.42 | 95.1 | Q, Q_N, stored through SCD | 144.3 | Q_N, stored through SCD | 49.2 | 5 | 11 | 0.788 ps/ps | 4.3, solved 4.1 |
| 0.16 | 0.51636 | 79.8 | Q, Q_N, stored through SCD | 128.5 | Q_N, stored through SCD | 48.7 | 5 | 12 | 0.733 ps/ps | 4.9, solved 4.4 |
| 0.16 | 0.8 | 43.7 | Q, Q_N, stored through SCD | 91.8 | Q_N, stored through SCD | 48.1 | 5 | 12 | 0.572 ps/ps | 7.1, solved 6.2, ill-conditioned |
| 0.16 | 1.263 | -0.1 | Q, Q_N, stored through SCD | 49.1 | Q_N, stored through SCD | 49.2 | 4 | 12 | 0.449 ps/ps | 10.3, solved 9.0, ill-conditioned |
| 0.16 | 1.85 | -42.2 | Q, Q_N, stored through SCD | 11.9 | Q_N, stored through SCD | 54.0 | 4 | 12 | 0.399 ps/ps | 13.1, solved 12.3, ill-conditioned |
| 0.16 | 2.5074 | -79.9 | Q, Q_N, stored through SCD | -18.1 | Q_N, stored through SCD | 61.8 | 4 | 13 | 0.351 ps/ps | 16.5, solved 15.5, ill-conditioned |
| 0.33 | 0.0186 | 255.6 | Q, Q_N, stored through SCD | 312.0 | Q_N, stored through SCD | 56.4 | 9 | 7 | 0.966 ps/ps | 2.2 |
| 0.33 | 0.16 | 202.1 | Q, Q_N, stored through SCD | 254.3 | Q_N, stored through SCD | 52.2 | 4 | 6 | 0.964 ps/ps | 2.8 |
| 0.33 | 0.42 | 146.9 | Q, Q_N, stored through SCD | 195.4 | Q_N, stored through SCD | 48.6 | 3 | 7 | 0.801 ps/ps | 4.2 |
| 0.33 | 0.51636 | 132.2 | Q, Q_N, stored through SCD | 179.6 | Q_N, stored through SCD | 47.4 | 3 | 12 | 0.756 ps/ps | 4.7, solved 4.7 |
| 0.33 | 0.8 | 95.2 | Q, Q_N, stored through SCD | 142.4 | Q_N, stored through SCD | 47.2 | 6 | 12 | 0.623 ps/ps | 6.5, solved 6.3 |
| 0.33 | 1.263 | 51.1 | Q, Q_N, stored through SCD | 99.4 | Q_N, stored through SCD | 48.3 | 5 | 12 | 0.509 ps/ps | 9.1, solved 8.7, ill-conditioned |
| 0.33 | 1.85 | 8.8 | Q, Q_N, stored through SCD | 61.9 | Q_N, stored through SCD | 53.1 | 5 | 12 | 0.41 ps/ps | 12.8, solved 12.0, ill-conditioned |
| 0.33 | 2.5074 | -29.1 | Q, Q_N, stored through SCD | 31.9 | Q_N, stored through SCD | 61.0 | 6 | 12 | 0.325 ps/ps | 17.8, solved 15.3, ill-conditioned |
| 0.51636 | 0.0186 | 302.7 | Q, Q_N, stored through SCD | 359.1 | Q_N, stored through SCD | 56.4 | 8 | 6 | 0.95 ps/ps | 2.2 |
| 0.51636 | 0.16 | 250.4 | Q, Q_N, stored through SCD | 301.8 | Q_N, stored through SCD | 51.4 | 3 | 7 | 0.957 ps/ps | 2.8 |
| 0.51636 | 0.42 | 194.6 | Q, Q_N, stored through SCD | 242.3 | Q_N, stored through SCD | 47.7 | 4 | 6 | 0.82 ps/ps | 4.1 |
| 0.51636 | 0.51636 | 179.4 | Q, Q_N, stored through SCD | 226.9 | Q_N, stored through SCD | 47.4 | 4 | 6 | 0.769 ps/ps | 4.6 |
| 0.51636 | 0.8 | 143.0 | Q, Q_N, stored through SCD | 189.5 | Q_N, stored through SCD | 46.5 | 4 | 12 | 0.641 ps/ps | 6.3, solved 6.0 |
| 0.51636 | 1.263 | 98.6 | Q, Q_N, stored through SCD | 145.9 | Q_N, stored through SCD | 47.4 | 5 | 13 | 0.502 ps/ps | 9.2, solved 8.6, ill-conditioned |
| 0.51636 | 1.85 | 55.7 | Q, Q_N, stored through SCD | 108.1 | Q_N, stored through SCD | 52.4 | 5 | 12 | 0.417 ps/ps | 12.6, solved 11.9, ill-conditioned |
| 0.51636 | 2.5074 | 17.3 | Q, Q_N, stored through SCD | 77.8 | Q_N, stored through SCD | 60.6 | 5 | 12 | 0.349 ps/ps | 16.6, solved 15.2, ill-conditioned |
| 0.8 | 0.0186 | 360.1 | Q, Q_N, stored through SCD | 416.5 | Q_N, stored through SCD | 56.4 | 7 | 6 | 0.936 ps/ps | 2.3 |
| 0.8 | 0.16 | 306.3 | Q, Q_N, stored through SCD | 359.3 | Q_N, stored through SCD | 53.0 | 6 | 6 | 0.97 ps/ps | 2.8 |
| 0.8 | 0.42 | 253.0 | Q, Q_N, stored through SCD | 300.5 | Q_N, stored through SCD | 47.4 | 5 | 7 | 0.831 ps/ps | 4.1 |
| 0.8 | 0.51636 | 237.2 | Q, Q_N, stored through SCD | 284.0 | Q_N, stored through SCD | 46.7 | 4 | 7 | 0.788 ps/ps | 4.5 |
| 0.8 | 0.8 | 201.4 | Q, Q_N, stored through SCD | 246.7 | Q_N, stored through SCD | 45.4 | 4 | 7 | 0.659 ps/ps | 6.1 |
| 0.8 | 1.263 | 156.9 | Q, Q_N, stored through SCD | 202.8 | Q_N, stored through SCD | 45.9 | 4 | 12 | 0.525 ps/ps | 8.8, solved 8.1 |
| 0.8 | 1.85 | 113.5 | Q, Q_N, stored through SCD | 164.2 | Q_N, stored through SCD | 50.6 | 4 | 12 | 0.433 ps/ps | 12.1, solved 11.3, ill-conditioned |
| 0.8 | 2.5074 | 74.5 | Q, Q_N, stored through SCD | 133.1 | Q_N, stored through SCD | 58.6 | 5 | 12 | 0.381 ps/ps | 15.2, solved 14.4, ill-conditioned |
| 1.263 | 0.0186 | 431.4 | Q, Q_N, stored through SCD | 490.0 | Q_N, stored through SCD | 58.7 | 6 | 6 | 0.928 ps/ps | 2.3 |
| 1.263 | 0.16 | 379.4 | Q, Q_N, stored through SCD | 432.6 | Q_N, stored through SCD | 53.1 | 3 | 7 | 0.962 ps/ps | 2.8 |
| 1.263 | 0.42 | 326.2 | Q, Q_N, stored through SCD | 373.2 | Q_N, stored through SCD | 47.0 | 3 | 7 | 0.861 ps/ps | 3.9 |
| 1.263 | 0.51636 | 310.4 | Q, Q_N, stored through SCD | 357.9 | Q_N, stored through SCD | 47.5 | 3 | 6 | 0.806 ps/ps | 4.4 |
| 1.263 | 0.8 | 275.9 | Q, Q_N, stored through SCD | 320.4 | Q_N, stored through SCD | 44.5 | 3 | 7 | 0.7 ps/ps | 5.8 |
| 1.263 | 1.263 | 231.4 | Q, Q_N, stored through SCD | 275.8 | Q_N, stored through SCD | 44.4 | 3 | 12 | 0.559 ps/ps | 8.3, solved 7.8 |
| 1.263 | 1.85 | 188.0 | Q, Q_N, stored through SCD | 236.3 | Q_N, stored through SCD | 48.2 | 4 | 12 | 0.46 ps/ps | 11.4, solved 10.7 |
| 1.263 | 2.5074 | 149.0 | Q, Q_N, stored through SCD | 204.3 | Q_N, stored through SCD | 55.3 | 4 | 11 | 0.382 ps/ps | 15.1, solved 14.0, ill-conditioned |
| 2.5074 | 0.0186 | 565.5 | Q, Q_N, stored through SCD | 628.9 | Q_N, stored through SCD | 63.5 | 7 | 7 | 0.869 ps/ps | 2.4 |
| 2.5074 | 0.16 | 516.1 | Q, Q_N, stored through SCD | 571.7 | Q_N, stored through SCD | 55.7 | 3 | 7 | 0.956 ps/ps | 2.8 |
| 2.5074 | 0.42 | 462.8 | Q, Q_N, stored through SCD | 513.6 | Q_N, stored through SCD | 50.8 | 4 | 6 | 0.864 ps/ps | 3.9 |
| 2.5074 | 0.51636 | 449.2 | Q, Q_N, stored through SCD | 498.3 | Q_N, stored through SCD | 49.0 | 3 | 7 | 0.835 ps/ps | 4.3 |
| 2.5074 | 0.8 | 414.8 | Q, Q_N, stored through SCD | 460.0 | Q_N, stored through SCD | 45.3 | 3 | 7 | 0.752 ps/ps | 5.4 |
| 2.5074 | 1.263 | 372.2 | Q, Q_N, stored through SCD | 416.1 | Q_N, stored through SCD | 44.0 | 3 | 7 | 0.627 ps/ps | 7.4 |
| 2.5074 | 1.85 | 330.4 | Q, Q_N, stored through SCD | 375.6 | Q_N, stored through SCD | 45.2 | 3 | 12 | 0.51 ps/ps | 10.3, solved 9.8 |
| 2.5074 | 2.5074 | 291.4 | Q, Q_N, stored through SCD | 342.0 | Q_N, stored through SCD | 50.6 | 3 | 12 | 0.454 ps/ps | 12.7, solved 12.4 |

18 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCD rising to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through SCD, stored through D), and the bound names the one that set it.

The other history (stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 56 entries.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -125.2 | Q, Q_N, stored through SCD | -108.9 | Q_N, stored through SCD | 16.3 | 16 | 12 | 2.01 ps/ps | 1.1 |
| 0.0186 | 0.11 | -100.8 | Q, Q_N, stored through SCD | -89.4 | Q_N, stored through SCD | 11.4 | 11 | 10 | 3.03 ps/ps | 0.8 |
| 0.0186 | 0.42 | -71.1 | Q, Q_N, stored through SCD | -63.2 | Q_N, stored through SCD | 7.9 | 11 | 10 | 4.5 ps/ps | 0.8 |
| 0.0186 | 0.51636 | -64.8 | Q, Q_N, stored through SCD | -57.6 | Q_N, stored through SCD | 7.2 | 9 | 7 | 5.02 ps/ps | 0.7 |
| 0.0186 | 0.8 | -49.9 | Q, Q_N, stored through SCD | -43.8 | Q_N, stored through SCD | 6.0 | 9 | 7 | 6.62 ps/ps | 0.6 |
| 0.0186 | 1.263 | -30.2 | Q, Q_N, stored through SCD | -25.5 | Q_N, stored through SCD | 4.7 | 6 | 8 | 8.29 ps/ps | 0.6 |
| 0.0186 | 1.85 | -10.3 | Q, Q_N, stored through SCD | -6.6 | Q_N, stored through SCD | 3.7 | 6 | 8 | 11 ps/ps | 0.5 |
| 0.0186 | 2.5074 | 8.2 | Q, Q_N, stored through SCD | 11.1 | Q_N, stored through SCD | 2.9 | 6 | 7 | 14.6 ps/ps | 0.4 |
| 0.23 | 0.0186 | -202.1 | Q, Q_N, stored through SCD | -185.4 | Q_N, stored through SCD | 16.7 | 12 | 6 | 1.98 ps/ps | 1.1 |
| 0.23 | 0.11 | -177.1 | Q, Q_N, stored through SCD | -165.6 | Q_N, stored through SCD | 11.5 | 10 | 7 | 2.86 ps/ps | 0.9 |
| 0.23 | 0.42 | -146.3 | Q, Q_N, stored through SCD | -138.3 | Q_N, stored through SCD | 8.0 | 4 | 6 | 4.55 ps/ps | 0.7 |
| 0.23 | 0.51636 | -140.0 | Q, Q_N, stored through SCD | -132.7 | Q_N, stored through SCD | 7.4 | 5 | 6 | 4.84 ps/ps | 0.7 |
| 0.23 | 0.8 | -124.5 | Q, Q_N, stored through SCD | -118.6 | Q_N, stored through SCD | 6.0 | 4 | 7 | 6.39 ps/ps | 0.6 |
| 0.23 | 1.263 | -105.1 | Q, Q_N, stored through SCD | -100.2 | Q_N, stored through SCD | 4.9 | 5 | 6 | 8.22 ps/ps | 0.6 |
| 0.23 | 1.85 | -85.0 | Q, Q_N, stored through SCD | -81.3 | Q_N, stored through SCD | 3.6 | 5 | 7 | 10.9 ps/ps | 0.5 |
| 0.23 | 2.5074 | -66.5 | Q, Q_N, stored through SCD | -63.6 | Q_N, stored through SCD | 2.9 | 5 | 6 | 12.8 ps/ps | 0.5 |
| 0.51636 | 0.0186 | -285.3 | Q, Q_N, stored through SCD | -265.6 | Q_N, stored through SCD | 19.6 | 9 | 7 | 1.55 ps/ps | 1.4 |
| 0.51636 | 0.11 | -260.3 | Q, Q_N, stored through SCD | -245.1 | Q_N, stored through SCD | 15.1 | 3 | 6 | 2.24 ps/ps | 1.1 |
| 0.51636 | 0.42 | -227.2 | Q, Q_N, stored through SCD | -217.9 | Q_N, stored through SCD | 9.3 | 6 | 7 | 3.83 ps/ps | 0.9 |
| 0.51636 | 0.51636 | -220.9 | Q, Q_N, stored through SCD | -212.2 | Q_N, stored through SCD | 8.7 | 4 | 6 | 4.41 ps/ps | 0.8 |
| 0.51636 | 0.8 | -204.8 | Q, Q_N, stored through SCD | -198.0 | Q_N, stored through SCD | 6.8 | 4 | 7 | 5.53 ps/ps | 0.7 |
| 0.51636 | 1.263 | -185.4 | Q, Q_N, stored through SCD | -180.0 | Q_N, stored through SCD | 5.4 | 4 | 7 | 7.6 ps/ps | 0.6 |
| 0.51636 | 1.85 | -165.3 | Q, Q_N, stored through SCD | -161.3 | Q_N, stored through SCD | 4.0 | 3 | 7 | 9.71 ps/ps | 0.5 |
| 0.51636 | 2.5074 | -146.8 | Q, Q_N, stored through SCD | -143.8 | Q_N, stored through SCD | 3.0 | 3 | 7 | 12 ps/ps | 0.5 |
| 0.8 | 0.0186 | -348.3 | Q, Q_N, stored through SCD | -325.3 | Q_N, stored through SCD | 23.0 | 9 | 7 | 1.29 ps/ps | 1.6 |
| 0.8 | 0.11 | -322.5 | Q, Q_N, stored through SCD | -304.7 | Q_N, stored through SCD | 17.8 | 4 | 7 | 1.82 ps/ps | 1.4 |
| 0.8 | 0.42 | -289.4 | Q, Q_N, stored through SCD | -278.3 | Q_N, stored through SCD | 11.1 | 4 | 7 | 3.33 ps/ps | 1.0 |
| 0.8 | 0.51636 | -282.4 | Q, Q_N, stored through SCD | -272.6 | Q_N, stored through SCD | 9.8 | 4 | 7 | 3.72 ps/ps | 1.0 |
| 0.8 | 0.8 | -266.4 | Q, Q_N, stored through SCD | -258.9 | Q_N, stored through SCD | 7.5 | 3 | 7 | 4.96 ps/ps | 0.8 |
| 0.8 | 1.263 | -246.3 | Q, Q_N, stored through SCD | -240.6 | Q_N, stored through SCD | 5.7 | 4 | 7 | 6.68 ps/ps | 0.7 |
| 0.8 | 1.85 | -226.2 | Q, Q_N, stored through SCD | -222.3 | Q_N, stored through SCD | 3.9 | 3 | 7 | 9.33 ps/ps | 0.6 |
| 0.8 | 2.5074 | -208.2 | Q, Q_N, stored through SCD | -204.4 | Q, Q_N, stored through SCD | 3.8 | 4 | 6 | 11.1 ps/ps | 0.6 |
| 1.263 | 0.0186 | -430.6 | Q, Q_N, stored through SCD | -400.8 | Q_N, stored through SCD | 29.8 | 7 | 8 | 1 ps/ps | 2.1 |
| 1.263 | 0.11 | -403.8 | Q, Q_N, stored through SCD | -381.2 | Q_N, stored through SCD | 22.6 | 4 | 7 | 1.42 ps/ps | 1.8 |
| 1.263 | 0.42 | -370.7 | Q, Q_N, stored through SCD | -357.3 | Q_N, stored through SCD | 13.4 | 4 | 6 | 2.75 ps/ps | 1.2 |
| 1.263 | 0.51636 | -363.6 | Q, Q_N, stored through SCD | -352.2 | Q_N, stored through SCD | 11.4 | 4 | 7 | 3.16 ps/ps | 1.1 |
| 1.263 | 0.8 | -347.6 | Q, Q_N, stored through SCD | -339.0 | Q_N, stored through SCD | 8.6 | 4 | 7 | 4.33 ps/ps | 0.9 |
| 1.263 | 1.263 | -327.6 | Q, Q_N, stored through SCD | -320.8 | Q_N, stored through SCD | 6.8 | 4 | 6 | 6 ps/ps | 0.8 |
| 1.263 | 1.85 | -307.4 | Q, Q_N, stored through SCD | -302.5 | Q_N, stored through SCD | 5.0 | 3 | 6 | 8.12 ps/ps | 0.6 |
| 1.263 | 2.5074 | -288.8 | Q, Q_N, stored through SCD | -284.4 | Q_N, stored through SCD | 4.4 | 4 | 7 | 9 ps/ps | 0.6 |
| 1.85 | 0.0186 | -513.4 | Q, Q_N, stored through SCD | -477.7 | Q_N, stored through SCD | 35.7 | 4 | 6 | 0.808 ps/ps | 2.6 |
| 1.85 | 0.11 | -486.6 | Q, Q_N, stored through SCD | -458.9 | Q_N, stored through SCD | 27.8 | 4 | 7 | 1.16 ps/ps | 2.2 |
| 1.85 | 0.42 | -453.5 | Q, Q_N, stored through SCD | -437.2 | Q_N, stored through SCD | 16.3 | 4 | 6 | 2.3 ps/ps | 1.5 |
| 1.85 | 0.51636 | -446.5 | Q, Q_N, stored through SCD | -432.9 | Q_N, stored through SCD | 13.6 | 4 | 7 | 2.66 ps/ps | 1.3 |
| 1.85 | 0.8 | -430.5 | Q, Q_N, stored through SCD | -420.4 | Q_N, stored through SCD | 10.1 | 3 | 7 | 3.53 ps/ps | 1.1 |
| 1.85 | 1.263 | -410.4 | Q, Q_N, stored through SCD | -402.8 | Q_N, stored through SCD | 7.6 | 3 | 7 | 4.74 ps/ps | 1.0 |
| 1.85 | 1.85 | -390.3 | Q, Q_N, stored through SCD | -385.2 | Q_N, stored through SCD | 5.1 | 3 | 7 | 6.91 ps/ps | 0.8 |
| 1.85 | 2.5074 | -372.6 | Q, Q_N, stored through SCD | -368.0 | Q_N, stored through SCD | 4.5 | 4 | 6 | 8.16 ps/ps | 0.7 |
| 2.5074 | 0.0186 | -589.9 | Q, Q_N, stored through SCD | -547.9 | Q_N, stored through SCD | 42.0 | 4 | 7 | 0.683 ps/ps | 3.1 |
| 2.5074 | 0.11 | -563.1 | Q, Q_N, stored through SCD | -529.1 | Q_N, stored through SCD | 34.0 | 4 | 6 | 0.913 ps/ps | 2.8 |
| 2.5074 | 0.42 | -530.0 | Q, Q_N, stored through SCD | -511.4 | Q_N, stored through SCD | 18.6 | 3 | 6 | 1.84 ps/ps | 1.8 |
| 2.5074 | 0.51636 | -524.3 | Q, Q_N, stored through SCD | -508.4 | Q_N, stored through SCD | 15.9 | 4 | 6 | 2.28 ps/ps | 1.6 |
| 2.5074 | 0.8 | -508.3 | Q, Q_N, stored through SCD | -496.7 | Q_N, stored through SCD | 11.6 | 3 | 7 | 3.05 ps/ps | 1.3 |
| 2.5074 | 1.263 | -489.4 | Q, Q_N, stored through SCD | -481.1 | Q_N, stored through SCD | 8.3 | 4 | 7 | 4.83 ps/ps | 1.0 |
| 2.5074 | 1.85 | -470.5 | Q, Q_N, stored through SCD | -463.2 | Q_N, stored through SCD | 7.2 | 4 | 6 | 5.58 ps/ps | 0.9 |
| 2.5074 | 2.5074 | -451.6 | Q, Q_N, stored through SCD | -445.9 | Q_N, stored through SCD | 5.7 | 4 | 7 | 6.44 ps/ps | 0.9 |

0 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCD falling to CLK when SCE

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (stored through SCD, stored through D), and the bound names the one that set it.

The other history (stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 64 entries.

| SCD slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -147.2 | Q, Q_N, stored through SCD | -126.9 | Q_N, stored through SCD | 20.4 | 16 | 10 | 1.67 ps/ps | 1.5 |
| 0.0186 | 0.16 | -94.5 | Q, Q_N, stored through SCD | -78.4 | Q_N, stored through SCD | 16.2 | 11 | 8 | 2.3 ps/ps | 1.4 |
| 0.0186 | 0.33 | -56.1 | Q, Q_N, stored through SCD | -41.7 | Q_N, stored through SCD | 14.4 | 11 | 14 | 2.65 ps/ps | 1.4, solved 1.3 |
| 0.0186 | 0.51636 | -25.9 | Q, Q_N, stored through SCD | -12.9 | Q_N, stored through SCD | 13.0 | 9 | 14 | 3.04 ps/ps | 1.3, solved 1.2 |
| 0.0186 | 0.8 | 8.9 | Q, Q_N, stored through SCD | 20.2 | Q_N, stored through SCD | 11.3 | 8 | 13 | 3.9 ps/ps | 1.1, solved 1.1 |
| 0.0186 | 1.263 | 51.2 | Q, Q_N, stored through SCD | 61.2 | Q_N, stored through SCD | 10.0 | 8 | 7 | 4.47 ps/ps | 1.1 |
| 0.0186 | 1.85 | 92.3 | Q, Q_N, stored through SCD | 101.3 | Q_N, stored through SCD | 9.0 | 7 | 7 | 5.02 ps/ps | 1.1 |
| 0.0186 | 2.5074 | 129.3 | Q, Q_N, stored through SCD | 137.6 | Q_N, stored through SCD | 8.4 | 6 | 7 | 5.5 ps/ps | 1.1 |
| 0.16 | 0.0186 | -193.9 | Q, Q_N, stored through SCD | -173.8 | Q_N, stored through SCD | 20.1 | 10 | 7 | 1.74 ps/ps | 1.5 |
| 0.16 | 0.16 | -141.2 | Q, Q_N, stored through SCD | -125.1 | Q_N, stored through SCD | 16.1 | 10 | 6 | 2.33 ps/ps | 1.3 |
| 0.16 | 0.33 | -103.3 | Q, Q_N, stored through SCD | -89.0 | Q_N, stored through SCD | 14.2 | 5 | 7 | 2.99 ps/ps | 1.2 |
| 0.16 | 0.51636 | -73.1 | Q, Q_N, stored through SCD | -60.2 | Q_N, stored through SCD | 12.8 | 4 | 6 | 3.43 ps/ps | 1.2 |
| 0.16 | 0.8 | -38.5 | Q, Q_N, stored through SCD | -27.1 | Q_N, stored through SCD | 11.4 | 6 | 13 | 3.85 ps/ps | 1.1, solved 1.2 |
| 0.16 | 1.263 | 3.9 | Q, Q_N, stored through SCD | 13.7 | Q_N, stored through SCD | 9.9 | 4 | 12 | 4.41 ps/ps | 1.1, solved 1.1 |
| 0.16 | 1.85 | 44.8 | Q, Q_N, stored through SCD | 53.7 | Q_N, stored through SCD | 8.8 | 4 | 7 | 5.08 ps/ps | 1.1 |
| 0.16 | 2.5074 | 82.2 | Q, Q_N, stored through SCD | 90.1 | Q_N, stored through SCD | 8.0 | 3 | 7 | 5.67 ps/ps | 1.0 |
| 0.33 | 0.0186 | -243.5 | Q, Q_N, stored through SCD | -223.4 | Q_N, stored through SCD | 20.1 | 9 | 6 | 1.59 ps/ps | 1.6 |
| 0.33 | 0.16 | -191.7 | Q, Q_N, stored through SCD | -175.6 | Q_N, stored through SCD | 16.1 | 5 | 6 | 2.32 ps/ps | 1.4 |
| 0.33 | 0.33 | -154.3 | Q, Q_N, stored through SCD | -139.7 | Q_N, stored through SCD | 14.6 | 4 | 6 | 2.78 ps/ps | 1.3 |
| 0.33 | 0.51636 | -124.1 | Q, Q_N, stored through SCD | -111.0 | Q_N, stored through SCD | 13.0 | 4 | 7 | 3.26 ps/ps | 1.2 |
| 0.33 | 0.8 | -89.5 | Q, Q_N, stored through SCD | -77.5 | Q_N, stored through SCD | 12.0 | 3 | 6 | 3.69 ps/ps | 1.2 |
| 0.33 | 1.263 | -46.7 | Q, Q_N, stored through SCD | -36.3 | Q_N, stored through SCD | 10.4 | 6 | 12 | 4.21 ps/ps | 1.2, solved 1.1 |
| 0.33 | 1.85 | -5.4 | Q, Q_N, stored through SCD | 3.9 | Q_N, stored through SCD | 9.2 | 6 | 12 | 5.14 ps/ps | 1.1, solved 1.0 |
| 0.33 | 2.5074 | 32.0 | Q, Q_N, stored through SCD | 40.5 | Q_N, stored through SCD | 8.5 | 5 | 11 | 5.16 ps/ps | 1.1, solved 1.0 |
| 0.51636 | 0.0186 | -289.1 | Q, Q_N, stored through SCD | -266.9 | Q_N, stored through SCD | 22.2 | 8 | 7 | 1.48 ps/ps | 1.7 |
| 0.51636 | 0.16 | -237.9 | Q, Q_N, stored through SCD | -220.0 | Q_N, stored through SCD | 17.9 | 4 | 7 | 2.14 ps/ps | 1.5 |
| 0.51636 | 0.33 | -201.0 | Q, Q_N, stored through SCD | -184.9 | Q_N, stored through SCD | 16.1 | 4 | 7 | 2.57 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -170.8 | Q, Q_N, stored through SCD | -156.6 | Q_N, stored through SCD | 14.2 | 4 | 7 | 3.02 ps/ps | 1.3 |
| 0.51636 | 0.8 | -136.2 | Q, Q_N, stored through SCD | -123.3 | Q_N, stored through SCD | 12.9 | 3 | 7 | 3.29 ps/ps | 1.3 |
| 0.51636 | 1.263 | -93.2 | Q, Q_N, stored through SCD | -81.8 | Q_N, stored through SCD | 11.3 | 4 | 6 | 4.08 ps/ps | 1.2 |
| 0.51636 | 1.85 | -51.2 | Q, Q_N, stored through SCD | -41.1 | Q_N, stored through SCD | 10.1 | 6 | 12 | 4.45 ps/ps | 1.2, solved 1.2 |
| 0.51636 | 2.5074 | -13.7 | Q, Q_N, stored through SCD | -4.3 | Q_N, stored through SCD | 9.4 | 5 | 12 | 4.72 ps/ps | 1.2, solved 1.1 |
| 0.8 | 0.0186 | -344.7 | Q, Q_N, stored through SCD | -319.6 | Q_N, stored through SCD | 25.1 | 7 | 7 | 1.32 ps/ps | 1.9 |
| 0.8 | 0.16 | -293.5 | Q, Q_N, stored through SCD | -273.5 | Q_N, stored through SCD | 20.0 | 3 | 7 | 1.91 ps/ps | 1.6 |
| 0.8 | 0.33 | -256.6 | Q, Q_N, stored through SCD | -239.2 | Q_N, stored through SCD | 17.4 | 3 | 7 | 2.3 ps/ps | 1.6 |
| 0.8 | 0.51636 | -227.6 | Q, Q_N, stored through SCD | -211.5 | Q_N, stored through SCD | 16.0 | 5 | 6 | 2.68 ps/ps | 1.5 |
| 0.8 | 0.8 | -193.0 | Q, Q_N, stored through SCD | -178.6 | Q_N, stored through SCD | 14.4 | 3 | 7 | 3.09 ps/ps | 1.4 |
| 0.8 | 1.263 | -149.9 | Q, Q_N, stored through SCD | -137.4 | Q_N, stored through SCD | 12.5 | 3 | 7 | 3.66 ps/ps | 1.3 |
| 0.8 | 1.85 | -108.0 | Q, Q_N, stored through SCD | -96.9 | Q_N, stored through SCD | 11.1 | 3 | 7 | 4 ps/ps | 1.4 |
| 0.8 | 2.5074 | -70.3 | Q, Q_N, stored through SCD | -59.7 | Q_N, stored through SCD | 10.6 | 4 | 6 | 4.55 ps/ps | 1.3 |
| 1.263 | 0.0186 | -414.9 | Q, Q_N, stored through SCD | -385.9 | Q_N, stored through SCD | 29.1 | 6 | 7 | 1.12 ps/ps | 2.3 |
| 1.263 | 0.16 | -364.7 | Q, Q_N, stored through SCD | -341.3 | Q_N, stored through SCD | 23.4 | 4 | 7 | 1.66 ps/ps | 1.9 |
| 1.263 | 0.33 | -327.8 | Q, Q_N, stored through SCD | -308.1 | Q_N, stored through SCD | 19.7 | 3 | 7 | 2.01 ps/ps | 1.8 |
| 1.263 | 0.51636 | -299.5 | Q, Q_N, stored through SCD | -281.2 | Q_N, stored through SCD | 18.3 | 4 | 6 | 2.29 ps/ps | 1.7 |
| 1.263 | 0.8 | -265.6 | Q, Q_N, stored through SCD | -249.3 | Q_N, stored through SCD | 16.3 | 4 | 7 | 2.75 ps/ps | 1.6 |
| 1.263 | 1.263 | -223.1 | Q, Q_N, stored through SCD | -208.7 | Q_N, stored through SCD | 14.3 | 4 | 6 | 2.88 ps/ps | 1.7 |
| 1.263 | 1.85 | -181.1 | Q, Q_N, stored through SCD | -168.4 | Q_N, stored through SCD | 12.7 | 3 | 7 | 3.62 ps/ps | 1.5 |
| 1.263 | 2.5074 | -143.8 | Q, Q_N, stored through SCD | -131.6 | Q_N, stored through SCD | 12.1 | 4 | 6 | 3.85 ps/ps | 1.5 |
| 1.85 | 0.0186 | -485.5 | Q, Q_N, stored through SCD | -451.4 | Q_N, stored through SCD | 34.1 | 5 | 7 | 0.971 ps/ps | 2.6 |
| 1.85 | 0.16 | -435.3 | Q, Q_N, stored through SCD | -407.6 | Q_N, stored through SCD | 27.7 | 4 | 7 | 1.39 ps/ps | 2.3 |
| 1.85 | 0.33 | -398.4 | Q, Q_N, stored through SCD | -375.6 | Q_N, stored through SCD | 22.8 | 3 | 7 | 1.72 ps/ps | 2.1 |
| 1.85 | 0.51636 | -371.0 | Q, Q_N, stored through SCD | -350.2 | Q_N, stored through SCD | 20.8 | 4 | 7 | 2.1 ps/ps | 1.9 |
| 1.85 | 0.8 | -337.1 | Q, Q_N, stored through SCD | -318.8 | Q_N, stored through SCD | 18.3 | 3 | 7 | 2.38 ps/ps | 1.8 |
| 1.85 | 1.263 | -296.1 | Q, Q_N, stored through SCD | -279.0 | Q_N, stored through SCD | 17.1 | 5 | 6 | 2.79 ps/ps | 1.8 |
| 1.85 | 1.85 | -254.1 | Q, Q_N, stored through SCD | -239.3 | Q_N, stored through SCD | 14.8 | 3 | 7 | 3.12 ps/ps | 1.7 |
| 1.85 | 2.5074 | -216.8 | Q, Q_N, stored through SCD | -203.1 | Q_N, stored through SCD | 13.6 | 3 | 7 | 3.5 ps/ps | 1.7 |
| 2.5074 | 0.0186 | -547.6 | Q, Q_N, stored through SCD | -509.0 | Q_N, stored through SCD | 38.6 | 4 | 7 | 0.829 ps/ps | 3.0 |
| 2.5074 | 0.16 | -498.6 | Q, Q_N, stored through SCD | -467.1 | Q_N, stored through SCD | 31.5 | 4 | 7 | 1.23 ps/ps | 2.5 |
| 2.5074 | 0.33 | -461.7 | Q, Q_N, stored through SCD | -436.2 | Q_N, stored through SCD | 25.5 | 3 | 7 | 1.53 ps/ps | 2.4 |
| 2.5074 | 0.51636 | -434.3 | Q, Q_N, stored through SCD | -411.5 | Q_N, stored through SCD | 22.8 | 3 | 7 | 1.8 ps/ps | 2.2 |
| 2.5074 | 0.8 | -402.4 | Q, Q_N, stored through SCD | -380.8 | Q_N, stored through SCD | 21.6 | 5 | 6 | 2.08 ps/ps | 2.1 |
| 2.5074 | 1.263 | -361.4 | Q, Q_N, stored through SCD | -342.2 | Q_N, stored through SCD | 19.2 | 4 | 7 | 2.46 ps/ps | 2.0 |
| 2.5074 | 1.85 | -321.1 | Q, Q_N, stored through SCD | -304.1 | Q_N, stored through SCD | 16.9 | 5 | 6 | 2.74 ps/ps | 2.0 |
| 2.5074 | 2.5074 | -283.7 | Q, Q_N, stored through SCD | -267.9 | Q_N, stored through SCD | 15.7 | 4 | 6 | 3.06 ps/ps | 1.9 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, stored through D, selecting 1, stored through D, selecting 0, stored through SCD, selecting 1, stored through SCD), and the bound names the one that set it.

The other history (selecting 1, stored through SCD, selecting 0, stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 56 of 56 entries.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 165.2 | Q, Q_N, selecting 0, stored through SCD | 221.1 | Q_N, selecting 0, stored through SCD | 55.9 | 35 | 24 | 0.965 ps/ps | 2.2 |
| 0.0186 | 0.16 | 110.9 | Q, Q_N, selecting 0, stored through SCD | 163.3 | Q_N, selecting 0, stored through SCD | 52.4 | 31 | 19 | 0.968 ps/ps | 2.8 |
| 0.0186 | 0.42 | 64.3 | Q, Q_N, selecting 1, stored through SCD | 104.3 | Q_N, selecting 0, stored through SCD | 40.1 | 35 | 39 | 0.802 ps/ps | 4.2, solved 4.1 |
| 0.0186 | 0.51636 | 58.3 | Q, Q_N, selecting 1, stored through SCD | 88.4 | Q_N, selecting 0, stored through SCD | 30.1 | 33 | 34 | 0.743 ps/ps | 4.8, solved 4.5, ill-conditioned |
| 0.0186 | 0.8 | 43.7 | Q, Q_N, selecting 1, stored through SCD | 51.4 | Q_N, selecting 0, stored through SCD | 7.7 | 32 | 33 | 0.66 ps/ps | 6.1, solved 6.2, ill-conditioned |
| 0.0186 | 1.263 | 25.1 | Q, Q_N, selecting 1, stored through SCD | 30.8 | Q_N, selecting 1, stored through SCD | 5.7 | 29 | 30 | 9.16 ps/ps | 0.5 |
| 0.0186 | 1.85 | 6.2 | Q, Q_N, selecting 1, stored through SCD | 11.1 | Q_N, selecting 1, stored through SCD | 4.9 | 28 | 29 | 10.4 ps/ps | 0.5 |
| 0.0186 | 2.5074 | -11.1 | Q, Q_N, selecting 1, stored through SCD | -6.7 | Q_N, selecting 1, stored through SCD | 4.4 | 28 | 32 | 13.2 ps/ps | 0.4 |
| 0.07 | 0.0186 | 185.5 | Q, Q_N, selecting 0, stored through SCD | 242.2 | Q_N, selecting 0, stored through SCD | 56.7 | 29 | 15 | 0.956 ps/ps | 2.2 |
| 0.07 | 0.16 | 131.7 | Q, Q_N, selecting 0, stored through SCD | 184.0 | Q_N, selecting 0, stored through SCD | 52.3 | 22 | 20 | 0.954 ps/ps | 2.8 |
| 0.07 | 0.42 | 83.5 | Q, Q_N, selecting 1, stored through SCD | 124.9 | Q_N, selecting 0, stored through SCD | 41.4 | 26 | 30 | 0.798 ps/ps | 4.2, solved 4.0 |
| 0.07 | 0.51636 | 77.5 | Q, Q_N, selecting 1, stored through SCD | 109.2 | Q_N, selecting 0, stored through SCD | 31.7 | 23 | 33 | 0.725 ps/ps | 4.9, solved 4.7 |
| 0.07 | 0.8 | 63.2 | Q, Q_N, selecting 1, stored through SCD | 72.1 | Q_N, selecting 0, stored through SCD | 8.9 | 26 | 33 | 0.598 ps/ps | 6.8, solved 6.2, ill-conditioned |
| 0.07 | 1.263 | 44.3 | Q, Q_N, selecting 1, stored through SCD | 50.1 | Q_N, selecting 1, stored through SCD | 5.8 | 24 | 27 | 8.62 ps/ps | 0.6 |
| 0.07 | 1.85 | 25.4 | Q, Q_N, selecting 1, stored through SCD | 30.4 | Q_N, selecting 1, stored through SCD | 5.0 | 26 | 28 | 10.3 ps/ps | 0.5 |
| 0.07 | 2.5074 | 8.1 | Q, Q_N, selecting 1, stored through SCD | 12.5 | Q_N, selecting 1, stored through SCD | 4.4 | 25 | 33 | 11.9 ps/ps | 0.5 |
| 0.16 | 0.0186 | 210.9 | Q, Q_N, selecting 0, stored through SCD | 267.1 | Q_N, selecting 0, stored through SCD | 56.2 | 22 | 17 | 0.96 ps/ps | 2.2 |
| 0.16 | 0.16 | 157.1 | Q, Q_N, selecting 0, stored through SCD | 209.1 | Q_N, selecting 0, stored through SCD | 52.0 | 15 | 19 | 0.953 ps/ps | 2.8 |
| 0.16 | 0.42 | 118.2 | Q, Q_N, selecting 1, stored through SCD | 150.3 | Q_N, selecting 0, stored through SCD | 32.2 | 25 | 30 | 0.814 ps/ps | 4.2, solved 4.2 |
| 0.16 | 0.51636 | 111.9 | Q, Q_N, selecting 1, stored through SCD | 134.5 | Q_N, selecting 0, stored through SCD | 22.5 | 25 | 29 | 0.726 ps/ps | 4.9, solved 4.5 |
| 0.16 | 0.8 | 96.9 | Q, Q_N, selecting 1, stored through SCD | 104.1 | Q_N, selecting 1, stored through SCD | 7.1 | 23 | 23 | 7.2 ps/ps | 0.6 |
| 0.16 | 1.263 | 78.4 | Q, Q_N, selecting 1, stored through SCD | 84.1 | Q_N, selecting 1, stored through SCD | 5.7 | 22 | 28 | 8.56 ps/ps | 0.6 |
| 0.16 | 1.85 | 59.5 | Q, Q_N, selecting 1, stored through SCD | 64.5 | Q_N, selecting 1, stored through SCD | 5.0 | 25 | 27 | 10.3 ps/ps | 0.5 |
| 0.16 | 2.5074 | 42.1 | Q, Q_N, selecting 1, stored through SCD | 46.6 | Q_N, selecting 1, stored through SCD | 4.5 | 25 | 31 | 12.1 ps/ps | 0.5 |
| 0.33 | 0.0186 | 242.6 | Q, Q_N, selecting 0, stored through SCD | 299.1 | Q_N, selecting 0, stored through D | 56.5 | 18 | 17 | 0.954 ps/ps | 2.2 |
| 0.33 | 0.16 | 202.4 | Q, Q_N, selecting 1, stored through SCD | 241.0 | Q_N, selecting 0, stored through D | 38.6 | 21 | 27 | 0.951 ps/ps | 2.8 |
| 0.33 | 0.42 | 177.7 | Q, Q_N, selecting 1, stored through SCD | 187.3 | Q_N, selecting 1, stored through SCD | 9.6 | 21 | 19 | 4.66 ps/ps | 0.8 |
| 0.33 | 0.51636 | 171.0 | Q, Q_N, selecting 1, stored through SCD | 179.7 | Q_N, selecting 1, stored through SCD | 8.7 | 20 | 22 | 5.32 ps/ps | 0.7 |
| 0.33 | 0.8 | 155.2 | Q, Q_N, selecting 1, stored through SCD | 162.7 | Q_N, selecting 1, stored through SCD | 7.5 | 22 | 22 | 6.67 ps/ps | 0.7 |
| 0.33 | 1.263 | 135.9 | Q, Q_N, selecting 1, stored through SCD | 142.3 | Q_N, selecting 1, stored through SCD | 6.4 | 22 | 25 | 7.79 ps/ps | 0.6 |
| 0.33 | 1.85 | 116.6 | Q, Q_N, selecting 1, stored through SCD | 122.0 | Q_N, selecting 1, stored through SCD | 5.3 | 22 | 28 | 9.93 ps/ps | 0.5 |
| 0.33 | 2.5074 | 99.2 | Q, Q_N, selecting 1, stored through SCD | 103.8 | Q_N, selecting 1, stored through SCD | 4.6 | 24 | 31 | 11.7 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 290.3 | Q, Q_N, selecting 1, stored through SCD | 324.8 | Q_N, selecting 0, stored through D | 34.5 | 22 | 19 | 0.958 ps/ps | 2.2 |
| 0.51636 | 0.16 | 254.4 | Q, Q_N, selecting 1, stored through SCD | 272.5 | Q_N, selecting 1, stored through SCD | 18.1 | 20 | 19 | 2.23 ps/ps | 1.4 |
| 0.51636 | 0.42 | 228.2 | Q, Q_N, selecting 1, stored through SCD | 238.9 | Q_N, selecting 1, stored through SCD | 10.7 | 22 | 21 | 4.23 ps/ps | 0.9 |
| 0.51636 | 0.51636 | 221.7 | Q, Q_N, selecting 1, stored through SCD | 231.4 | Q_N, selecting 1, stored through SCD | 9.7 | 19 | 17 | 4.85 ps/ps | 0.8 |
| 0.51636 | 0.8 | 205.3 | Q, Q_N, selecting 1, stored through SCD | 213.5 | Q_N, selecting 1, stored through SCD | 8.2 | 19 | 24 | 5.95 ps/ps | 0.7 |
| 0.51636 | 1.263 | 185.5 | Q, Q_N, selecting 1, stored through SCD | 192.4 | Q_N, selecting 1, stored through SCD | 6.8 | 20 | 26 | 7.15 ps/ps | 0.7 |
| 0.51636 | 1.85 | 166.4 | Q, Q_N, selecting 1, stored through SCD | 171.7 | Q_N, selecting 1, stored through SCD | 5.4 | 22 | 25 | 8.98 ps/ps | 0.6 |
| 0.51636 | 2.5074 | 148.4 | Q, Q_N, selecting 1, stored through SCD | 153.0 | Q_N, selecting 1, stored through SCD | 4.6 | 20 | 30 | 10.8 ps/ps | 0.5 |
| 1.263 | 0.0186 | 437.0 | Q, Q_N, selecting 1, stored through SCD | 469.7 | Q_N, selecting 1, stored through SCD | 32.7 | 24 | 18 | 1.26 ps/ps | 2.0 |
| 1.263 | 0.16 | 398.8 | Q, Q_N, selecting 1, stored through SCD | 421.6 | Q_N, selecting 1, stored through SCD | 22.8 | 22 | 19 | 1.87 ps/ps | 1.7 |
| 1.263 | 0.42 | 370.7 | Q, Q_N, selecting 1, stored through SCD | 385.1 | Q_N, selecting 1, stored through SCD | 14.4 | 18 | 20 | 3.16 ps/ps | 1.2 |
| 1.263 | 0.51636 | 364.3 | Q, Q_N, selecting 1, stored through SCD | 376.0 | Q_N, selecting 1, stored through SCD | 11.7 | 18 | 16 | 3.68 ps/ps | 1.1 |
| 1.263 | 0.8 | 346.7 | Q, Q_N, selecting 1, stored through SCD | 356.6 | Q_N, selecting 1, stored through SCD | 9.9 | 19 | 22 | 4.56 ps/ps | 1.0 |
| 1.263 | 1.263 | 325.7 | Q, Q_N, selecting 1, stored through SCD | 333.2 | Q_N, selecting 1, stored through SCD | 7.5 | 19 | 24 | 6.03 ps/ps | 0.8 |
| 1.263 | 1.85 | 304.4 | Q, Q_N, selecting 1, stored through SCD | 310.8 | Q_N, selecting 1, stored through SCD | 6.4 | 18 | 27 | 7.65 ps/ps | 0.7 |
| 1.263 | 2.5074 | 285.8 | Q, Q_N, selecting 1, stored through SCD | 292.0 | Q_N, selecting 1, stored through SCD | 6.2 | 18 | 25 | 8.23 ps/ps | 0.7 |
| 2.5074 | 0.0186 | 593.8 | Q, Q_N, selecting 1, stored through SCD | 633.1 | Q_N, selecting 1, stored through SCD | 39.2 | 22 | 15 | 1.04 ps/ps | 2.4 |
| 2.5074 | 0.16 | 557.5 | Q, Q_N, selecting 1, stored through SCD | 584.2 | Q_N, selecting 1, stored through SCD | 26.6 | 18 | 20 | 1.44 ps/ps | 2.2 |
| 2.5074 | 0.42 | 527.3 | Q, Q_N, selecting 1, stored through SCD | 543.6 | Q_N, selecting 1, stored through SCD | 16.3 | 18 | 20 | 2.52 ps/ps | 1.5 |
| 2.5074 | 0.51636 | 519.8 | Q, Q_N, selecting 1, stored through SCD | 535.1 | Q_N, selecting 1, stored through SCD | 15.3 | 17 | 17 | 2.81 ps/ps | 1.4 |
| 2.5074 | 0.8 | 503.3 | Q, Q_N, selecting 1, stored through SCD | 515.5 | Q_N, selecting 1, stored through SCD | 12.2 | 18 | 16 | 3.45 ps/ps | 1.3 |
| 2.5074 | 1.263 | 481.0 | Q, Q_N, selecting 1, stored through SCD | 492.1 | Q_N, selecting 1, stored through SCD | 11.1 | 19 | 22 | 4.4 ps/ps | 1.1 |
| 2.5074 | 1.85 | 460.9 | Q, Q_N, selecting 1, stored through SCD | 468.8 | Q_N, selecting 1, stored through SCD | 7.9 | 19 | 25 | 5.41 ps/ps | 1.0 |
| 2.5074 | 2.5074 | 442.3 | Q, Q_N, selecting 1, stored through SCD | 448.8 | Q, Q_N, selecting 1, stored through SCD | 6.5 | 18 | 25 | 7.23 ps/ps | 0.9 |

3 of 56 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, stored through SCD, selecting 1, stored through SCD, selecting 0, stored through D, selecting 1, stored through D), and the bound names the one that set it.

The other history (selecting 0, stored through D, selecting 1, stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 64 entries.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 138.5 | Q, Q_N, selecting 1, stored through SCD | 182.6 | Q_N, selecting 0, stored through SCD | 44.1 | 26 | 21 | 0.973 ps/ps | 2.2 |
| 0.0186 | 0.16 | 106.9 | Q, Q_N, selecting 1, stored through SCD | 124.6 | Q_N, selecting 0, stored through SCD | 17.8 | 22 | 17 | 0.969 ps/ps | 2.8 |
| 0.0186 | 0.33 | 91.1 | Q, Q_N, selecting 1, stored through SCD | 101.1 | Q_N, selecting 1, stored through SCD | 10.0 | 22 | 21 | 4.62 ps/ps | 0.8 |
| 0.0186 | 0.51636 | 79.0 | Q, Q_N, selecting 1, stored through SCD | 86.9 | Q_N, selecting 1, stored through SCD | 7.9 | 19 | 21 | 6.2 ps/ps | 0.6 |
| 0.0186 | 0.8 | 64.0 | Q, Q_N, selecting 1, stored through SCD | 70.9 | Q_N, selecting 1, stored through SCD | 6.9 | 19 | 20 | 7.34 ps/ps | 0.6 |
| 0.0186 | 1.263 | 45.0 | Q, Q_N, selecting 1, stored through SCD | 50.8 | Q_N, selecting 1, stored through SCD | 5.8 | 18 | 23 | 8.72 ps/ps | 0.6 |
| 0.0186 | 1.85 | 26.1 | Q, Q_N, selecting 1, stored through SCD | 31.0 | Q_N, selecting 1, stored through SCD | 4.9 | 18 | 23 | 10.8 ps/ps | 0.5 |
| 0.0186 | 2.5074 | 8.9 | Q, Q_N, selecting 1, stored through SCD | 13.0 | Q_N, selecting 1, stored through SCD | 4.2 | 17 | 24 | 12.3 ps/ps | 0.5 |
| 0.11 | 0.0186 | 173.6 | Q, Q_N, selecting 1, stored through SCD | 214.3 | Q_N, selecting 0, stored through SCD | 40.7 | 20 | 13 | 0.958 ps/ps | 2.2 |
| 0.11 | 0.16 | 142.0 | Q, Q_N, selecting 1, stored through SCD | 156.3 | Q_N, selecting 1, stored through SCD | 14.2 | 20 | 16 | 2.72 ps/ps | 1.2 |
| 0.11 | 0.33 | 125.9 | Q, Q_N, selecting 1, stored through SCD | 135.7 | Q_N, selecting 1, stored through SCD | 9.8 | 16 | 19 | 4.61 ps/ps | 0.8 |
| 0.11 | 0.51636 | 113.7 | Q, Q_N, selecting 1, stored through SCD | 121.8 | Q_N, selecting 1, stored through SCD | 8.1 | 16 | 19 | 6.11 ps/ps | 0.7 |
| 0.11 | 0.8 | 98.9 | Q, Q_N, selecting 1, stored through SCD | 105.8 | Q_N, selecting 1, stored through SCD | 6.9 | 13 | 20 | 7.44 ps/ps | 0.6 |
| 0.11 | 1.263 | 80.0 | Q, Q_N, selecting 1, stored through SCD | 85.6 | Q_N, selecting 1, stored through SCD | 5.6 | 13 | 22 | 8.94 ps/ps | 0.6 |
| 0.11 | 1.85 | 60.8 | Q, Q_N, selecting 1, stored through SCD | 65.8 | Q_N, selecting 1, stored through SCD | 4.9 | 15 | 22 | 10.8 ps/ps | 0.5 |
| 0.11 | 2.5074 | 43.5 | Q, Q_N, selecting 1, stored through SCD | 47.8 | Q_N, selecting 1, stored through SCD | 4.4 | 14 | 23 | 12.1 ps/ps | 0.5 |
| 0.33 | 0.0186 | 221.2 | Q, Q_N, selecting 0, stored through SCD | 277.4 | Q_N, selecting 0, stored through SCD | 56.2 | 18 | 13 | 0.958 ps/ps | 2.2 |
| 0.33 | 0.16 | 187.3 | Q, Q_N, selecting 1, stored through SCD | 219.6 | Q_N, selecting 0, stored through SCD | 32.3 | 13 | 16 | 0.96 ps/ps | 2.8 |
| 0.33 | 0.33 | 171.5 | Q, Q_N, selecting 1, stored through SCD | 180.8 | Q_N, selecting 1, stored through SCD | 9.3 | 14 | 15 | 4.85 ps/ps | 0.7 |
| 0.33 | 0.51636 | 159.3 | Q, Q_N, selecting 1, stored through SCD | 167.0 | Q_N, selecting 1, stored through SCD | 7.8 | 13 | 19 | 6.06 ps/ps | 0.7 |
| 0.33 | 0.8 | 144.1 | Q, Q_N, selecting 1, stored through SCD | 151.1 | Q_N, selecting 1, stored through SCD | 7.0 | 15 | 20 | 7.39 ps/ps | 0.6 |
| 0.33 | 1.263 | 125.1 | Q, Q_N, selecting 1, stored through SCD | 131.2 | Q_N, selecting 1, stored through SCD | 6.1 | 16 | 20 | 8.68 ps/ps | 0.6 |
| 0.33 | 1.85 | 106.2 | Q, Q_N, selecting 1, stored through SCD | 111.1 | Q_N, selecting 1, stored through SCD | 4.8 | 17 | 20 | 10.7 ps/ps | 0.5 |
| 0.33 | 2.5074 | 88.4 | Q, Q_N, selecting 1, stored through SCD | 93.0 | Q_N, selecting 1, stored through SCD | 4.6 | 16 | 24 | 12 ps/ps | 0.5 |
| 0.51636 | 0.0186 | 262.0 | Q, Q_N, selecting 0, stored through SCD | 318.9 | Q_N, selecting 0, stored through SCD | 56.9 | 17 | 13 | 0.938 ps/ps | 2.3 |
| 0.51636 | 0.16 | 212.1 | Q, Q_N, selecting 1, stored through SCD | 260.7 | Q_N, selecting 0, stored through SCD | 48.6 | 13 | 16 | 0.978 ps/ps | 2.8 |
| 0.51636 | 0.33 | 196.0 | Q, Q_N, selecting 1, stored through SCD | 219.1 | Q_N, selecting 0, stored through SCD | 23.1 | 12 | 13 | 0.87 ps/ps | 3.7 |
| 0.51636 | 0.51636 | 184.1 | Q, Q_N, selecting 1, stored through SCD | 191.9 | Q_N, selecting 1, stored through SCD | 7.8 | 13 | 19 | 6.05 ps/ps | 0.7 |
| 0.51636 | 0.8 | 169.1 | Q, Q_N, selecting 1, stored through SCD | 175.9 | Q_N, selecting 1, stored through SCD | 6.7 | 13 | 20 | 7.39 ps/ps | 0.6 |
| 0.51636 | 1.263 | 150.4 | Q, Q_N, selecting 1, stored through SCD | 156.0 | Q_N, selecting 1, stored through SCD | 5.7 | 15 | 20 | 8.73 ps/ps | 0.6 |
| 0.51636 | 1.85 | 130.9 | Q, Q_N, selecting 1, stored through SCD | 135.9 | Q_N, selecting 1, stored through SCD | 5.0 | 17 | 20 | 10.6 ps/ps | 0.5 |
| 0.51636 | 2.5074 | 113.2 | Q, Q_N, selecting 1, stored through SCD | 117.7 | Q_N, selecting 1, stored through SCD | 4.4 | 15 | 23 | 12.1 ps/ps | 0.5 |
| 0.8 | 0.0186 | 310.0 | Q, Q_N, selecting 0, stored through SCD | 368.2 | Q_N, selecting 0, stored through SCD | 58.1 | 16 | 13 | 0.932 ps/ps | 2.3 |
| 0.8 | 0.16 | 257.6 | Q, Q_N, selecting 0, stored through SCD | 310.3 | Q_N, selecting 0, stored through SCD | 52.6 | 13 | 16 | 0.968 ps/ps | 2.8 |
| 0.8 | 0.33 | 224.7 | Q, Q_N, selecting 1, stored through SCD | 268.7 | Q_N, selecting 0, stored through SCD | 44.0 | 13 | 13 | 0.882 ps/ps | 3.6 |
| 0.8 | 0.51636 | 212.2 | Q, Q_N, selecting 1, stored through SCD | 235.6 | Q_N, selecting 0, stored through SCD | 23.4 | 13 | 13 | 0.792 ps/ps | 4.5 |
| 0.8 | 0.8 | 197.2 | Q, Q_N, selecting 1, stored through SCD | 204.1 | Q_N, selecting 1, stored through SCD | 6.9 | 12 | 18 | 7.28 ps/ps | 0.6 |
| 0.8 | 1.263 | 178.5 | Q, Q_N, selecting 1, stored through SCD | 184.4 | Q_N, selecting 1, stored through SCD | 5.9 | 13 | 21 | 8.32 ps/ps | 0.6 |
| 0.8 | 1.85 | 159.4 | Q, Q_N, selecting 1, stored through SCD | 164.2 | Q_N, selecting 1, stored through SCD | 4.8 | 14 | 20 | 10.4 ps/ps | 0.5 |
| 0.8 | 2.5074 | 141.6 | Q, Q_N, selecting 1, stored through SCD | 145.9 | Q_N, selecting 1, stored through SCD | 4.4 | 15 | 23 | 12.6 ps/ps | 0.5 |
| 1.263 | 0.0186 | 371.1 | Q, Q_N, selecting 0, stored through SCD | 429.3 | Q_N, selecting 0, stored through SCD | 58.1 | 13 | 12 | 0.928 ps/ps | 2.3 |
| 1.263 | 0.16 | 318.7 | Q, Q_N, selecting 0, stored through SCD | 372.6 | Q_N, selecting 0, stored through SCD | 53.8 | 12 | 15 | 0.962 ps/ps | 2.8 |
| 1.263 | 0.33 | 281.4 | Q, Q_N, selecting 0, stored through SCD | 331.1 | Q_N, selecting 0, stored through SCD | 49.6 | 13 | 14 | 0.898 ps/ps | 3.5 |
| 1.263 | 0.51636 | 251.2 | Q, Q_N, selecting 0, stored through SCD | 298.3 | Q_N, selecting 0, stored through SCD | 47.1 | 12 | 13 | 0.818 ps/ps | 4.4 |
| 1.263 | 0.8 | 231.6 | Q, Q_N, selecting 1, stored through SCD | 260.4 | Q_N, selecting 0, stored through SCD | 28.7 | 12 | 14 | 0.703 ps/ps | 5.8 |
| 1.263 | 1.263 | 212.5 | Q, Q_N, selecting 1, stored through SCD | 218.5 | Q_N, selecting 1, stored through SCD | 6.0 | 12 | 19 | 8.93 ps/ps | 0.6 |
| 1.263 | 1.85 | 193.5 | Q, Q_N, selecting 1, stored through SCD | 198.8 | Q_N, selecting 1, stored through SCD | 5.3 | 13 | 20 | 10.2 ps/ps | 0.5 |
| 1.263 | 2.5074 | 176.4 | Q, Q_N, selecting 1, stored through SCD | 180.5 | Q_N, selecting 1, stored through SCD | 4.1 | 13 | 22 | 11.8 ps/ps | 0.5 |
| 1.85 | 0.0186 | 429.2 | Q, Q_N, selecting 0, stored through SCD | 491.3 | Q_N, selecting 0, stored through SCD | 62.2 | 15 | 14 | 0.887 ps/ps | 2.4 |
| 1.85 | 0.16 | 378.6 | Q, Q_N, selecting 0, stored through SCD | 434.2 | Q_N, selecting 0, stored through SCD | 55.5 | 11 | 16 | 0.967 ps/ps | 2.8 |
| 1.85 | 0.33 | 341.3 | Q, Q_N, selecting 0, stored through SCD | 392.0 | Q_N, selecting 0, stored through SCD | 50.7 | 12 | 13 | 0.907 ps/ps | 3.5 |
| 1.85 | 0.51636 | 311.1 | Q, Q_N, selecting 0, stored through SCD | 360.1 | Q_N, selecting 0, stored through SCD | 49.0 | 11 | 13 | 0.829 ps/ps | 4.3 |
| 1.85 | 0.8 | 276.2 | Q, Q_N, selecting 0, stored through SCD | 322.8 | Q_N, selecting 0, stored through SCD | 46.5 | 11 | 13 | 0.732 ps/ps | 5.5 |
| 1.85 | 1.263 | 245.4 | Q, Q_N, selecting 1, stored through SCD | 278.1 | Q_N, selecting 0, stored through SCD | 32.8 | 12 | 18 | 0.605 ps/ps | 7.7, solved 7.4 |
| 1.85 | 1.85 | 226.5 | Q, Q_N, selecting 1, stored through SCD | 237.7 | Q_N, selecting 0, stored through SCD | 11.2 | 12 | 20 | 0.492 ps/ps | 10.6, solved 9.9 |
| 1.85 | 2.5074 | 209.1 | Q, Q_N, selecting 1, stored through SCD | 213.4 | Q_N, selecting 1, stored through SCD | 4.3 | 13 | 20 | 11.8 ps/ps | 0.5 |
| 2.5074 | 0.0186 | 482.4 | Q, Q_N, selecting 0, stored through SCD | 546.2 | Q_N, selecting 0, stored through SCD | 63.8 | 13 | 13 | 0.852 ps/ps | 2.5 |
| 2.5074 | 0.16 | 431.9 | Q, Q_N, selecting 0, stored through SCD | 489.0 | Q_N, selecting 0, stored through SCD | 57.2 | 12 | 14 | 0.94 ps/ps | 2.9 |
| 2.5074 | 0.33 | 396.6 | Q, Q_N, selecting 0, stored through SCD | 448.1 | Q_N, selecting 0, stored through SCD | 51.5 | 11 | 14 | 0.915 ps/ps | 3.5 |
| 2.5074 | 0.51636 | 366.3 | Q, Q_N, selecting 0, stored through SCD | 415.5 | Q_N, selecting 0, stored through SCD | 49.2 | 12 | 13 | 0.852 ps/ps | 4.2 |
| 2.5074 | 0.8 | 331.4 | Q, Q_N, selecting 0, stored through SCD | 378.2 | Q_N, selecting 0, stored through SCD | 46.7 | 11 | 13 | 0.765 ps/ps | 5.3 |
| 2.5074 | 1.263 | 289.2 | Q, Q_N, selecting 0, stored through SCD | 334.4 | Q_N, selecting 0, stored through SCD | 45.2 | 11 | 14 | 0.649 ps/ps | 7.1 |
| 2.5074 | 1.85 | 255.2 | Q, Q_N, selecting 1, stored through SCD | 293.7 | Q_N, selecting 0, stored through SCD | 38.5 | 12 | 18 | 0.519 ps/ps | 10.1, solved 9.4 |
| 2.5074 | 2.5074 | 237.8 | Q, Q_N, selecting 1, stored through SCD | 259.8 | Q_N, selecting 0, stored through SCD | 22.0 | 12 | 21 | 0.445 ps/ps | 13.0, solved 12.0 |

0 of 64 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCE rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, stored through D, selecting 1, stored through D, selecting 0, stored through SCD, selecting 1, stored through SCD), and the bound names the one that set it.

The other history (selecting 0, stored through SCD, selecting 1, stored through SCD) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 83 of 96 entries.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -104.6 | Q, Q_N, selecting 1, stored through SCD | -89.3 | Q_N, selecting 1, stored through SCD | 15.3 | 36 | 21 | 1.97 ps/ps | 1.1 |
| 0.0186 | 0.11 | -80.2 | Q, Q_N, selecting 1, stored through SCD | -69.3 | Q_N, selecting 1, stored through SCD | 10.9 | 31 | 18 | 3.19 ps/ps | 0.8 |
| 0.0186 | 0.33 | -56.5 | Q, Q_N, selecting 1, stored through SCD | -43.0 | Q_N, selecting 0, stored through SCD | 13.5 | 44 | 27 | 3.03 ps/ps | 1.2, solved 1.2 |
| 0.0186 | 0.51636 | -25.8 | Q, Q_N, selecting 0, stored through SCD | -13.7 | Q_N, selecting 0, stored through SCD | 12.2 | 32 | 28 | 3.85 ps/ps | 1.0, solved 1.1 |
| 0.0186 | 0.8 | 9.4 | Q, Q_N, selecting 0, stored through SCD | 20.2 | Q_N, selecting 0, stored through SCD | 10.8 | 23 | 27 | 4.04 ps/ps | 1.1, solved 1.0 |
| 0.0186 | 1.263 | 52.2 | Q, Q_N, selecting 0, stored through SCD | 61.7 | Q_N, selecting 0, stored through SCD | 9.5 | 22 | 17 | 4.27 ps/ps | 1.2 |
| 0.0186 | 1.85 | 94.1 | Q, Q_N, selecting 0, stored through SCD | 102.4 | Q_N, selecting 0, stored through SCD | 8.3 | 20 | 18 | 5.18 ps/ps | 1.0 |
| 0.0186 | 2.5074 | 131.1 | Q, Q_N, selecting 0, stored through SCD | 138.9 | Q_N, selecting 0, stored through SCD | 7.8 | 21 | 16 | 5.8 ps/ps | 1.0 |
| 0.04 | 0.0186 | -112.3 | Q, Q_N, selecting 1, stored through SCD | -97.3 | Q_N, selecting 1, stored through SCD | 15.0 | 29 | 16 | 2.21 ps/ps | 1.0 |
| 0.04 | 0.11 | -88.3 | Q, Q_N, selecting 1, stored through SCD | -77.4 | Q_N, selecting 1, stored through SCD | 10.9 | 26 | 18 | 3.17 ps/ps | 0.8 |
| 0.04 | 0.33 | -64.7 | Q, Q_N, selecting 1, stored through SCD | -52.9 | Q_N, selecting 0, stored through SCD | 11.8 | 38 | 21 | 2.79 ps/ps | 1.3 |
| 0.04 | 0.51636 | -35.9 | Q, Q_N, selecting 0, stored through SCD | -23.6 | Q_N, selecting 0, stored through SCD | 12.2 | 19 | 29 | 3.38 ps/ps | 1.2, solved 1.2 |
| 0.04 | 0.8 | -0.6 | Q, Q_N, selecting 0, stored through SCD | 10.2 | Q_N, selecting 0, stored through SCD | 10.8 | 19 | 26 | 3.96 ps/ps | 1.1, solved 1.1 |
| 0.04 | 1.263 | 42.4 | Q, Q_N, selecting 0, stored through SCD | 51.7 | Q_N, selecting 0, stored through SCD | 9.3 | 19 | 18 | 4.53 ps/ps | 1.1 |
| 0.04 | 1.85 | 83.8 | Q, Q_N, selecting 0, stored through SCD | 92.4 | Q_N, selecting 0, stored through SCD | 8.6 | 18 | 17 | 5.24 ps/ps | 1.0 |
| 0.04 | 2.5074 | 121.5 | Q, Q_N, selecting 0, stored through SCD | 129.0 | Q_N, selecting 0, stored through SCD | 7.6 | 17 | 17 | 5.73 ps/ps | 1.0 |
| 0.07 | 0.0186 | -124.0 | Q, Q_N, selecting 1, stored through SCD | -109.1 | Q_N, selecting 1, stored through SCD | 14.9 | 21 | 16 | 2.15 ps/ps | 1.0 |
| 0.07 | 0.11 | -99.8 | Q, Q_N, selecting 1, stored through SCD | -89.0 | Q_N, selecting 1, stored through SCD | 10.8 | 19 | 17 | 3.12 ps/ps | 0.8 |
| 0.07 | 0.33 | -76.1 | Q, Q_N, selecting 1, stored through SCD | -65.5 | Q_N, selecting 0, stored through SCD | 10.6 | 32 | 20 | 3.08 ps/ps | 1.2 |
| 0.07 | 0.51636 | -48.3 | Q, Q_N, selecting 0, stored through SCD | -36.3 | Q_N, selecting 0, stored through SCD | 12.0 | 18 | 26 | 3.16 ps/ps | 1.3, solved 1.1 |
| 0.07 | 0.8 | -13.4 | Q, Q_N, selecting 0, stored through SCD | -2.4 | Q_N, selecting 0, stored through SCD | 10.9 | 19 | 27 | 3.77 ps/ps | 1.2, solved 1.0 |
| 0.07 | 1.263 | 29.8 | Q, Q_N, selecting 0, stored through SCD | 39.2 | Q_N, selecting 0, stored through SCD | 9.4 | 19 | 26 | 4.61 ps/ps | 1.1, solved 1.0 |
| 0.07 | 1.85 | 71.4 | Q, Q_N, selecting 0, stored through SCD | 79.7 | Q_N, selecting 0, stored through SCD | 8.3 | 17 | 17 | 5.43 ps/ps | 1.0 |
| 0.07 | 2.5074 | 108.4 | Q, Q_N, selecting 0, stored through SCD | 116.4 | Q_N, selecting 0, stored through SCD | 8.0 | 19 | 16 | 5.89 ps/ps | 1.0 |
| 0.11 | 0.0186 | -139.7 | Q, Q_N, selecting 1, stored through SCD | -124.4 | Q_N, selecting 1, stored through SCD | 15.3 | 18 | 15 | 2.13 ps/ps | 1.0 |
| 0.11 | 0.11 | -115.0 | Q, Q_N, selecting 1, stored through SCD | -104.3 | Q_N, selecting 1, stored through SCD | 10.8 | 19 | 17 | 3.09 ps/ps | 0.8 |
| 0.11 | 0.33 | -91.3 | Q, Q_N, selecting 1, stored through SCD | -78.9 | Q_N, selecting 0, stored through SCD | 12.3 | 30 | 20 | 3.05 ps/ps | 1.2 |
| 0.11 | 0.51636 | -62.0 | Q, Q_N, selecting 0, stored through SCD | -49.8 | Q_N, selecting 0, stored through SCD | 12.3 | 17 | 18 | 3.53 ps/ps | 1.1 |
| 0.11 | 0.8 | -26.9 | Q, Q_N, selecting 0, stored through SCD | -16.1 | Q_N, selecting 0, stored through SCD | 10.9 | 18 | 28 | 4.09 ps/ps | 1.1, solved 1.1 |
| 0.11 | 1.263 | 16.0 | Q, Q_N, selecting 0, stored through SCD | 25.5 | Q_N, selecting 0, stored through SCD | 9.5 | 18 | 26 | 4.62 ps/ps | 1.1, solved 1.0 |
| 0.11 | 1.85 | 57.7 | Q, Q_N, selecting 0, stored through SCD | 66.1 | Q_N, selecting 0, stored through SCD | 8.5 | 18 | 17 | 5.26 ps/ps | 1.0 |
| 0.11 | 2.5074 | 94.8 | Q, Q_N, selecting 0, stored through SCD | 102.8 | Q_N, selecting 0, stored through SCD | 8.0 | 19 | 17 | 5.91 ps/ps | 1.0 |
| 0.16 | 0.0186 | -158.9 | Q, Q_N, selecting 1, stored through SCD | -143.6 | Q_N, selecting 1, stored through SCD | 15.3 | 19 | 15 | 2.03 ps/ps | 1.0 |
| 0.16 | 0.11 | -134.5 | Q, Q_N, selecting 1, stored through SCD | -123.1 | Q_N, selecting 1, stored through SCD | 11.4 | 19 | 18 | 3.04 ps/ps | 0.8 |
| 0.16 | 0.33 | -106.2 | Q, Q_N, selecting 0, stored through SCD | -92.7 | Q_N, selecting 0, stored through SCD | 13.5 | 30 | 21 | 2.97 ps/ps | 1.2 |
| 0.16 | 0.51636 | -75.8 | Q, Q_N, selecting 0, stored through SCD | -63.5 | Q_N, selecting 0, stored through SCD | 12.3 | 16 | 16 | 3.43 ps/ps | 1.2 |
| 0.16 | 0.8 | -40.7 | Q, Q_N, selecting 0, stored through SCD | -29.9 | Q_N, selecting 0, stored through SCD | 10.8 | 18 | 28 | 4.17 ps/ps | 1.1, solved 1.1 |
| 0.16 | 1.263 | 2.3 | Q, Q_N, selecting 0, stored through SCD | 11.6 | Q_N, selecting 0, stored through SCD | 9.4 | 17 | 27 | 4.36 ps/ps | 1.1, solved 1.0 |
| 0.16 | 1.85 | 43.7 | Q, Q_N, selecting 0, stored through SCD | 52.2 | Q_N, selecting 0, stored through SCD | 8.5 | 18 | 17 | 5.34 ps/ps | 1.0 |
| 0.16 | 2.5074 | 81.3 | Q, Q_N, selecting 0, stored through SCD | 88.8 | Q_N, selecting 0, stored through SCD | 7.5 | 16 | 16 | 5.96 ps/ps | 1.0 |
| 0.23 | 0.0186 | -184.6 | Q, Q_N, selecting 1, stored through SCD | -168.9 | Q_N, selecting 1, stored through SCD | 15.7 | 19 | 16 | 2.01 ps/ps | 1.1 |
| 0.23 | 0.11 | -159.9 | Q, Q_N, selecting 1, stored through SCD | -148.0 | Q_N, selecting 1, stored through SCD | 11.9 | 19 | 17 | 2.82 ps/ps | 0.9 |
| 0.23 | 0.33 | -121.8 | Q, Q_N, selecting 0, stored through SCD | -108.4 | Q_N, selecting 0, stored through SCD | 13.5 | 18 | 16 | 2.8 ps/ps | 1.3 |
| 0.23 | 0.51636 | -91.5 | Q, Q_N, selecting 0, stored through SCD | -79.2 | Q_N, selecting 0, stored through SCD | 12.2 | 16 | 16 | 3.11 ps/ps | 1.3 |
| 0.23 | 0.8 | -56.3 | Q, Q_N, selecting 0, stored through SCD | -45.6 | Q_N, selecting 0, stored through SCD | 10.7 | 16 | 23 | 3.84 ps/ps | 1.1, solved 1.1 |
| 0.23 | 1.263 | -13.6 | Q, Q_N, selecting 0, stored through SCD | -4.1 | Q_N, selecting 0, stored through SCD | 9.5 | 16 | 26 | 4.56 ps/ps | 1.1, solved 1.0 |
| 0.23 | 1.85 | 28.1 | Q, Q_N, selecting 0, stored through SCD | 36.5 | Q_N, selecting 0, stored through SCD | 8.4 | 16 | 27 | 5.19 ps/ps | 1.0, solved 1.0 |
| 0.23 | 2.5074 | 65.4 | Q, Q_N, selecting 0, stored through SCD | 73.1 | Q_N, selecting 0, stored through SCD | 7.7 | 20 | 18 | 5.98 ps/ps | 1.0 |
| 0.33 | 0.0186 | -217.7 | Q, Q_N, selecting 1, stored through SCD | -199.7 | Q_N, selecting 1, stored through SCD | 18.0 | 21 | 17 | 1.76 ps/ps | 1.2 |
| 0.33 | 0.11 | -191.5 | Q, Q_N, selecting 1, stored through SCD | -177.7 | Q_N, selecting 0, stored through SCD | 13.8 | 28 | 20 | 2.33 ps/ps | 1.3 |
| 0.33 | 0.33 | -139.9 | Q, Q_N, selecting 0, stored through SCD | -126.2 | Q_N, selecting 0, stored through SCD | 13.7 | 17 | 18 | 2.98 ps/ps | 1.2 |
| 0.33 | 0.51636 | -109.3 | Q, Q_N, selecting 0, stored through SCD | -97.1 | Q_N, selecting 0, stored through SCD | 12.2 | 15 | 17 | 3.37 ps/ps | 1.2 |
| 0.33 | 0.8 | -74.6 | Q, Q_N, selecting 0, stored through SCD | -63.7 | Q_N, selecting 0, stored through SCD | 10.9 | 16 | 17 | 3.81 ps/ps | 1.2 |
| 0.33 | 1.263 | -31.7 | Q, Q_N, selecting 0, stored through SCD | -22.2 | Q_N, selecting 0, stored through SCD | 9.5 | 16 | 26 | 4.55 ps/ps | 1.1, solved 1.0 |
| 0.33 | 1.85 | 9.8 | Q, Q_N, selecting 0, stored through SCD | 18.4 | Q_N, selecting 0, stored through SCD | 8.6 | 19 | 25 | 4.99 ps/ps | 1.1, solved 1.0 |
| 0.33 | 2.5074 | 47.2 | Q, Q_N, selecting 0, stored through SCD | 55.0 | Q_N, selecting 0, stored through SCD | 7.8 | 17 | 18 | 5.74 ps/ps | 1.0 |
| 0.42 | 0.0186 | -242.1 | Q, Q_N, selecting 1, stored through SCD | -223.6 | Q_N, selecting 1, stored through SCD | 18.5 | 27 | 19 | 1.55 ps/ps | 1.4 |
| 0.42 | 0.11 | -207.5 | Q, Q_N, selecting 0, stored through SCD | -191.7 | Q_N, selecting 0, stored through SCD | 15.9 | 21 | 16 | 2.29 ps/ps | 1.3 |
| 0.42 | 0.33 | -153.9 | Q, Q_N, selecting 0, stored through SCD | -140.1 | Q_N, selecting 0, stored through SCD | 13.8 | 17 | 15 | 3.11 ps/ps | 1.2 |
| 0.42 | 0.51636 | -123.3 | Q, Q_N, selecting 0, stored through SCD | -111.1 | Q_N, selecting 0, stored through SCD | 12.2 | 15 | 16 | 3.44 ps/ps | 1.2 |
| 0.42 | 0.8 | -88.3 | Q, Q_N, selecting 0, stored through SCD | -77.6 | Q_N, selecting 0, stored through SCD | 10.8 | 15 | 18 | 4.16 ps/ps | 1.1 |
| 0.42 | 1.263 | -45.5 | Q, Q_N, selecting 0, stored through SCD | -36.2 | Q_N, selecting 0, stored through SCD | 9.4 | 17 | 26 | 4.67 ps/ps | 1.1, solved 1.0 |
| 0.42 | 1.85 | -4.1 | Q, Q_N, selecting 0, stored through SCD | 4.4 | Q_N, selecting 0, stored through SCD | 8.5 | 16 | 27 | 5.04 ps/ps | 1.1, solved 1.0 |
| 0.42 | 2.5074 | 33.1 | Q, Q_N, selecting 0, stored through SCD | 41.0 | Q_N, selecting 0, stored through SCD | 7.9 | 17 | 20 | 5.09 ps/ps | 1.2, solved 0.9 |
| 0.51636 | 0.0186 | -258.8 | Q, Q_N, selecting 0, stored through SCD | -239.5 | Q_N, selecting 0, stored through SCD | 19.4 | 20 | 16 | 1.84 ps/ps | 1.4 |
| 0.51636 | 0.11 | -221.0 | Q, Q_N, selecting 0, stored through SCD | -204.8 | Q_N, selecting 0, stored through SCD | 16.2 | 14 | 17 | 2.36 ps/ps | 1.3 |
| 0.51636 | 0.33 | -166.8 | Q, Q_N, selecting 0, stored through SCD | -153.3 | Q_N, selecting 0, stored through SCD | 13.5 | 16 | 17 | 3 ps/ps | 1.2 |
| 0.51636 | 0.51636 | -136.5 | Q, Q_N, selecting 0, stored through SCD | -124.4 | Q_N, selecting 0, stored through SCD | 12.1 | 15 | 16 | 3.41 ps/ps | 1.2 |
| 0.51636 | 0.8 | -101.6 | Q, Q_N, selecting 0, stored through SCD | -91.0 | Q_N, selecting 0, stored through SCD | 10.6 | 14 | 17 | 4.21 ps/ps | 1.0 |
| 0.51636 | 1.263 | -58.9 | Q, Q_N, selecting 0, stored through SCD | -49.5 | Q_N, selecting 0, stored through SCD | 9.5 | 16 | 17 | 4.75 ps/ps | 1.0 |
| 0.51636 | 1.85 | -17.4 | Q, Q_N, selecting 0, stored through SCD | -9.0 | Q_N, selecting 0, stored through SCD | 8.4 | 15 | 28 | 4.42 ps/ps | 1.2, solved 0.9 |
| 0.51636 | 2.5074 | 19.9 | Q, Q_N, selecting 0, stored through SCD | 27.7 | Q_N, selecting 0, stored through SCD | 7.8 | 15 | 21 | 5.76 ps/ps | 1.0, solved 1.0 |
| 0.8 | 0.0186 | -291.0 | Q, Q_N, selecting 0, stored through SCD | -272.1 | Q_N, selecting 0, stored through SCD | 18.9 | 16 | 17 | 1.8 ps/ps | 1.4 |
| 0.8 | 0.11 | -253.0 | Q, Q_N, selecting 0, stored through SCD | -237.8 | Q_N, selecting 0, stored through SCD | 15.2 | 13 | 18 | 2.39 ps/ps | 1.2 |
| 0.8 | 0.33 | -199.9 | Q, Q_N, selecting 0, stored through SCD | -186.1 | Q_N, selecting 0, stored through SCD | 13.7 | 15 | 18 | 2.98 ps/ps | 1.2 |
| 0.8 | 0.51636 | -169.3 | Q, Q_N, selecting 0, stored through SCD | -157.2 | Q_N, selecting 0, stored through SCD | 12.1 | 13 | 17 | 3.48 ps/ps | 1.1 |
| 0.8 | 0.8 | -134.3 | Q, Q_N, selecting 0, stored through SCD | -123.6 | Q_N, selecting 0, stored through SCD | 10.8 | 13 | 16 | 4.19 ps/ps | 1.0 |
| 0.8 | 1.263 | -91.5 | Q, Q_N, selecting 0, stored through SCD | -82.2 | Q_N, selecting 0, stored through SCD | 9.3 | 13 | 17 | 4.85 ps/ps | 1.0 |
| 0.8 | 1.85 | -50.2 | Q, Q_N, selecting 0, stored through SCD | -41.8 | Q_N, selecting 0, stored through SCD | 8.4 | 17 | 21 | 5.15 ps/ps | 1.1, solved 1.0 |
| 0.8 | 2.5074 | -13.1 | Q, Q_N, selecting 0, stored through SCD | -5.2 | Q_N, selecting 0, stored through SCD | 7.9 | 15 | 18 | 6.25 ps/ps | 0.9 |
| 1.263 | 0.0186 | -333.7 | Q, Q_N, selecting 0, stored through SCD | -314.8 | Q_N, selecting 0, stored through SCD | 19.0 | 15 | 18 | 1.8 ps/ps | 1.4 |
| 1.263 | 0.11 | -296.5 | Q, Q_N, selecting 0, stored through SCD | -280.2 | Q_N, selecting 0, stored through SCD | 16.3 | 13 | 16 | 2.36 ps/ps | 1.3 |
| 1.263 | 0.33 | -242.5 | Q, Q_N, selecting 0, stored through D | -229.0 | Q_N, selecting 0, stored through D | 13.4 | 11 | 15 | 2.96 ps/ps | 1.2 |
| 1.263 | 0.51636 | -211.8 | Q, Q_N, selecting 0, stored through SCD | -199.6 | Q_N, selecting 0, stored through SCD | 12.2 | 15 | 17 | 3.46 ps/ps | 1.1 |
| 1.263 | 0.8 | -177.0 | Q, Q_N, selecting 0, stored through D | -166.1 | Q_N, selecting 0, stored through D | 10.9 | 12 | 14 | 3.97 ps/ps | 1.1 |
| 1.263 | 1.263 | -134.2 | Q, Q_N, selecting 0, stored through D | -124.8 | Q_N, selecting 0, stored through D | 9.4 | 11 | 14 | 4.57 ps/ps | 1.1 |
| 1.263 | 1.85 | -92.9 | Q, Q_N, selecting 0, stored through D | -84.5 | Q_N, selecting 0, stored through D | 8.4 | 11 | 14 | 5.42 ps/ps | 1.0 |
| 1.263 | 2.5074 | -55.6 | Q, Q_N, selecting 0, stored through D | -47.9 | Q_N, selecting 0, stored through D | 7.8 | 11 | 13 | 5.61 ps/ps | 1.0 |
| 2.5074 | 0.0186 | -420.1 | Q, Q_N, selecting 0, stored through D | -401.5 | Q_N, selecting 0, stored through D | 18.6 | 14 | 14 | 1.81 ps/ps | 1.4 |
| 2.5074 | 0.11 | -382.9 | Q, Q_N, selecting 0, stored through D | -367.1 | Q_N, selecting 0, stored through D | 15.8 | 11 | 14 | 2.33 ps/ps | 1.3 |
| 2.5074 | 0.33 | -329.4 | Q, Q_N, selecting 0, stored through D | -315.6 | Q_N, selecting 0, stored through D | 13.8 | 11 | 15 | 2.96 ps/ps | 1.2 |
| 2.5074 | 0.51636 | -299.3 | Q, Q_N, selecting 0, stored through D | -286.9 | Q_N, selecting 0, stored through D | 12.4 | 11 | 14 | 3.37 ps/ps | 1.2 |
| 2.5074 | 0.8 | -263.9 | Q, Q_N, selecting 0, stored through D | -252.5 | Q_N, selecting 0, stored through D | 11.4 | 10 | 12 | 3.81 ps/ps | 1.2 |
| 2.5074 | 1.263 | -220.6 | Q, Q_N, selecting 0, stored through D | -211.1 | Q_N, selecting 0, stored through D | 9.5 | 11 | 14 | 4.63 ps/ps | 1.1 |
| 2.5074 | 1.85 | -179.3 | Q, Q_N, selecting 0, stored through D | -170.4 | Q_N, selecting 0, stored through D | 8.8 | 12 | 13 | 5.02 ps/ps | 1.1 |
| 2.5074 | 2.5074 | -142.0 | Q, Q_N, selecting 0, stored through D | -134.0 | Q_N, selecting 0, stored through D | 8.0 | 12 | 14 | 5.63 ps/ps | 1.0 |

0 of 96 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of SCE falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (selecting 0, stored through SCD, selecting 1, stored through SCD, selecting 0, stored through D, selecting 1, stored through D), and the bound names the one that set it.

The other history (selecting 0, stored through D, selecting 1, stored through D) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 1 of 90 entries.

| SCE slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -117.3 | Q, Q_N, selecting 0, stored through SCD | -98.7 | Q_N, selecting 0, stored through SCD | 18.6 | 26 | 19 | 1.83 ps/ps | 1.4 |
| 0.0186 | 0.11 | -79.5 | Q, Q_N, selecting 0, stored through SCD | -63.6 | Q_N, selecting 0, stored through SCD | 15.9 | 22 | 14 | 2.39 ps/ps | 1.2 |
| 0.0186 | 0.23 | -45.8 | Q, Q_N, selecting 0, stored through SCD | -31.5 | Q_N, selecting 0, stored through SCD | 14.3 | 21 | 21 | 2.66 ps/ps | 1.3, solved 1.2 |
| 0.0186 | 0.33 | -24.7 | Q, Q_N, selecting 0, stored through SCD | -11.5 | Q_N, selecting 0, stored through SCD | 13.2 | 19 | 21 | 3.43 ps/ps | 1.1, solved 1.1 |
| 0.0186 | 0.51636 | 5.8 | Q, Q_N, selecting 0, stored through SCD | 17.6 | Q_N, selecting 0, stored through SCD | 11.7 | 18 | 20 | 3.48 ps/ps | 1.1, solved 1.0 |
| 0.0186 | 0.8 | 40.8 | Q, Q_N, selecting 0, stored through SCD | 51.5 | Q_N, selecting 0, stored through SCD | 10.6 | 17 | 14 | 4.1 ps/ps | 1.1 |
| 0.0186 | 1.263 | 83.9 | Q, Q_N, selecting 0, stored through SCD | 93.2 | Q_N, selecting 0, stored through SCD | 9.3 | 18 | 13 | 4.78 ps/ps | 1.0 |
| 0.0186 | 1.85 | 125.3 | Q, Q_N, selecting 0, stored through SCD | 133.9 | Q_N, selecting 0, stored through SCD | 8.5 | 17 | 14 | 5.41 ps/ps | 1.0 |
| 0.0186 | 2.5074 | 162.7 | Q, Q_N, selecting 0, stored through SCD | 170.4 | Q_N, selecting 0, stored through SCD | 7.7 | 17 | 13 | 5.95 ps/ps | 1.0 |
| 0.11 | 0.0186 | -147.5 | Q, Q_N, selecting 0, stored through SCD | -129.2 | Q_N, selecting 0, stored through SCD | 18.3 | 20 | 13 | 1.89 ps/ps | 1.3 |
| 0.11 | 0.11 | -109.9 | Q, Q_N, selecting 0, stored through SCD | -94.4 | Q_N, selecting 0, stored through SCD | 15.5 | 19 | 13 | 2.45 ps/ps | 1.2 |
| 0.11 | 0.23 | -76.6 | Q, Q_N, selecting 0, stored through SCD | -62.4 | Q_N, selecting 0, stored through SCD | 14.2 | 13 | 13 | 2.81 ps/ps | 1.2 |
| 0.11 | 0.33 | -55.5 | Q, Q_N, selecting 0, stored through SCD | -42.4 | Q_N, selecting 0, stored through SCD | 13.0 | 13 | 18 | 3.33 ps/ps | 1.1, solved 1.1 |
| 0.11 | 0.51636 | -25.2 | Q, Q_N, selecting 0, stored through SCD | -13.3 | Q_N, selecting 0, stored through SCD | 11.9 | 14 | 19 | 3.51 ps/ps | 1.1, solved 1.1 |
| 0.11 | 0.8 | 9.8 | Q, Q_N, selecting 0, stored through SCD | 20.4 | Q_N, selecting 0, stored through SCD | 10.6 | 15 | 18 | 4.36 ps/ps | 1.0, solved 1.0 |
| 0.11 | 1.263 | 52.7 | Q, Q_N, selecting 0, stored through SCD | 61.9 | Q_N, selecting 0, stored through SCD | 9.2 | 15 | 14 | 4.74 ps/ps | 1.0 |
| 0.11 | 1.85 | 94.2 | Q, Q_N, selecting 0, stored through SCD | 102.5 | Q_N, selecting 0, stored through SCD | 8.4 | 15 | 13 | 5.63 ps/ps | 1.0 |
| 0.11 | 2.5074 | 131.6 | Q, Q_N, selecting 0, stored through SCD | 139.1 | Q_N, selecting 0, stored through SCD | 7.5 | 15 | 12 | 6.13 ps/ps | 1.0 |
| 0.23 | 0.0186 | -184.1 | Q, Q_N, selecting 0, stored through SCD | -165.5 | Q_N, selecting 0, stored through SCD | 18.6 | 17 | 12 | 1.9 ps/ps | 1.3 |
| 0.23 | 0.11 | -146.5 | Q, Q_N, selecting 0, stored through SCD | -130.9 | Q_N, selecting 0, stored through SCD | 15.6 | 11 | 14 | 2.46 ps/ps | 1.2 |
| 0.23 | 0.23 | -113.2 | Q, Q_N, selecting 0, stored through SCD | -99.2 | Q_N, selecting 0, stored through SCD | 14.0 | 12 | 13 | 2.83 ps/ps | 1.2 |
| 0.23 | 0.33 | -92.5 | Q, Q_N, selecting 0, stored through SCD | -79.1 | Q_N, selecting 0, stored through SCD | 13.4 | 14 | 13 | 3.12 ps/ps | 1.2 |
| 0.23 | 0.51636 | -61.7 | Q, Q_N, selecting 0, stored through SCD | -49.7 | Q_N, selecting 0, stored through SCD | 12.0 | 13 | 13 | 3.47 ps/ps | 1.1 |
| 0.23 | 0.8 | -26.4 | Q, Q_N, selecting 0, stored through SCD | -15.8 | Q_N, selecting 0, stored through SCD | 10.7 | 14 | 17 | 4 ps/ps | 1.1, solved 1.0 |
| 0.23 | 1.263 | 16.6 | Q, Q_N, selecting 0, stored through SCD | 26.1 | Q_N, selecting 0, stored through SCD | 9.5 | 15 | 18 | 4.77 ps/ps | 1.0, solved 1.0 |
| 0.23 | 1.85 | 58.7 | Q, Q_N, selecting 0, stored through SCD | 67.2 | Q_N, selecting 0, stored through SCD | 8.5 | 15 | 13 | 5.18 ps/ps | 1.0 |
| 0.23 | 2.5074 | 96.5 | Q, Q_N, selecting 0, stored through SCD | 104.2 | Q_N, selecting 0, stored through SCD | 7.7 | 13 | 12 | 5.74 ps/ps | 1.0 |
| 0.33 | 0.0186 | -211.0 | Q, Q_N, selecting 0, stored through SCD | -191.1 | Q_N, selecting 0, stored through SCD | 19.9 | 15 | 14 | 1.74 ps/ps | 1.5 |
| 0.33 | 0.11 | -173.4 | Q, Q_N, selecting 0, stored through SCD | -156.9 | Q_N, selecting 0, stored through SCD | 16.6 | 11 | 14 | 2.33 ps/ps | 1.3 |
| 0.33 | 0.23 | -140.4 | Q, Q_N, selecting 0, stored through SCD | -125.7 | Q_N, selecting 0, stored through SCD | 14.7 | 12 | 14 | 2.66 ps/ps | 1.3 |
| 0.33 | 0.33 | -119.8 | Q, Q_N, selecting 0, stored through SCD | -105.6 | Q_N, selecting 0, stored through SCD | 14.1 | 12 | 13 | 2.66 ps/ps | 1.4 |
| 0.33 | 0.51636 | -88.9 | Q, Q_N, selecting 0, stored through SCD | -76.1 | Q_N, selecting 0, stored through SCD | 12.9 | 13 | 12 | 3.29 ps/ps | 1.2 |
| 0.33 | 0.8 | -53.4 | Q, Q_N, selecting 0, stored through SCD | -41.9 | Q_N, selecting 0, stored through SCD | 11.5 | 13 | 17 | 4.06 ps/ps | 1.1, solved 1.1 |
| 0.33 | 1.263 | -9.7 | Q, Q_N, selecting 0, stored through SCD | 0.4 | Q_N, selecting 0, stored through SCD | 10.1 | 15 | 19 | 4.44 ps/ps | 1.1, solved 1.1 |
| 0.33 | 1.85 | 32.5 | Q, Q_N, selecting 0, stored through SCD | 41.7 | Q_N, selecting 0, stored through SCD | 9.2 | 15 | 18 | 4.88 ps/ps | 1.1, solved 1.1 |
| 0.33 | 2.5074 | 70.7 | Q, Q_N, selecting 0, stored through SCD | 79.1 | Q_N, selecting 0, stored through SCD | 8.4 | 13 | 13 | 5.24 ps/ps | 1.1 |
| 0.42 | 0.0186 | -225.5 | Q, Q_N, selecting 1, stored through SCD | -211.0 | Q_N, selecting 1, stored through SCD | 14.4 | 14 | 13 | 2.25 ps/ps | 0.9 |
| 0.42 | 0.11 | -194.2 | Q, Q_N, selecting 0, stored through SCD | -177.0 | Q_N, selecting 0, stored through SCD | 17.2 | 13 | 13 | 2.18 ps/ps | 1.4 |
| 0.42 | 0.23 | -161.6 | Q, Q_N, selecting 0, stored through SCD | -145.9 | Q_N, selecting 0, stored through SCD | 15.7 | 12 | 12 | 2.51 ps/ps | 1.3 |
| 0.42 | 0.33 | -140.9 | Q, Q_N, selecting 0, stored through SCD | -126.1 | Q_N, selecting 0, stored through SCD | 14.8 | 12 | 14 | 2.71 ps/ps | 1.3 |
| 0.42 | 0.51636 | -110.1 | Q, Q_N, selecting 0, stored through SCD | -96.7 | Q_N, selecting 0, stored through SCD | 13.4 | 12 | 13 | 3.3 ps/ps | 1.2 |
| 0.42 | 0.8 | -74.3 | Q, Q_N, selecting 0, stored through SCD | -62.2 | Q_N, selecting 0, stored through SCD | 12.1 | 13 | 12 | 3.43 ps/ps | 1.3 |
| 0.42 | 1.263 | -30.4 | Q, Q_N, selecting 0, stored through SCD | -19.7 | Q_N, selecting 0, stored through SCD | 10.8 | 14 | 18 | 4.33 ps/ps | 1.1, solved 1.1 |
| 0.42 | 1.85 | 12.1 | Q, Q_N, selecting 0, stored through SCD | 21.9 | Q_N, selecting 0, stored through SCD | 9.7 | 16 | 18 | 4.74 ps/ps | 1.1, solved 1.1 |
| 0.42 | 2.5074 | 50.3 | Q, Q_N, selecting 0, stored through SCD | 59.5 | Q_N, selecting 0, stored through SCD | 9.2 | 15 | 13 | 5.03 ps/ps | 1.2 |
| 0.51636 | 0.0186 | -237.4 | Q, Q_N, selecting 1, stored through SCD | -222.5 | Q_N, selecting 1, stored through SCD | 14.9 | 13 | 14 | 2.21 ps/ps | 1.0 |
| 0.51636 | 0.11 | -213.0 | Q, Q_N, selecting 1, stored through SCD | -196.0 | Q_N, selecting 0, stored through SCD | 17.0 | 12 | 14 | 2.03 ps/ps | 1.5 |
| 0.51636 | 0.23 | -181.7 | Q, Q_N, selecting 0, stored through SCD | -165.2 | Q_N, selecting 0, stored through SCD | 16.5 | 12 | 13 | 2.45 ps/ps | 1.4 |
| 0.51636 | 0.33 | -161.1 | Q, Q_N, selecting 0, stored through SCD | -145.6 | Q_N, selecting 0, stored through SCD | 15.5 | 12 | 14 | 2.67 ps/ps | 1.4 |
| 0.51636 | 0.51636 | -130.3 | Q, Q_N, selecting 0, stored through SCD | -116.2 | Q_N, selecting 0, stored through SCD | 14.1 | 12 | 12 | 3.33 ps/ps | 1.2 |
| 0.51636 | 0.8 | -94.5 | Q, Q_N, selecting 0, stored through SCD | -81.7 | Q_N, selecting 0, stored through SCD | 12.7 | 13 | 12 | 3.24 ps/ps | 1.4 |
| 0.51636 | 1.263 | -50.3 | Q, Q_N, selecting 0, stored through SCD | -39.0 | Q_N, selecting 0, stored through SCD | 11.3 | 13 | 19 | 4.17 ps/ps | 1.2, solved 1.2 |
| 0.51636 | 1.85 | -7.5 | Q, Q_N, selecting 0, stored through SCD | 2.8 | Q_N, selecting 0, stored through SCD | 10.2 | 13 | 18 | 4.35 ps/ps | 1.2, solved 1.2 |
| 0.51636 | 2.5074 | 31.0 | Q, Q_N, selecting 0, stored through SCD | 40.6 | Q_N, selecting 0, stored through SCD | 9.6 | 14 | 19 | 4.86 ps/ps | 1.2, solved 1.2 |
| 0.8 | 0.0186 | -265.6 | Q, Q_N, selecting 1, stored through SCD | -250.5 | Q_N, selecting 1, stored through SCD | 15.1 | 14 | 14 | 2.22 ps/ps | 1.0 |
| 0.8 | 0.11 | -240.9 | Q, Q_N, selecting 1, stored through SCD | -230.4 | Q_N, selecting 1, stored through SCD | 10.5 | 12 | 14 | 3.18 ps/ps | 0.8 |
| 0.8 | 0.23 | -225.7 | Q, Q_N, selecting 1, stored through D | -212.3 | Q_N, selecting 0, stored through SCD | 13.4 | 19 | 20 | 2.19 ps/ps | 1.5 |
| 0.8 | 0.33 | -209.5 | Q, Q_N, selecting 0, stored through SCD | -193.0 | Q_N, selecting 0, stored through SCD | 16.4 | 11 | 14 | 2.38 ps/ps | 1.5 |
| 0.8 | 0.51636 | -179.5 | Q, Q_N, selecting 0, stored through SCD | -164.1 | Q_N, selecting 0, stored through SCD | 15.4 | 13 | 12 | 2.77 ps/ps | 1.4 |
| 0.8 | 0.8 | -143.7 | Q, Q_N, selecting 0, stored through SCD | -129.9 | Q_N, selecting 0, stored through SCD | 13.9 | 12 | 13 | 3.1 ps/ps | 1.4 |
| 0.8 | 1.263 | -99.8 | Q, Q_N, selecting 0, stored through SCD | -87.1 | Q_N, selecting 0, stored through SCD | 12.8 | 13 | 12 | 3.38 ps/ps | 1.5 |
| 0.8 | 1.85 | -56.7 | Q, Q_N, selecting 0, stored through SCD | -44.9 | Q_N, selecting 0, stored through SCD | 11.8 | 13 | 18 | 3.75 ps/ps | 1.4, solved 1.3 |
| 0.8 | 2.5074 | -17.6 | Q, Q_N, selecting 0, stored through SCD | -6.6 | Q_N, selecting 0, stored through SCD | 11.0 | 16 | 19 | 4.07 ps/ps | 1.4, solved 1.3 |
| 1.263 | 0.0186 | -299.7 | Q, Q_N, selecting 1, stored through SCD | -284.7 | Q_N, selecting 1, stored through SCD | 15.0 | 14 | 15 | 2.23 ps/ps | 0.9 |
| 1.263 | 0.11 | -275.0 | Q, Q_N, selecting 1, stored through SCD | -264.4 | Q_N, selecting 1, stored through SCD | 10.6 | 11 | 13 | 3.13 ps/ps | 0.8 |
| 1.263 | 0.23 | -259.8 | Q, Q_N, selecting 1, stored through SCD | -250.4 | Q_N, selecting 1, stored through SCD | 9.4 | 13 | 14 | 3.81 ps/ps | 0.8 |
| 1.263 | 0.33 | -251.0 | Q, Q_N, selecting 1, stored through SCD | -242.2 | Q_N, selecting 1, stored through SCD | 8.8 | 11 | 13 | 4.41 ps/ps | 0.7 |
| 1.263 | 0.51636 | -237.8 | Q, Q_N, selecting 1, stored through SCD | -223.9 | Q_N, selecting 0, stored through SCD | 13.9 | 11 | 13 | 2.32 ps/ps | 1.7 |
| 1.263 | 0.8 | -206.7 | Q, Q_N, selecting 0, stored through SCD | -190.7 | Q_N, selecting 0, stored through SCD | 16.1 | 13 | 13 | 2.65 ps/ps | 1.7 |
| 1.263 | 1.263 | -163.3 | Q, Q_N, selecting 0, stored through SCD | -148.6 | Q_N, selecting 0, stored through SCD | 14.7 | 13 | 13 | 3.11 ps/ps | 1.6 |
| 1.263 | 1.85 | -120.1 | Q, Q_N, selecting 0, stored through SCD | -106.4 | Q_N, selecting 0, stored through SCD | 13.7 | 13 | 12 | 3.58 ps/ps | 1.5 |
| 1.263 | 2.5074 | -80.8 | Q, Q_N, selecting 0, stored through SCD | -68.0 | Q_N, selecting 0, stored through SCD | 12.8 | 13 | 13 | 3.69 ps/ps | 1.6 |
| 1.85 | 0.0186 | -332.2 | Q, Q_N, selecting 1, stored through SCD | -317.2 | Q_N, selecting 1, stored through SCD | 15.0 | 14 | 15 | 2.13 ps/ps | 1.0 |
| 1.85 | 0.11 | -307.8 | Q, Q_N, selecting 1, stored through SCD | -296.4 | Q_N, selecting 1, stored through SCD | 11.4 | 13 | 12 | 2.95 ps/ps | 0.9 |
| 1.85 | 0.23 | -292.1 | Q, Q_N, selecting 1, stored through SCD | -282.4 | Q_N, selecting 1, stored through SCD | 9.7 | 11 | 14 | 3.66 ps/ps | 0.8 |
| 1.85 | 0.33 | -283.3 | Q, Q_N, selecting 1, stored through SCD | -274.1 | Q_N, selecting 1, stored through SCD | 9.2 | 11 | 14 | 4.2 ps/ps | 0.8 |
| 1.85 | 0.51636 | -269.5 | Q, Q_N, selecting 1, stored through SCD | -262.3 | Q_N, selecting 1, stored through SCD | 7.2 | 13 | 13 | 5.13 ps/ps | 0.7 |
| 1.85 | 0.8 | -253.2 | Q, Q_N, selecting 1, stored through SCD | -247.9 | Q_N, selecting 1, stored through SCD | 5.3 | 12 | 13 | 6.5 ps/ps | 0.6 |
| 1.85 | 1.263 | -225.8 | Q, Q_N, selecting 0, stored through SCD | -208.5 | Q_N, selecting 0, stored through SCD | 17.3 | 12 | 13 | 2.65 ps/ps | 1.9 |
| 1.85 | 1.85 | -183.1 | Q, Q_N, selecting 0, stored through SCD | -167.1 | Q_N, selecting 0, stored through SCD | 15.9 | 13 | 13 | 2.96 ps/ps | 1.8 |
| 1.85 | 2.5074 | -143.7 | Q, Q_N, selecting 0, stored through SCD | -129.2 | Q_N, selecting 0, stored through SCD | 14.5 | 12 | 13 | 3.25 ps/ps | 1.8 |
| 2.5074 | 0.0186 | -360.9 | Q, Q_N, selecting 1, stored through SCD | -344.9 | Q_N, selecting 1, stored through SCD | 16.0 | 14 | 15 | 1.99 ps/ps | 1.1 |
| 2.5074 | 0.11 | -336.2 | Q, Q_N, selecting 1, stored through SCD | -324.1 | Q_N, selecting 1, stored through SCD | 12.0 | 11 | 13 | 2.92 ps/ps | 0.9 |
| 2.5074 | 0.23 | -320.7 | Q, Q_N, selecting 1, stored through SCD | -310.4 | Q_N, selecting 1, stored through SCD | 10.3 | 11 | 14 | 3.63 ps/ps | 0.8 |
| 2.5074 | 0.33 | -311.4 | Q, Q_N, selecting 1, stored through SCD | -302.0 | Q_N, selecting 1, stored through SCD | 9.4 | 13 | 12 | 4 ps/ps | 0.8 |
| 2.5074 | 0.51636 | -297.7 | Q, Q_N, selecting 1, stored through SCD | -290.0 | Q_N, selecting 1, stored through SCD | 7.7 | 11 | 13 | 4.78 ps/ps | 0.7 |
| 2.5074 | 0.8 | -281.7 | Q, Q_N, selecting 1, stored through SCD | -275.4 | Q_N, selecting 1, stored through SCD | 6.3 | 11 | 14 | 6.13 ps/ps | 0.7 |
| 2.5074 | 1.263 | -262.2 | Q, Q_N, selecting 1, stored through SCD | -256.9 | Q_N, selecting 1, stored through SCD | 5.2 | 13 | 12 | 8.09 ps/ps | 0.6 |
| 2.5074 | 1.85 | -238.9 | Q, Q_N, selecting 0, stored through SCD | -221.4 | Q_N, selecting 0, stored through SCD | 17.5 | 11 | 14 | 2.61 ps/ps | 2.1 |
| 2.5074 | 2.5074 | -200.5 | Q, Q_N, selecting 0, stored through SCD | -184.5 | Q_N, selecting 0, stored through SCD | 16.0 | 14 | 13 | 3.02 ps/ps | 2.0 |

0 of 90 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Non seq setup of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 107.5 | Q, Q_N, from operating point | 107.5 | Q, Q_N, from operating point | 0.0 | 26 | 0 |
| 0.0186 | 0.07 | 93.7 | Q, Q_N, from operating point | 93.7 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.0186 | 0.23 | 93.0 | Q, Q_N, from operating point | 93.0 | Q, Q_N, from operating point | 0.0 | 17 | 0 |
| 0.0186 | 0.51636 | 100.4 | Q, Q_N, from operating point | 100.4 | Q, Q_N, from operating point | 0.0 | 15 | 0 |
| 0.0186 | 1.263 | 112.1 | Q, Q_N, from operating point | 112.1 | Q, Q_N, from operating point | 0.0 | 15 | 0 |
| 0.0186 | 2.5074 | 123.3 | Q, Q_N, from operating point | 123.3 | Q, Q_N, from operating point | 0.0 | 12 | 0 |
| 0.33 | 0.0186 | 206.8 | Q, Q_N, from operating point | 206.8 | Q, Q_N, from operating point | 0.0 | 20 | 0 |
| 0.33 | 0.07 | 191.5 | Q, Q_N, from operating point | 191.5 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 0.33 | 0.23 | 175.0 | Q, Q_N, from operating point | 175.0 | Q, Q_N, from operating point | 0.0 | 13 | 0 |
| 0.33 | 0.51636 | 166.8 | Q, Q_N, from operating point | 166.8 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 0.33 | 1.263 | 166.8 | Q, Q_N, from operating point | 166.8 | Q, Q_N, from operating point | 0.0 | 14 | 0 |
| 0.33 | 2.5074 | 175.4 | Q, Q_N, from operating point | 175.4 | Q, Q_N, from operating point | 0.0 | 13 | 0 |
| 0.51636 | 0.0186 | 252.7 | Q, Q_N, from operating point | 252.7 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 0.51636 | 0.07 | 235.7 | Q, Q_N, from operating point | 235.7 | Q, Q_N, from operating point | 0.0 | 7 | 0 |
| 0.51636 | 0.23 | 213.5 | Q, Q_N, from operating point | 213.5 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.51636 | 0.51636 | 200.2 | Q, Q_N, from operating point | 200.2 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | 191.6 | Q, Q_N, from operating point | 191.6 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | 194.4 | Q, Q_N, from operating point | 194.4 | Q, Q_N, from operating point | 0.0 | 12 | 0 |
| 0.8 | 0.0186 | 307.8 | Q, Q_N, from operating point | 307.8 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.8 | 0.07 | 290.0 | Q, Q_N, from operating point | 290.0 | Q, Q_N, from operating point | 0.0 | 6 | 0 |
| 0.8 | 0.23 | 263.7 | Q, Q_N, from operating point | 263.7 | Q, Q_N, from operating point | 0.0 | 11 | 0 |
| 0.8 | 0.51636 | 244.7 | Q, Q_N, from operating point | 244.7 | Q, Q_N, from operating point | 0.0 | 7 | 0 |
| 0.8 | 1.263 | 227.4 | Q, Q_N, from operating point | 227.4 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 0.8 | 2.5074 | 221.0 | Q, Q_N, from operating point | 221.0 | Q, Q_N, from operating point | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | 381.5 | Q, Q_N, from operating point | 381.5 | Q, Q_N, from operating point | 0.0 | 8 | 0 |
| 1.263 | 0.07 | 362.0 | Q, Q_N, from operating point | 362.0 | Q, Q_N, from operating point | 0.0 | 5 | 0 |
| 1.263 | 0.23 | 330.8 | Q, Q_N, from operating point | 330.8 | Q, Q_N, from operating point | 0.0 | 7 | 0 |
| 1.263 | 0.51636 | 305.6 | Q, Q_N, from operating point | 305.6 | Q, Q_N, from operating point | 0.0 | 7 | 0 |
| 1.263 | 1.263 | 281.2 | Q, Q_N, from operating point | 281.2 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | 265.4 | Q, Q_N, from operating point | 265.4 | Q, Q_N, from operating point | 0.0 | 9 | 0 |
| 1.85 | 0.0186 | 455.7 | Q, Q_N, from operating point | 455.7 | Q, Q_N, from operating point | 0.0 | 6 | 0 |
| 1.85 | 0.07 | 434.5 | Q, Q_N, from operating point | 434.5 | Q, Q_N, from operating point | 0.0 | 5 | 0 |
| 1.85 | 0.23 | 400.0 | Q, Q_N, from operating point | 400.0 | Q, Q_N, from operating point | 0.0 | 7 | 0 |
| 1.85 | 0.51636 | 372.6 | Q, Q_N, from operating point | 372.6 | Q, Q_N, from operating point | 0.0 | 8 | 0 |
| 1.85 | 1.263 | 341.8 | Q, Q_N, from operating point | 341.8 | Q, Q_N, from operating point | 0.0 | 8 | 0 |
| 1.85 | 2.5074 | 320.4 | Q, Q_N, from capture | 320.4 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 0.0186 | 525.8 | Q, Q_N, from operating point | 525.8 | Q, Q_N, from operating point | 0.0 | 5 | 0 |
| 2.5074 | 0.07 | 504.6 | Q, Q_N, from operating point | 504.6 | Q, Q_N, from operating point | 0.0 | 6 | 0 |
| 2.5074 | 0.23 | 468.4 | Q, Q_N, from operating point | 468.4 | Q, Q_N, from operating point | 0.0 | 5 | 0 |
| 2.5074 | 0.51636 | 437.7 | Q, Q_N, from operating point | 437.7 | Q, Q_N, from operating point | 0.0 | 6 | 0 |
| 2.5074 | 1.263 | 402.8 | Q, Q_N, from capture | 402.8 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 2.5074 | 378.6 | Q, Q_N, from capture | 378.6 | Q, Q_N, from capture | 0.0 | 7 | 0 |

## Non seq hold of SET_B rising to RESET_B

Pass-fail is the only criterion here: the pin released last decides the stored state, and the margin columns repeat it.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| SET_B slew (ns) | RESET_B slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -103.9 | Q, Q_N, from capture | -103.9 | Q, Q_N, from capture | 0.0 | 26 | 0 |
| 0.0186 | 0.07 | -90.2 | Q, Q_N, from capture | -90.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.0186 | 0.33 | -89.6 | Q, Q_N, from capture | -89.6 | Q, Q_N, from capture | 0.0 | 17 | 0 |
| 0.0186 | 0.51636 | -92.4 | Q, Q_N, from capture | -92.4 | Q, Q_N, from capture | 0.0 | 15 | 0 |
| 0.0186 | 1.263 | -100.5 | Q, Q_N, from capture | -100.5 | Q, Q_N, from capture | 0.0 | 14 | 0 |
| 0.0186 | 2.5074 | -108.8 | Q, Q_N, from capture | -108.8 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 0.33 | 0.0186 | -202.2 | Q, Q_N, from capture | -202.2 | Q, Q_N, from capture | 0.0 | 20 | 0 |
| 0.33 | 0.07 | -187.3 | Q, Q_N, from capture | -187.3 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.33 | 0.33 | -165.8 | Q, Q_N, from capture | -165.8 | Q, Q_N, from capture | 0.0 | 13 | 0 |
| 0.33 | 0.51636 | -161.5 | Q, Q_N, from capture | -161.5 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.33 | 1.263 | -159.1 | Q, Q_N, from capture | -159.1 | Q, Q_N, from capture | 0.0 | 12 | 0 |
| 0.33 | 2.5074 | -164.6 | Q, Q_N, from capture | -164.6 | Q, Q_N, from capture | 0.0 | 13 | 0 |
| 0.51636 | 0.0186 | -247.8 | Q, Q_N, from capture | -247.8 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.51636 | 0.07 | -230.8 | Q, Q_N, from capture | -230.8 | Q, Q_N, from capture | 0.0 | 5 | 0 |
| 0.51636 | 0.33 | -203.1 | Q, Q_N, from capture | -203.1 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 0.51636 | 0.51636 | -196.0 | Q, Q_N, from capture | -196.0 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | -186.1 | Q, Q_N, from capture | -186.1 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.51636 | 2.5074 | -186.2 | Q, Q_N, from capture | -186.2 | Q, Q_N, from capture | 0.0 | 11 | 0 |
| 0.8 | 0.0186 | -303.6 | Q, Q_N, from capture | -303.6 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 0.8 | 0.07 | -285.7 | Q, Q_N, from capture | -285.7 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 0.8 | 0.33 | -250.4 | Q, Q_N, from capture | -250.4 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 0.8 | 0.51636 | -240.3 | Q, Q_N, from capture | -240.3 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 0.8 | 1.263 | -222.7 | Q, Q_N, from capture | -222.7 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 0.8 | 2.5074 | -216.4 | Q, Q_N, from capture | -216.4 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.0186 | -376.5 | Q, Q_N, from capture | -376.5 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.07 | -357.8 | Q, Q_N, from capture | -357.8 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 1.263 | 0.33 | -315.8 | Q, Q_N, from capture | -315.8 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 0.51636 | -302.5 | Q, Q_N, from capture | -302.5 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 1.263 | 1.263 | -278.2 | Q, Q_N, from capture | -278.2 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | -263.8 | Q, Q_N, from capture | -263.8 | Q, Q_N, from capture | 0.0 | 10 | 0 |
| 1.85 | 0.0186 | -451.4 | Q, Q_N, from capture | -451.4 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 1.85 | 0.07 | -431.4 | Q, Q_N, from capture | -431.4 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 1.85 | 0.33 | -385.0 | Q, Q_N, from capture | -385.0 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 1.85 | 0.51636 | -368.4 | Q, Q_N, from capture | -368.4 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 1.85 | 1.263 | -339.6 | Q, Q_N, from capture | -339.6 | Q, Q_N, from capture | 0.0 | 9 | 0 |
| 1.85 | 2.5074 | -319.7 | Q, Q_N, from capture | -319.7 | Q, Q_N, from capture | 0.0 | 8 | 0 |
| 2.5074 | 0.0186 | -521.8 | Q, Q_N, from capture | -521.8 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 2.5074 | 0.07 | -501.8 | Q, Q_N, from capture | -501.8 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 2.5074 | 0.33 | -452.2 | Q, Q_N, from capture | -452.2 | Q, Q_N, from capture | 0.0 | 6 | 0 |
| 2.5074 | 0.51636 | -434.4 | Q, Q_N, from capture | -434.4 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 1.263 | -399.5 | Q, Q_N, from capture | -399.5 | Q, Q_N, from capture | 0.0 | 7 | 0 |
| 2.5074 | 2.5074 | -376.0 | Q, Q_N, from capture | -376.0 | Q, Q_N, from capture | 0.0 | 9 | 0 |

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 78.2 | 94.7 | 94.7 | stored 1 | 24 |
| 0.05 | 85.0 | 100.7 | 100.7 | stored 1 | 23 |
| 0.06 | 100.0 slew-limited | 104.8 | 104.8 | stored 1 | 12 |
| 0.075 | 125.0 slew-limited | 125.0 slew-limited | 125.0 | stored 0, stored 1 | 2 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of CLK low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 101.0 | 126.5 | 126.5 | stored 1 | 23 |
| 0.05 | 105.9 | 125.9 | 125.9 | stored 1 | 20 |
| 0.06 | 110.3 | 125.9 | 125.9 | stored 1 | 18 |
| 0.075 | 125.0 slew-limited | 127.5 | 127.5 | stored 1 | 11 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | stored 0, stored 1 | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | stored 0, stored 1 | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | stored 0, stored 1 | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | stored 0, stored 1 | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | stored 0, stored 1 | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | stored 0, stored 1 | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | stored 0, stored 1 | 2 |

## Minimum pulse width of RESET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| RESET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 147.4 | 130.9 | 147.4 | CLK low | 22 |
| 0.05 | 151.2 | 135.3 | 151.2 | CLK low | 20 |
| 0.06 | 153.4 | 138.1 | 153.4 | CLK low | 20 |
| 0.075 | 157.8 | 143.5 | 157.8 | CLK low | 20 |
| 0.085 | 161.1 | 148.5 | 161.1 | CLK low | 20 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | CLK low, CLK high | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | CLK low, CLK high | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | CLK low, CLK high | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Minimum pulse width of SET_B low

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| SET_B slew (ns) | CLK low (ps) | CLK high (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 93.0 | 69.7 | 93.0 | CLK low | 24 |
| 0.05 | 112.8 | 90.7 | 112.8 | CLK low | 22 |
| 0.06 | 119.9 | 100.0 slew-limited | 119.9 | CLK low | 11 |
| 0.075 | 131.6 | 125.0 slew-limited | 131.6 | CLK low | 12 |
| 0.085 | 141.7 slew-limited | 141.7 slew-limited | 141.7 | CLK low, CLK high | 2 |
| 0.105 | 175.0 slew-limited | 175.0 slew-limited | 175.0 | CLK low, CLK high | 2 |
| 0.125 | 208.3 slew-limited | 208.3 slew-limited | 208.3 | CLK low, CLK high | 2 |
| 0.175 | 291.7 slew-limited | 291.7 slew-limited | 291.7 | CLK low, CLK high | 2 |
| 0.51636 | 860.6 slew-limited | 860.6 slew-limited | 860.6 | CLK low, CLK high | 2 |
| 1.263 | 2105.0 slew-limited | 2105.0 slew-limited | 2105.0 | CLK low, CLK high | 2 |
| 2.5074 | 4179.0 slew-limited | 4179.0 slew-limited | 4179.0 | CLK low, CLK high | 2 |

## Conditioning of the margin entries

An entry is ill-conditioned where its margin moves by more than its accuracy bound for a 1% move of the criterion's limit, which is a 1% change of the relaxed delay for a pushout. The move is estimated from the slope of the measure across the final bracket, and an entry whose estimate comes within half its bound is searched again with the limit moved, which gives the move directly.

| table | entries | searched again | ill-conditioned | largest move (ps) at |
|---|---|---|---|---|
| recovery rise RESET_B when !SCE | 64 | 0 | 0 | 3.1 at (7, 2) |
| removal rise RESET_B when !SCE | 64 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise SET_B when !SCE | 80 | 76 | 50 | 45.4 at (9, 3) |
| removal rise SET_B when !SCE | 64 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise RESET_B when SCE | 64 | 0 | 0 | 3.1 at (7, 2) |
| removal rise RESET_B when SCE | 64 | 0 | 0 | 0.0 at (0, 0) |
| recovery rise SET_B when SCE | 80 | 77 | 51 | 45.3 at (9, 3) |
| removal rise SET_B when SCE | 64 | 0 | 0 | 0.0 at (0, 0) |
| setup rise D when !SCE | 64 | 0 | 0 | 2.5 at (7, 0) |
| setup fall D when !SCE | 56 | 29 | 19 | 16.0 at (0, 7) |
| hold rise D when !SCE | 64 | 0 | 0 | 3.3 at (7, 0) |
| hold fall D when !SCE | 81 | 13 | 0 | 3.1 at (8, 0) |
| setup rise SCD when SCE | 40 | 0 | 0 | 2.2 at (4, 0) |
| setup fall SCD when SCE | 56 | 29 | 18 | 15.7 at (0, 7) |
| hold rise SCD when SCE | 56 | 0 | 0 | 3.1 at (6, 0) |
| hold fall SCD when SCE | 64 | 10 | 0 | 3.0 at (7, 0) |
| setup rise SCE | 56 | 8 | 3 | 6.2 at (0, 4) |
| setup fall SCE | 64 | 4 | 0 | 12.0 at (7, 7) |
| hold rise SCE | 96 | 23 | 0 | 1.4 at (10, 0) |
| hold fall SCE | 90 | 18 | 0 | 2.1 at (9, 7) |

## Clock-to-output in the scan modes

The two scan modes differ by at most 0.6 ps (Q_N rising_edge rise transition at 2, 5), 0.04 times the accuracy bound there, so the library writes one rising_edge group with the slower of the two at every entry.

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B when !SCE | 64 | 8.4 | 9.5 |
| removal rise RESET_B when !SCE | 64 | 7.8 | 0.0 |
| recovery rise SET_B when !SCE | 80 | 7.3 | 22.5 |
| removal rise SET_B when !SCE | 64 | 8.6 | 0.0 |
| recovery rise RESET_B when SCE | 64 | 8.4 | 9.5 |
| removal rise RESET_B when SCE | 64 | 7.8 | 0.0 |
| recovery rise SET_B when SCE | 80 | 7.2 | 22.6 |
| removal rise SET_B when SCE | 64 | 8.6 | 0.0 |
| setup rise D when !SCE | 64 | 6.3 | 7.4 |
| setup fall D when !SCE | 56 | 6.1 | 10.6 |
| hold rise D when !SCE | 64 | 5.3 | 6.9 |
| hold fall D when !SCE | 81 | 5.0 | 7.6 |
| setup rise SCD when SCE | 40 | 6.0 | 6.9 |
| setup fall SCD when SCE | 56 | 5.4 | 9.6 |
| hold rise SCD when SCE | 56 | 5.1 | 6.9 |
| hold fall SCD when SCE | 64 | 5.1 | 7.7 |
| setup rise SCE | 56 | 22.7 | 24.4 |
| setup fall SCE | 64 | 14.5 | 17.6 |
| hold rise SCE | 96 | 18.3 | 18.9 |
| hold fall SCE | 90 | 13.9 | 14.4 |
| non_seq_setup rise SET_B | 42 | 10.0 | 0.0 |
| non_seq_hold rise SET_B | 42 | 10.0 | 0.0 |
| pulse high CLK | 22 | 3.4 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 5.2 | |
| pulse low SET_B | 22 | 3.8 | |

| kind | runs per entry |
|---|---|
| recovery | 24.5 |
| removal | 8.2 |
| setup | 23.4 |
| hold | 20.9 |
| non seq setup | 10.0 |
| non seq hold | 10.0 |
| all | 19.3 |
| min pulse width | 8.1 |
| CPU seconds per run | 0.93 |

The run made 27844 ngspice runs in 23983 processes (3 more came from the cache, and 0 cache entries could not be read and were rerun) in 433.9 CPU minutes on 7 workers. The results use the records of run tt-20261222T233338Z, 27844 ngspice runs in 433.9 CPU minutes.
