# Constraints of sg13g2_dfrbp_1 at tt

Run tt-20261222T230323Z: tt, 1.2 V, 25 C, tau 181.0 ps. Pass-fail is every output ending at the level that a pass stores. The margin criterion, which the Liberty tables carry, is given under each table. Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search. Every output drives the smallest load of the delay template.

## Recovery of RESET_B rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 101.8 | Q, Q_N, from operating point | 134.6 | Q_N, from operating point | 32.8 | 24 | 15 | 0.605 ps/ps | 2.5 |
| 0.0186 | 0.11 | 78.4 | Q, Q_N, from operating point | 101.7 | Q_N, from operating point | 23.3 | 18 | 14 | 0.951 ps/ps | 2.0 |
| 0.0186 | 0.33 | 55.1 | Q, Q_N, from operating point | 72.4 | Q_N, from operating point | 17.3 | 13 | 13 | 1.59 ps/ps | 1.6 |
| 0.0186 | 0.51636 | 42.6 | Q, Q_N, from operating point | 57.6 | Q_N, from operating point | 15.0 | 11 | 10 | 1.88 ps/ps | 1.6 |
| 0.0186 | 0.8 | 27.0 | Q, Q_N, from operating point | 39.4 | Q_N, from operating point | 12.4 | 9 | 9 | 2.27 ps/ps | 1.5 |
| 0.0186 | 1.263 | 7.3 | Q, Q_N, from operating point | 15.9 | Q_N, from operating point | 8.6 | 8 | 12 | 3.11 ps/ps | 1.3 |
| 0.0186 | 1.85 | -12.7 | Q, Q_N, from operating point | -6.2 | Q_N, from operating point | 6.5 | 8 | 11 | 4.78 ps/ps | 1.0 |
| 0.0186 | 2.5074 | -30.9 | Q, Q_N, from operating point | -26.1 | Q_N, from operating point | 4.8 | 7 | 11 | 6.89 ps/ps | 0.8 |
| 0.33 | 0.0186 | 205.0 | Q, Q_N, from operating point | 239.6 | Q_N, from operating point | 34.6 | 18 | 9 | 0.589 ps/ps | 2.5 |
| 0.33 | 0.11 | 180.3 | Q, Q_N, from operating point | 206.3 | Q_N, from operating point | 26.0 | 11 | 9 | 0.87 ps/ps | 2.2 |
| 0.33 | 0.33 | 154.1 | Q, Q_N, from operating point | 173.7 | Q_N, from operating point | 19.7 | 9 | 10 | 1.39 ps/ps | 1.9 |
| 0.33 | 0.51636 | 140.6 | Q, Q_N, from operating point | 157.3 | Q_N, from operating point | 16.7 | 9 | 9 | 1.68 ps/ps | 1.8 |
| 0.33 | 0.8 | 124.6 | Q, Q_N, from operating point | 138.0 | Q_N, from operating point | 13.5 | 8 | 9 | 2.06 ps/ps | 1.7 |
| 0.33 | 1.263 | 104.6 | Q, Q_N, from operating point | 114.0 | Q_N, from operating point | 9.4 | 8 | 9 | 2.88 ps/ps | 1.4 |
| 0.33 | 1.85 | 84.3 | Q, Q_N, from operating point | 90.9 | Q_N, from operating point | 6.6 | 8 | 10 | 4.57 ps/ps | 1.0 |
| 0.33 | 2.5074 | 65.7 | Q, Q_N, from operating point | 70.5 | Q_N, from operating point | 4.7 | 7 | 9 | 6.98 ps/ps | 0.8 |
| 0.51636 | 0.0186 | 250.3 | Q, Q_N, from operating point | 289.1 | Q_N, from operating point | 38.8 | 11 | 10 | 0.544 ps/ps | 2.8 |
| 0.51636 | 0.11 | 224.8 | Q, Q_N, from operating point | 254.6 | Q_N, from operating point | 29.7 | 7 | 9 | 0.78 ps/ps | 2.5 |
| 0.51636 | 0.33 | 197.2 | Q, Q_N, from operating point | 219.5 | Q_N, from operating point | 22.3 | 7 | 10 | 1.2 ps/ps | 2.2 |
| 0.51636 | 0.51636 | 183.0 | Q, Q_N, from operating point | 201.9 | Q_N, from operating point | 18.8 | 7 | 9 | 1.51 ps/ps | 2.0 |
| 0.51636 | 0.8 | 166.5 | Q, Q_N, from operating point | 181.6 | Q_N, from operating point | 15.1 | 6 | 10 | 1.83 ps/ps | 1.9 |
| 0.51636 | 1.263 | 146.5 | Q, Q_N, from operating point | 156.8 | Q_N, from operating point | 10.3 | 8 | 9 | 2.57 ps/ps | 1.6 |
| 0.51636 | 1.85 | 125.9 | Q, Q_N, from operating point | 133.1 | Q_N, from operating point | 7.3 | 7 | 10 | 4.22 ps/ps | 1.1 |
| 0.51636 | 2.5074 | 107.8 | Q, Q_N, from operating point | 112.7 | Q_N, from operating point | 4.9 | 8 | 10 | 6.34 ps/ps | 0.8 |
| 1.263 | 0.0186 | 383.3 | Q, Q_N, from operating point | 435.9 | Q_N, from operating point | 52.6 | 9 | 11 | 0.426 ps/ps | 3.5 |
| 1.263 | 0.11 | 355.7 | Q, Q_N, from operating point | 398.6 | Q_N, from operating point | 42.9 | 7 | 9 | 0.582 ps/ps | 3.3 |
| 1.263 | 0.33 | 325.3 | Q, Q_N, from operating point | 357.4 | Q_N, from operating point | 32.2 | 7 | 10 | 0.864 ps/ps | 3.0 |
| 1.263 | 0.51636 | 308.2 | Q, Q_N, from operating point | 336.1 | Q_N, from operating point | 27.8 | 8 | 10 | 1.06 ps/ps | 2.8 |
| 1.263 | 0.8 | 290.3 | Q, Q_N, from operating point | 312.6 | Q_N, from operating point | 22.3 | 6 | 9 | 1.29 ps/ps | 2.7 |
| 1.263 | 1.263 | 269.1 | Q, Q_N, from operating point | 284.4 | Q_N, from operating point | 15.4 | 5 | 8 | 1.77 ps/ps | 2.3 |
| 1.263 | 1.85 | 248.4 | Q, Q_N, from operating point | 258.2 | Q_N, from operating point | 9.8 | 6 | 9 | 2.58 ps/ps | 1.8 |
| 1.263 | 2.5074 | 229.0 | Q, Q_N, from operating point | 235.9 | Q_N, from operating point | 7.0 | 7 | 10 | 4.13 ps/ps | 1.3 |
| 2.5074 | 0.0186 | 540.5 | Q, Q_N, from operating point | 618.2 | Q_N, from operating point | 77.8 | 8 | 11 | 0.292 ps/ps | 5.1 |
| 2.5074 | 0.11 | 512.9 | Q, Q_N, from operating point | 577.7 | Q_N, from operating point | 64.8 | 6 | 9 | 0.407 ps/ps | 4.7 |
| 2.5074 | 0.33 | 481.0 | Q, Q_N, from operating point | 529.6 | Q_N, from operating point | 48.6 | 5 | 10 | 0.612 ps/ps | 4.3 |
| 2.5074 | 0.51636 | 464.0 | Q, Q_N, from operating point | 505.2 | Q_N, from operating point | 41.2 | 5 | 10 | 0.76 ps/ps | 4.0 |
| 2.5074 | 0.8 | 446.1 | Q, Q_N, from operating point | 478.2 | Q_N, from operating point | 32.2 | 5 | 9 | 0.951 ps/ps | 3.7 |
| 2.5074 | 1.263 | 423.8 | Q, Q_N, from operating point | 447.0 | Q_N, from operating point | 23.3 | 6 | 9 | 1.21 ps/ps | 3.4 |
| 2.5074 | 1.85 | 402.1 | Q, Q_N, from operating point | 418.4 | Q_N, from operating point | 16.3 | 5 | 10 | 1.61 ps/ps | 2.9 |
| 2.5074 | 2.5074 | 383.5 | Q, Q_N, from capture | 394.5 | Q_N, from operating point | 11.1 | 5 | 10 | 2.35 ps/ps | 2.3 |

0 of 40 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Removal of RESET_B rising to CLK

Margin criterion: no output leaves the level it held by more than 10% of VDD.

Each entry is the larger of its side states (from operating point, from capture), and the bound names the one that set it.

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -98.9 | Q, Q_N, from capture | -98.9 | Q, Q_N, from capture | 0.0 | 24 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.11 | -76.3 | Q, Q_N, from capture | -76.3 | Q, Q_N, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.42 | -47.0 | Q, Q_N, from capture | -47.0 | Q, Q_N, from capture | 0.0 | 13 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 0.51636 | -40.9 | Q, Q_N, from capture | -40.9 | Q, Q_N, from capture | 0.0 | 12 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 1.263 | -5.9 | Q, Q_N, from capture | -5.9 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.0186 | 2.5074 | 32.2 | Q, Q_N, from capture | 32.2 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.0186 | -171.8 | Q, Q_N, from capture | -171.8 | Q, Q_N, from capture | 0.0 | 18 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.11 | -148.4 | Q, Q_N, from capture | -148.4 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.42 | -117.0 | Q, Q_N, from capture | -117.0 | Q, Q_N, from capture | 0.0 | 10 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 0.51636 | -110.5 | Q, Q_N, from capture | -110.5 | Q, Q_N, from capture | 0.0 | 8 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 1.263 | -75.2 | Q, Q_N, from capture | -75.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.23 | 2.5074 | -36.6 | Q, Q_N, from capture | -36.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.0186 | -247.0 | Q, Q_N, from capture | -247.0 | Q, Q_N, from capture | 0.0 | 11 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.11 | -221.6 | Q, Q_N, from capture | -221.6 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.42 | -186.9 | Q, Q_N, from capture | -186.9 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 0.51636 | -180.5 | Q, Q_N, from capture | -179.8 | Q_N, from capture | 0.7 | 7 | 7 | 162 mV/ps | 0.0 |
| 0.51636 | 1.263 | -143.7 | Q, Q_N, from capture | -143.7 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 0.51636 | 2.5074 | -105.2 | Q, Q_N, from capture | -105.2 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.0186 | -303.3 | Q, Q_N, from capture | -303.3 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.11 | -277.5 | Q, Q_N, from capture | -277.5 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.42 | -240.8 | Q, Q_N, from capture | -240.8 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 0.51636 | -233.7 | Q, Q_N, from capture | -233.7 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 1.263 | -195.3 | Q, Q_N, from capture | -195.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 0.8 | 2.5074 | -156.6 | Q, Q_N, from capture | -156.6 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.0186 | -379.9 | Q, Q_N, from capture | -379.9 | Q, Q_N, from capture | 0.0 | 9 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.11 | -353.0 | Q, Q_N, from capture | -353.0 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.42 | -314.1 | Q, Q_N, from capture | -314.1 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 0.51636 | -307.1 | Q, Q_N, from operating point | -307.1 | Q, Q_N, from operating point | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 1.263 | -267.3 | Q, Q_N, from capture | -267.3 | Q, Q_N, from capture | 0.0 | 7 | 0 | no edge at the failing end | 0.0 |
| 1.263 | 2.5074 | -227.6 | Q, Q_N, from capture | -226.9 | Q_N, from capture | 0.7 | 6 | 7 | 161 mV/ps | 0.0 |
| 1.85 | 0.0186 | -458.8 | Q, Q_N, from capture | -458.8 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.11 | -432.4 | Q, Q_N, from capture | -432.4 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.42 | -392.9 | Q, Q_N, from capture | -392.9 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 0.51636 | -385.3 | Q, Q_N, from capture | -385.3 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 1.263 | -344.8 | Q, Q_N, from capture | -344.8 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 1.85 | 2.5074 | -304.4 | Q, Q_N, from operating point | -304.4 | Q, Q_N, from operating point | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.0186 | -535.6 | Q, Q_N, from capture | -535.6 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.11 | -509.4 | Q, Q_N, from capture | -509.4 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.42 | -469.9 | Q, Q_N, from capture | -469.9 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 0.51636 | -462.6 | Q, Q_N, from capture | -462.6 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 1.263 | -421.9 | Q, Q_N, from capture | -421.9 | Q, Q_N, from capture | 0.0 | 6 | 0 | no edge at the failing end | 0.0 |
| 2.5074 | 2.5074 | -381.0 | Q, Q_N, from capture | -381.0 | Q, Q_N, from capture | 0.0 | 5 | 0 | no edge at the failing end | 0.0 |

0 of 42 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 63 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 94.0 | Q, Q_N, master opened on the stored level | 125.9 | Q_N, master opened on the stored level | 31.8 | 16 | 12 | 0.629 ps/ps | 2.4 |
| 0.0186 | 0.07 | 78.1 | Q, Q_N, master opened on the stored level | 103.4 | Q_N, master opened on the stored level | 25.3 | 10 | 8 | 0.776 ps/ps | 2.3 |
| 0.0186 | 0.16 | 63.1 | Q, Q_N, master opened on the stored level | 83.5 | Q_N, master opened on the stored level | 20.4 | 11 | 6 | 1.16 ps/ps | 1.8 |
| 0.0186 | 0.42 | 39.7 | Q, Q_N, master opened on the stored level | 55.8 | Q_N, master opened on the stored level | 16.1 | 10 | 13 | 1.72 ps/ps | 1.6, solved 1.7 |
| 0.0186 | 0.51636 | 33.5 | Q, Q_N, master opened on the stored level | 48.3 | Q_N, master opened on the stored level | 14.8 | 8 | 13 | 1.82 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 0.8 | 17.8 | Q, Q_N, master opened on the stored level | 30.1 | Q_N, master opened on the stored level | 12.3 | 8 | 13 | 2.2 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 1.263 | -1.9 | Q, Q_N, master opened on the stored level | 6.7 | Q_N, master opened on the stored level | 8.6 | 7 | 17 | 3.28 ps/ps | 1.3, solved 1.2 |
| 0.0186 | 1.85 | -21.9 | Q, Q_N, master opened on the stored level | -15.8 | Q_N, master opened on the stored level | 6.0 | 6 | 10 | 5.16 ps/ps | 0.9 |
| 0.0186 | 2.5074 | -40.0 | Q, Q_N, master opened on the stored level | -35.7 | Q_N, master opened on the stored level | 4.2 | 6 | 10 | 8.21 ps/ps | 0.6 |
| 0.23 | 0.0186 | 173.2 | Q, Q_N, master opened on the stored level | 204.7 | Q_N, master opened on the stored level | 31.5 | 11 | 7 | 0.616 ps/ps | 2.4 |
| 0.23 | 0.07 | 156.6 | Q, Q_N, master opened on the stored level | 183.0 | Q_N, master opened on the stored level | 26.4 | 9 | 7 | 0.775 ps/ps | 2.3 |
| 0.23 | 0.16 | 140.2 | Q, Q_N, master opened on the stored level | 161.6 | Q_N, master opened on the stored level | 21.5 | 7 | 6 | 1.01 ps/ps | 2.1 |
| 0.23 | 0.42 | 114.1 | Q, Q_N, master opened on the stored level | 131.1 | Q_N, master opened on the stored level | 16.9 | 7 | 7 | 1.59 ps/ps | 1.8 |
| 0.23 | 0.51636 | 107.2 | Q, Q_N, master opened on the stored level | 123.3 | Q_N, master opened on the stored level | 16.1 | 6 | 6 | 1.8 ps/ps | 1.7 |
| 0.23 | 0.8 | 90.8 | Q, Q_N, master opened on the stored level | 103.9 | Q_N, master opened on the stored level | 13.2 | 6 | 7 | 2.06 ps/ps | 1.7 |
| 0.23 | 1.263 | 70.2 | Q, Q_N, master opened on the stored level | 79.6 | Q_N, master opened on the stored level | 9.3 | 6 | 7 | 2.91 ps/ps | 1.4 |
| 0.23 | 1.85 | 49.9 | Q, Q_N, master opened on the stored level | 56.3 | Q_N, master opened on the stored level | 6.4 | 6 | 7 | 4.8 ps/ps | 1.0 |
| 0.23 | 2.5074 | 31.2 | Q, Q_N, master opened on the stored level | 35.7 | Q_N, master opened on the stored level | 4.5 | 6 | 7 | 7.03 ps/ps | 0.8 |
| 0.42 | 0.0186 | 227.7 | Q, Q_N, master opened on the stored level | 263.6 | Q_N, master opened on the stored level | 36.0 | 9 | 7 | 0.563 ps/ps | 2.7 |
| 0.42 | 0.07 | 209.6 | Q, Q_N, master opened on the stored level | 241.1 | Q_N, master opened on the stored level | 31.5 | 6 | 6 | 0.687 ps/ps | 2.5 |
| 0.42 | 0.16 | 191.1 | Q, Q_N, master opened on the stored level | 217.6 | Q_N, master opened on the stored level | 26.6 | 5 | 6 | 0.913 ps/ps | 2.3 |
| 0.42 | 0.42 | 162.9 | Q, Q_N, master opened on the stored level | 183.4 | Q_N, master opened on the stored level | 20.4 | 5 | 7 | 1.33 ps/ps | 2.1 |
| 0.42 | 0.51636 | 155.3 | Q, Q_N, master opened on the stored level | 174.5 | Q_N, master opened on the stored level | 19.2 | 5 | 7 | 1.44 ps/ps | 2.1 |
| 0.42 | 0.8 | 138.1 | Q, Q_N, master opened on the stored level | 153.4 | Q_N, master opened on the stored level | 15.3 | 6 | 7 | 1.77 ps/ps | 2.0 |
| 0.42 | 1.263 | 116.8 | Q, Q_N, master opened on the stored level | 127.6 | Q_N, master opened on the stored level | 10.8 | 5 | 7 | 2.45 ps/ps | 1.7 |
| 0.42 | 1.85 | 96.1 | Q, Q_N, master opened on the stored level | 103.4 | Q_N, master opened on the stored level | 7.3 | 5 | 7 | 4.06 ps/ps | 1.2 |
| 0.42 | 2.5074 | 77.2 | Q, Q_N, master opened on the stored level | 82.3 | Q_N, master opened on the stored level | 5.1 | 6 | 7 | 6.12 ps/ps | 0.9 |
| 0.51636 | 0.0186 | 250.4 | Q, Q_N, master opened on the stored level | 288.4 | Q_N, master opened on the stored level | 37.9 | 8 | 7 | 0.537 ps/ps | 2.8 |
| 0.51636 | 0.07 | 232.4 | Q, Q_N, master opened on the stored level | 265.4 | Q_N, master opened on the stored level | 33.0 | 4 | 7 | 0.644 ps/ps | 2.7 |
| 0.51636 | 0.16 | 212.4 | Q, Q_N, master opened on the stored level | 241.6 | Q_N, master opened on the stored level | 29.1 | 5 | 6 | 0.853 ps/ps | 2.5 |
| 0.51636 | 0.42 | 182.9 | Q, Q_N, master opened on the stored level | 205.2 | Q_N, master opened on the stored level | 22.3 | 5 | 7 | 1.23 ps/ps | 2.3 |
| 0.51636 | 0.51636 | 175.2 | Q, Q_N, master opened on the stored level | 195.9 | Q_N, master opened on the stored level | 20.7 | 5 | 7 | 1.33 ps/ps | 2.3 |
| 0.51636 | 0.8 | 157.5 | Q, Q_N, master opened on the stored level | 174.0 | Q_N, master opened on the stored level | 16.5 | 5 | 7 | 1.69 ps/ps | 2.1 |
| 0.51636 | 1.263 | 136.2 | Q, Q_N, master opened on the stored level | 147.5 | Q_N, master opened on the stored level | 11.3 | 5 | 7 | 2.34 ps/ps | 1.8 |
| 0.51636 | 1.85 | 115.1 | Q, Q_N, master opened on the stored level | 122.6 | Q_N, master opened on the stored level | 7.5 | 5 | 7 | 3.78 ps/ps | 1.2 |
| 0.51636 | 2.5074 | 96.2 | Q, Q_N, master opened on the stored level | 101.4 | Q_N, master opened on the stored level | 5.2 | 5 | 7 | 5.84 ps/ps | 0.9 |
| 0.8 | 0.0186 | 304.3 | Q, Q_N, master opened on the stored level | 349.9 | Q_N, master opened on the stored level | 45.5 | 7 | 6 | 0.458 ps/ps | 3.3 |
| 0.8 | 0.07 | 285.6 | Q, Q_N, master opened on the stored level | 326.2 | Q_N, master opened on the stored level | 40.6 | 4 | 6 | 0.56 ps/ps | 3.1 |
| 0.8 | 0.16 | 264.9 | Q, Q_N, master opened on the stored level | 300.5 | Q_N, master opened on the stored level | 35.6 | 5 | 7 | 0.698 ps/ps | 3.0 |
| 0.8 | 0.42 | 233.2 | Q, Q_N, master opened on the stored level | 260.0 | Q_N, master opened on the stored level | 26.7 | 5 | 7 | 1.02 ps/ps | 2.8 |
| 0.8 | 0.51636 | 224.9 | Q, Q_N, master opened on the stored level | 249.5 | Q_N, master opened on the stored level | 24.7 | 5 | 7 | 1.13 ps/ps | 2.7 |
| 0.8 | 0.8 | 206.5 | Q, Q_N, master opened on the stored level | 225.5 | Q_N, master opened on the stored level | 19.0 | 4 | 7 | 1.4 ps/ps | 2.5 |
| 0.8 | 1.263 | 183.7 | Q, Q_N, master opened on the stored level | 196.7 | Q_N, master opened on the stored level | 13.0 | 6 | 7 | 1.97 ps/ps | 2.1 |
| 0.8 | 1.85 | 161.9 | Q, Q_N, master opened on the stored level | 170.5 | Q_N, master opened on the stored level | 8.6 | 4 | 7 | 3.24 ps/ps | 1.5 |
| 0.8 | 2.5074 | 142.3 | Q, Q_N, master opened on the stored level | 148.3 | Q_N, master opened on the stored level | 6.0 | 4 | 7 | 4.99 ps/ps | 1.1 |
| 1.263 | 0.0186 | 371.7 | Q, Q_N, master opened on the stored level | 428.9 | Q_N, master opened on the stored level | 57.2 | 5 | 8 | 0.38 ps/ps | 3.9 |
| 1.263 | 0.07 | 353.0 | Q, Q_N, master opened on the stored level | 404.0 | Q_N, master opened on the stored level | 51.0 | 3 | 7 | 0.454 ps/ps | 3.8 |
| 1.263 | 0.16 | 329.8 | Q, Q_N, master opened on the stored level | 375.2 | Q_N, master opened on the stored level | 45.3 | 6 | 7 | 0.568 ps/ps | 3.7 |
| 1.263 | 0.42 | 296.7 | Q, Q_N, master opened on the stored level | 330.2 | Q_N, master opened on the stored level | 33.5 | 4 | 7 | 0.817 ps/ps | 3.4 |
| 1.263 | 0.51636 | 288.3 | Q, Q_N, master opened on the stored level | 318.6 | Q_N, master opened on the stored level | 30.2 | 4 | 7 | 0.901 ps/ps | 3.3 |
| 1.263 | 0.8 | 267.8 | Q, Q_N, master opened on the stored level | 291.6 | Q_N, master opened on the stored level | 23.8 | 6 | 7 | 1.19 ps/ps | 2.9 |
| 1.263 | 1.263 | 243.5 | Q, Q_N, master opened on the stored level | 260.1 | Q_N, master opened on the stored level | 16.6 | 6 | 7 | 1.61 ps/ps | 2.5 |
| 1.263 | 1.85 | 220.9 | Q, Q_N, master opened on the stored level | 231.7 | Q_N, master opened on the stored level | 10.8 | 4 | 6 | 2.61 ps/ps | 1.8 |
| 1.263 | 2.5074 | 200.6 | Q, Q_N, master opened on the stored level | 208.3 | Q_N, master opened on the stored level | 7.7 | 4 | 7 | 3.98 ps/ps | 1.3 |
| 2.5074 | 0.0186 | 490.7 | Q, Q_N, master opened on the stored level | 578.2 | Q_N, master opened on the stored level | 87.4 | 7 | 8 | 0.243 ps/ps | 6.2 |
| 2.5074 | 0.07 | 472.0 | Q, Q_N, master opened on the stored level | 550.1 | Q_N, master opened on the stored level | 78.1 | 3 | 7 | 0.293 ps/ps | 6.0 |
| 2.5074 | 0.16 | 447.7 | Q, Q_N, master opened on the stored level | 517.4 | Q_N, master opened on the stored level | 69.7 | 4 | 7 | 0.379 ps/ps | 5.6 |
| 2.5074 | 0.42 | 413.2 | Q, Q_N, master opened on the stored level | 463.9 | Q_N, master opened on the stored level | 50.7 | 4 | 7 | 0.555 ps/ps | 5.1 |
| 2.5074 | 0.51636 | 404.8 | Q, Q_N, master opened on the stored level | 450.3 | Q_N, master opened on the stored level | 45.5 | 4 | 7 | 0.618 ps/ps | 4.9 |
| 2.5074 | 0.8 | 384.3 | Q, Q_N, master opened on the stored level | 418.7 | Q_N, master opened on the stored level | 34.4 | 3 | 7 | 0.765 ps/ps | 4.6 |
| 2.5074 | 1.263 | 358.1 | Q, Q_N, master opened on the stored level | 382.2 | Q_N, master opened on the stored level | 24.0 | 6 | 7 | 1.07 ps/ps | 3.9 |
| 2.5074 | 1.85 | 335.6 | Q, Q_N, master opened on the stored level | 349.5 | Q_N, master opened on the stored level | 14.0 | 3 | 8 | 1.8 ps/ps | 2.6 |
| 2.5074 | 2.5074 | 313.7 | Q, Q_N, master opened on the stored level | 324.0 | Q_N, master opened on the stored level | 10.3 | 6 | 7 | 2.74 ps/ps | 1.9 |

0 of 63 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Setup of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 72 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 98.1 | Q, Q_N, master opened on the stored level | 121.3 | Q_N, master opened on the stored level | 23.2 | 16 | 11 | 1.21 ps/ps | 1.1 |
| 0.0186 | 0.11 | 59.2 | Q, Q_N, master opened on the stored level | 80.7 | Q_N, master opened on the stored level | 21.5 | 11 | 8 | 1.52 ps/ps | 1.2 |
| 0.0186 | 0.23 | 26.0 | Q, Q_N, master opened on the stored level | 46.2 | Q_N, master opened on the stored level | 20.2 | 11 | 14 | 1.69 ps/ps | 1.3, solved 1.3 |
| 0.0186 | 0.33 | 5.3 | Q, Q_N, master opened on the stored level | 25.0 | Q_N, master opened on the stored level | 19.7 | 9 | 13 | 1.72 ps/ps | 1.4, solved 1.4 |
| 0.0186 | 0.51636 | -24.5 | Q, Q_N, master opened on the stored level | -5.9 | Q_N, master opened on the stored level | 18.6 | 8 | 14 | 1.76 ps/ps | 1.6, solved 1.5 |
| 0.0186 | 0.8 | -59.7 | Q, Q_N, master opened on the stored level | -41.5 | Q_N, master opened on the stored level | 18.2 | 7 | 13 | 1.82 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 1.263 | -103.5 | Q, Q_N, master opened on the stored level | -85.4 | Q_N, master opened on the stored level | 18.1 | 6 | 7 | 1.89 ps/ps | 2.0 |
| 0.0186 | 1.85 | -145.8 | Q, Q_N, master opened on the stored level | -128.0 | Q_N, master opened on the stored level | 17.8 | 6 | 7 | 1.96 ps/ps | 2.2 |
| 0.0186 | 2.5074 | -183.9 | Q, Q_N, master opened on the stored level | -166.4 | Q_N, master opened on the stored level | 17.5 | 6 | 7 | 2.06 ps/ps | 2.3 |
| 0.16 | 0.0186 | 158.2 | Q, Q_N, master opened on the stored level | 181.1 | Q_N, master opened on the stored level | 22.9 | 11 | 7 | 1.21 ps/ps | 1.1 |
| 0.16 | 0.11 | 119.6 | Q, Q_N, master opened on the stored level | 140.7 | Q_N, master opened on the stored level | 21.0 | 10 | 7 | 1.55 ps/ps | 1.1 |
| 0.16 | 0.23 | 86.5 | Q, Q_N, master opened on the stored level | 106.5 | Q_N, master opened on the stored level | 20.1 | 4 | 6 | 1.69 ps/ps | 1.3 |
| 0.16 | 0.33 | 65.8 | Q, Q_N, master opened on the stored level | 85.2 | Q_N, master opened on the stored level | 19.5 | 4 | 7 | 1.74 ps/ps | 1.4 |
| 0.16 | 0.51636 | 34.9 | Q, Q_N, master opened on the stored level | 54.0 | Q_N, master opened on the stored level | 19.0 | 7 | 13 | 1.79 ps/ps | 1.6, solved 1.6 |
| 0.16 | 0.8 | -1.0 | Q, Q_N, master opened on the stored level | 17.5 | Q_N, master opened on the stored level | 18.5 | 6 | 13 | 1.82 ps/ps | 1.8, solved 1.7 |
| 0.16 | 1.263 | -45.3 | Q, Q_N, master opened on the stored level | -27.1 | Q_N, master opened on the stored level | 18.2 | 5 | 13 | 1.89 ps/ps | 2.0, solved 1.9 |
| 0.16 | 1.85 | -88.2 | Q, Q_N, master opened on the stored level | -70.3 | Q_N, master opened on the stored level | 17.9 | 5 | 11 | 1.91 ps/ps | 2.3, solved 2.0 |
| 0.16 | 2.5074 | -126.9 | Q, Q_N, master opened on the stored level | -108.8 | Q_N, master opened on the stored level | 18.1 | 4 | 6 | 2 ps/ps | 2.4 |
| 0.23 | 0.0186 | 185.5 | Q, Q_N, master opened on the stored level | 208.4 | Q_N, master opened on the stored level | 22.9 | 9 | 6 | 1.18 ps/ps | 1.1 |
| 0.23 | 0.11 | 147.7 | Q, Q_N, master opened on the stored level | 168.4 | Q_N, master opened on the stored level | 20.7 | 3 | 7 | 1.56 ps/ps | 1.1 |
| 0.23 | 0.23 | 114.2 | Q, Q_N, master opened on the stored level | 134.0 | Q_N, master opened on the stored level | 19.8 | 4 | 6 | 1.75 ps/ps | 1.2 |
| 0.23 | 0.33 | 93.5 | Q, Q_N, master opened on the stored level | 112.7 | Q_N, master opened on the stored level | 19.2 | 4 | 6 | 1.88 ps/ps | 1.3 |
| 0.23 | 0.51636 | 62.1 | Q, Q_N, master opened on the stored level | 81.2 | Q_N, master opened on the stored level | 19.1 | 5 | 6 | 1.82 ps/ps | 1.5 |
| 0.23 | 0.8 | 25.7 | Q, Q_N, master opened on the stored level | 44.4 | Q_N, master opened on the stored level | 18.7 | 5 | 12 | 1.98 ps/ps | 1.6, solved 1.7 |
| 0.23 | 1.263 | -19.0 | Q, Q_N, master opened on the stored level | -0.7 | Q_N, master opened on the stored level | 18.3 | 6 | 13 | 1.88 ps/ps | 2.0, solved 1.9 |
| 0.23 | 1.85 | -62.2 | Q, Q_N, master opened on the stored level | -44.2 | Q_N, master opened on the stored level | 18.0 | 5 | 12 | 1.89 ps/ps | 2.3, solved 2.0 |
| 0.23 | 2.5074 | -101.4 | Q, Q_N, master opened on the stored level | -83.1 | Q_N, master opened on the stored level | 18.4 | 5 | 11 | 1.99 ps/ps | 2.4, solved 2.2 |
| 0.33 | 0.0186 | 221.0 | Q, Q_N, master opened on the stored level | 243.9 | Q_N, master opened on the stored level | 22.9 | 8 | 6 | 1.16 ps/ps | 1.2 |
| 0.33 | 0.11 | 183.7 | Q, Q_N, master opened on the stored level | 204.5 | Q_N, master opened on the stored level | 20.7 | 4 | 6 | 1.54 ps/ps | 1.2 |
| 0.33 | 0.23 | 151.0 | Q, Q_N, master opened on the stored level | 170.4 | Q_N, master opened on the stored level | 19.4 | 3 | 7 | 1.78 ps/ps | 1.2 |
| 0.33 | 0.33 | 129.5 | Q, Q_N, master opened on the stored level | 148.9 | Q_N, master opened on the stored level | 19.3 | 6 | 6 | 1.85 ps/ps | 1.3 |
| 0.33 | 0.51636 | 98.2 | Q, Q_N, master opened on the stored level | 117.2 | Q_N, master opened on the stored level | 19.0 | 5 | 7 | 1.82 ps/ps | 1.5 |
| 0.33 | 0.8 | 61.2 | Q, Q_N, master opened on the stored level | 80.2 | Q_N, master opened on the stored level | 18.9 | 5 | 6 | 1.87 ps/ps | 1.7 |
| 0.33 | 1.263 | 15.8 | Q, Q_N, master opened on the stored level | 34.7 | Q_N, master opened on the stored level | 18.8 | 6 | 13 | 1.9 ps/ps | 2.0, solved 1.9 |
| 0.33 | 1.85 | -28.2 | Q, Q_N, master opened on the stored level | -9.2 | Q_N, master opened on the stored level | 19.0 | 6 | 13 | 1.93 ps/ps | 2.2, solved 2.1, ill-conditioned |
| 0.33 | 2.5074 | -67.6 | Q, Q_N, master opened on the stored level | -48.5 | Q_N, master opened on the stored level | 19.1 | 5 | 13 | 2.02 ps/ps | 2.4, solved 2.3 |
| 0.51636 | 0.0186 | 276.4 | Q, Q_N, master opened on the stored level | 300.2 | Q_N, master opened on the stored level | 23.8 | 7 | 6 | 0.984 ps/ps | 1.4 |
| 0.51636 | 0.11 | 240.3 | Q, Q_N, master opened on the stored level | 260.9 | Q_N, master opened on the stored level | 20.6 | 3 | 7 | 1.47 ps/ps | 1.2 |
| 0.51636 | 0.23 | 206.4 | Q, Q_N, master opened on the stored level | 226.8 | Q_N, master opened on the stored level | 20.4 | 6 | 6 | 1.79 ps/ps | 1.2 |
| 0.51636 | 0.33 | 185.6 | Q, Q_N, master opened on the stored level | 205.5 | Q_N, master opened on the stored level | 20.0 | 4 | 7 | 1.84 ps/ps | 1.3 |
| 0.51636 | 0.51636 | 154.2 | Q, Q_N, master opened on the stored level | 173.9 | Q_N, master opened on the stored level | 19.6 | 4 | 6 | 1.87 ps/ps | 1.5 |
| 0.51636 | 0.8 | 117.3 | Q, Q_N, master opened on the stored level | 136.8 | Q_N, master opened on the stored level | 19.6 | 4 | 6 | 1.82 ps/ps | 1.8 |
| 0.51636 | 1.263 | 70.8 | Q, Q_N, master opened on the stored level | 91.0 | Q_N, master opened on the stored level | 20.2 | 7 | 7 | 1.85 ps/ps | 2.0 |
| 0.51636 | 1.85 | 25.9 | Q, Q_N, master opened on the stored level | 46.6 | Q_N, master opened on the stored level | 20.7 | 6 | 13 | 1.88 ps/ps | 2.3, solved 2.2 |
| 0.51636 | 2.5074 | -14.4 | Q, Q_N, master opened on the stored level | 6.7 | Q_N, master opened on the stored level | 21.1 | 6 | 13 | 1.98 ps/ps | 2.4, solved 2.4, ill-conditioned |
| 0.8 | 0.0186 | 342.5 | Q, Q_N, master opened on the stored level | 368.4 | Q_N, master opened on the stored level | 25.9 | 5 | 7 | 0.785 ps/ps | 1.7 |
| 0.8 | 0.11 | 306.4 | Q, Q_N, master opened on the stored level | 328.6 | Q_N, master opened on the stored level | 22.1 | 4 | 7 | 1.3 ps/ps | 1.4 |
| 0.8 | 0.23 | 273.9 | Q, Q_N, master opened on the stored level | 295.1 | Q_N, master opened on the stored level | 21.1 | 3 | 7 | 1.68 ps/ps | 1.3 |
| 0.8 | 0.33 | 254.3 | Q, Q_N, master opened on the stored level | 274.1 | Q_N, master opened on the stored level | 19.8 | 3 | 7 | 1.8 ps/ps | 1.3 |
| 0.8 | 0.51636 | 223.0 | Q, Q_N, master opened on the stored level | 242.5 | Q_N, master opened on the stored level | 19.5 | 3 | 6 | 1.9 ps/ps | 1.5 |
| 0.8 | 0.8 | 185.0 | Q, Q_N, master opened on the stored level | 206.1 | Q_N, master opened on the stored level | 21.1 | 6 | 7 | 1.84 ps/ps | 1.8 |
| 0.8 | 1.263 | 138.5 | Q, Q_N, master opened on the stored level | 160.1 | Q_N, master opened on the stored level | 21.5 | 4 | 7 | 1.84 ps/ps | 2.1 |
| 0.8 | 1.85 | 93.3 | Q, Q_N, master opened on the stored level | 115.6 | Q_N, master opened on the stored level | 22.3 | 5 | 6 | 1.81 ps/ps | 2.4 |
| 0.8 | 2.5074 | 52.3 | Q, Q_N, master opened on the stored level | 75.4 | Q_N, master opened on the stored level | 23.1 | 6 | 12 | 1.83 ps/ps | 2.6, solved 2.6 |
| 1.263 | 0.0186 | 425.5 | Q, Q_N, master opened on the stored level | 455.8 | Q_N, master opened on the stored level | 30.3 | 5 | 7 | 0.578 ps/ps | 2.3 |
| 1.263 | 0.11 | 391.4 | Q, Q_N, master opened on the stored level | 415.8 | Q_N, master opened on the stored level | 24.4 | 3 | 7 | 0.982 ps/ps | 1.8 |
| 1.263 | 0.23 | 360.7 | Q, Q_N, master opened on the stored level | 381.8 | Q_N, master opened on the stored level | 21.2 | 3 | 7 | 1.49 ps/ps | 1.5 |
| 1.263 | 0.33 | 340.2 | Q, Q_N, master opened on the stored level | 361.2 | Q_N, master opened on the stored level | 21.0 | 4 | 6 | 1.7 ps/ps | 1.4 |
| 1.263 | 0.51636 | 310.4 | Q, Q_N, master opened on the stored level | 330.5 | Q_N, master opened on the stored level | 20.1 | 3 | 7 | 1.83 ps/ps | 1.5 |
| 1.263 | 0.8 | 273.8 | Q, Q_N, master opened on the stored level | 294.9 | Q_N, master opened on the stored level | 21.1 | 3 | 7 | 1.81 ps/ps | 1.8 |
| 1.263 | 1.263 | 227.3 | Q, Q_N, master opened on the stored level | 249.7 | Q_N, master opened on the stored level | 22.3 | 3 | 6 | 1.78 ps/ps | 2.1 |
| 1.263 | 1.85 | 181.5 | Q, Q_N, master opened on the stored level | 205.2 | Q_N, master opened on the stored level | 23.7 | 4 | 6 | 1.76 ps/ps | 2.4 |
| 1.263 | 2.5074 | 140.0 | Q, Q_N, master opened on the stored level | 165.0 | Q_N, master opened on the stored level | 25.1 | 4 | 6 | 1.75 ps/ps | 2.7 |
| 2.5074 | 0.0186 | 586.1 | Q, Q_N, master opened on the stored level | 632.2 | Q_N, master opened on the stored level | 46.2 | 6 | 8 | 0.289 ps/ps | 4.7 |
| 2.5074 | 0.11 | 551.9 | Q, Q_N, master opened on the stored level | 586.5 | Q_N, master opened on the stored level | 34.5 | 3 | 6 | 0.555 ps/ps | 3.2 |
| 2.5074 | 0.23 | 523.8 | Q, Q_N, master opened on the stored level | 548.9 | Q_N, master opened on the stored level | 25.0 | 3 | 7 | 0.952 ps/ps | 2.3 |
| 2.5074 | 0.33 | 505.9 | Q, Q_N, master opened on the stored level | 528.7 | Q_N, master opened on the stored level | 22.8 | 3 | 7 | 1.24 ps/ps | 2.0 |
| 2.5074 | 0.51636 | 478.5 | Q, Q_N, master opened on the stored level | 499.5 | Q, Q_N, master opened on the stored level | 21.1 | 3 | 7 | 1.7 ps/ps | 1.9 |
| 2.5074 | 0.8 | 444.0 | Q, Q_N, master opened on the stored level | 465.3 | Q, Q_N, master opened on the stored level | 21.3 | 3 | 7 | 1.86 ps/ps | 2.0 |
| 2.5074 | 1.263 | 399.6 | Q, Q_N, master opened on the stored level | 422.1 | Q, Q_N, master opened on the stored level | 22.5 | 3 | 6 | 1.83 ps/ps | 2.3 |
| 2.5074 | 1.85 | 353.8 | Q, Q_N, master opened on the stored level | 379.9 | Q, Q_N, master opened on the stored level | 26.1 | 4 | 7 | 1.78 ps/ps | 2.6 |
| 2.5074 | 2.5074 | 313.8 | Q, Q_N, master opened on the stored level | 340.7 | Q, Q_N, master opened on the stored level | 26.9 | 3 | 7 | 1.76 ps/ps | 2.9 |

2 of 72 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D rising to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 70 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -69.9 | Q, Q_N, master opened on the stored level | -39.1 | Q_N, master opened on the stored level | 30.8 | 17 | 18 | 0.432 ps/ps | 3.1, solved 2.5, ill-conditioned |
| 0.0186 | 0.07 | -56.8 | Q, Q_N, master opened on the stored level | -28.7 | Q_N, master opened on the stored level | 28.1 | 11 | 14 | 0.551 ps/ps | 2.9, solved 2.5, ill-conditioned |
| 0.0186 | 0.23 | -36.4 | Q, Q_N, master opened on the stored level | -15.2 | Q_N, master opened on the stored level | 21.2 | 11 | 17 | 0.9 ps/ps | 2.4, solved 2.0, ill-conditioned |
| 0.0186 | 0.51636 | -15.6 | Q, Q_N, master opened on the stored level | 0.6 | Q_N, master opened on the stored level | 16.3 | 7 | 16 | 1.5 ps/ps | 1.9, solved 1.7 |
| 0.0186 | 1.263 | 18.2 | Q, Q_N, master opened on the stored level | 30.5 | Q, Q_N, master opened on the stored level | 12.2 | 8 | 16 | 2.28 ps/ps | 1.8, solved 1.6 |
| 0.0186 | 1.85 | 37.4 | Q, Q_N, master opened on the stored level | 48.5 | Q, master opened on the stored level | 11.2 | 7 | 13 | 2.62 ps/ps | 1.8, solved 1.8 |
| 0.0186 | 2.5074 | 54.9 | Q, Q_N, master opened on the stored level | 65.4 | Q, master opened on the stored level | 10.5 | 7 | 12 | 2.92 ps/ps | 1.8, solved 1.7 |
| 0.11 | 0.0186 | -104.9 | Q, Q_N, master opened on the stored level | -72.3 | Q_N, master opened on the stored level | 32.5 | 10 | 14 | 0.366 ps/ps | 3.7, solved 3.1 |
| 0.11 | 0.07 | -91.4 | Q, Q_N, master opened on the stored level | -62.0 | Q_N, master opened on the stored level | 29.5 | 10 | 13 | 0.472 ps/ps | 3.4, solved 2.9 |
| 0.11 | 0.23 | -70.6 | Q, Q_N, master opened on the stored level | -48.5 | Q_N, master opened on the stored level | 22.1 | 5 | 13 | 0.908 ps/ps | 2.4, solved 2.2 |
| 0.11 | 0.51636 | -49.3 | Q, Q_N, master opened on the stored level | -32.5 | Q_N, master opened on the stored level | 16.8 | 5 | 13 | 1.51 ps/ps | 1.9, solved 1.8 |
| 0.11 | 1.263 | -14.9 | Q, Q_N, master opened on the stored level | -2.3 | Q, Q_N, master opened on the stored level | 12.6 | 6 | 13 | 2.22 ps/ps | 1.9, solved 1.7 |
| 0.11 | 1.85 | 4.5 | Q, Q_N, master opened on the stored level | 15.9 | Q, master opened on the stored level | 11.4 | 6 | 13 | 2.56 ps/ps | 1.8, solved 1.7 |
| 0.11 | 2.5074 | 22.1 | Q, Q_N, master opened on the stored level | 32.9 | Q, master opened on the stored level | 10.8 | 6 | 12 | 2.83 ps/ps | 1.8, solved 1.7 |
| 0.16 | 0.0186 | -123.8 | Q, Q_N, master opened on the stored level | -86.4 | Q_N, master opened on the stored level | 37.5 | 10 | 14 | 0.294 ps/ps | 4.6, solved 4.0 |
| 0.16 | 0.07 | -110.1 | Q, Q_N, master opened on the stored level | -77.6 | Q_N, master opened on the stored level | 32.5 | 4 | 14 | 0.398 ps/ps | 4.0, solved 3.4 |
| 0.16 | 0.23 | -88.1 | Q, Q_N, master opened on the stored level | -65.4 | Q_N, master opened on the stored level | 22.7 | 6 | 14 | 0.786 ps/ps | 2.8, solved 2.3 |
| 0.16 | 0.51636 | -66.6 | Q, Q_N, master opened on the stored level | -49.3 | Q_N, master opened on the stored level | 17.3 | 5 | 13 | 1.39 ps/ps | 2.0, solved 1.9 |
| 0.16 | 1.263 | -31.9 | Q, Q_N, master opened on the stored level | -19.0 | Q, Q_N, master opened on the stored level | 12.9 | 6 | 13 | 2.17 ps/ps | 1.9, solved 1.7 |
| 0.16 | 1.85 | -12.3 | Q, Q_N, master opened on the stored level | -0.7 | Q, master opened on the stored level | 11.6 | 5 | 13 | 2.53 ps/ps | 1.9, solved 1.7 |
| 0.16 | 2.5074 | 5.5 | Q, Q_N, master opened on the stored level | 16.4 | Q, master opened on the stored level | 10.9 | 5 | 13 | 2.87 ps/ps | 1.8, solved 1.7 |
| 0.23 | 0.0186 | -146.8 | Q, Q_N, master opened on the stored level | -101.6 | Q_N, master opened on the stored level | 45.1 | 8 | 13 | 0.205 ps/ps | 6.6, solved 5.2, ill-conditioned |
| 0.23 | 0.07 | -133.0 | Q, Q_N, master opened on the stored level | -94.6 | Q_N, master opened on the stored level | 38.4 | 4 | 14 | 0.275 ps/ps | 5.8, solved 4.5 |
| 0.23 | 0.23 | -110.3 | Q, Q_N, master opened on the stored level | -85.1 | Q_N, master opened on the stored level | 25.2 | 4 | 14 | 0.856 ps/ps | 2.5, solved 2.6 |
| 0.23 | 0.51636 | -88.0 | Q, Q_N, master opened on the stored level | -69.7 | Q_N, master opened on the stored level | 18.4 | 4 | 13 | 1.33 ps/ps | 2.1, solved 2.2 |
| 0.23 | 1.263 | -52.9 | Q, Q_N, master opened on the stored level | -39.7 | Q, Q_N, master opened on the stored level | 13.2 | 5 | 13 | 2.07 ps/ps | 2.0, solved 1.8 |
| 0.23 | 1.85 | -33.3 | Q, Q_N, master opened on the stored level | -21.4 | Q, master opened on the stored level | 11.9 | 5 | 13 | 2.5 ps/ps | 1.9, solved 1.8 |
| 0.23 | 2.5074 | -15.3 | Q, Q_N, master opened on the stored level | -4.2 | Q, master opened on the stored level | 11.1 | 5 | 13 | 3.19 ps/ps | 1.6, solved 1.8 |
| 0.33 | 0.0186 | -174.6 | Q, Q_N, master opened on the stored level | -118.8 | Q_N, master opened on the stored level | 55.7 | 7 | 14 | 0.187 ps/ps | 7.2, solved 6.4, ill-conditioned |
| 0.33 | 0.07 | -160.0 | Q, Q_N, master opened on the stored level | -113.1 | Q_N, master opened on the stored level | 46.9 | 4 | 15 | 0.23 ps/ps | 6.9, solved 6.6, ill-conditioned |
| 0.33 | 0.23 | -136.3 | Q, Q_N, master opened on the stored level | -107.9 | Q_N, master opened on the stored level | 28.4 | 4 | 13 | 0.644 ps/ps | 3.4, solved 3.3 |
| 0.33 | 0.51636 | -113.5 | Q, Q_N, master opened on the stored level | -93.4 | Q_N, master opened on the stored level | 20.1 | 4 | 7 | 1.23 ps/ps | 2.3 |
| 0.33 | 1.263 | -78.3 | Q, Q_N, master opened on the stored level | -64.1 | Q, Q_N, master opened on the stored level | 14.2 | 5 | 12 | 1.94 ps/ps | 2.2, solved 2.0 |
| 0.33 | 1.85 | -58.7 | Q, Q_N, master opened on the stored level | -46.1 | Q, Q_N, master opened on the stored level | 12.6 | 5 | 13 | 2.31 ps/ps | 2.0, solved 1.9 |
| 0.33 | 2.5074 | -40.8 | Q, Q_N, master opened on the stored level | -29.0 | Q, master opened on the stored level | 11.8 | 5 | 13 | 2.6 ps/ps | 2.0, solved 1.9 |
| 0.51636 | 0.0186 | -215.1 | Q, Q_N, master opened on the stored level | -143.5 | Q_N, master opened on the stored level | 71.7 | 4 | 15 | 0.17 ps/ps | 7.9, solved 7.4, ill-conditioned |
| 0.51636 | 0.07 | -200.0 | Q, Q_N, master opened on the stored level | -138.1 | Q_N, master opened on the stored level | 61.9 | 4 | 13 | 0.18 ps/ps | 8.9, solved 8.3, ill-conditioned |
| 0.51636 | 0.23 | -175.8 | Q, Q_N, master opened on the stored level | -142.1 | Q_N, master opened on the stored level | 33.7 | 4 | 16 | 0.507 ps/ps | 4.3, solved 3.7 |
| 0.51636 | 0.51636 | -151.9 | Q, Q_N, master opened on the stored level | -128.7 | Q_N, master opened on the stored level | 23.2 | 4 | 7 | 1.01 ps/ps | 2.8 |
| 0.51636 | 1.263 | -115.7 | Q, Q_N, master opened on the stored level | -99.9 | Q, Q_N, master opened on the stored level | 15.8 | 4 | 7 | 1.79 ps/ps | 2.3 |
| 0.51636 | 1.85 | -96.1 | Q, Q_N, master opened on the stored level | -82.1 | Q, Q_N, master opened on the stored level | 14.0 | 4 | 12 | 2 ps/ps | 2.3, solved 2.1 |
| 0.51636 | 2.5074 | -78.2 | Q, Q_N, master opened on the stored level | -65.2 | Q, master opened on the stored level | 12.9 | 4 | 12 | 2.34 ps/ps | 2.2, solved 2.0 |
| 0.8 | 0.0186 | -262.1 | Q, Q_N, master opened on the stored level | -170.2 | Q_N, master opened on the stored level | 91.9 | 4 | 15 | 0.147 ps/ps | 9.2, solved 8.8, ill-conditioned |
| 0.8 | 0.07 | -247.0 | Q, Q_N, master opened on the stored level | -166.0 | Q_N, master opened on the stored level | 81.0 | 4 | 13 | 0.164 ps/ps | 9.7, solved 9.7, ill-conditioned |
| 0.8 | 0.23 | -222.2 | Q, Q_N, master opened on the stored level | -180.0 | Q_N, master opened on the stored level | 42.2 | 4 | 13 | 0.392 ps/ps | 5.6, solved 5.1 |
| 0.8 | 0.51636 | -197.8 | Q, Q_N, master opened on the stored level | -170.5 | Q_N, master opened on the stored level | 27.3 | 4 | 7 | 0.816 ps/ps | 3.4 |
| 0.8 | 1.263 | -160.5 | Q, Q_N, master opened on the stored level | -142.4 | Q, Q_N, master opened on the stored level | 18.1 | 4 | 7 | 1.53 ps/ps | 2.7 |
| 0.8 | 1.85 | -140.5 | Q, Q_N, master opened on the stored level | -124.7 | Q, Q_N, master opened on the stored level | 15.8 | 4 | 7 | 1.8 ps/ps | 2.6 |
| 0.8 | 2.5074 | -122.0 | Q, Q_N, master opened on the stored level | -107.9 | Q, Q_N, master opened on the stored level | 14.1 | 4 | 7 | 2.11 ps/ps | 2.4 |
| 1.263 | 0.0186 | -318.3 | Q, Q_N, master opened on the stored level | -200.3 | Q_N, master opened on the stored level | 118.1 | 7 | 15 | 0.125 ps/ps | 10.8, solved 10.5, ill-conditioned |
| 1.263 | 0.07 | -303.3 | Q, Q_N, master opened on the stored level | -197.8 | Q_N, master opened on the stored level | 105.4 | 4 | 13 | 0.14 ps/ps | 11.4, solved 11.5, ill-conditioned |
| 1.263 | 0.23 | -279.2 | Q, Q_N, master opened on the stored level | -222.2 | Q_N, master opened on the stored level | 56.9 | 4 | 14 | 0.22 ps/ps | 9.9, solved 8.0 |
| 1.263 | 0.51636 | -254.7 | Q, Q_N, master opened on the stored level | -221.5 | Q_N, master opened on the stored level | 33.2 | 3 | 8 | 0.647 ps/ps | 4.3 |
| 1.263 | 1.263 | -216.9 | Q, Q_N, master opened on the stored level | -195.5 | Q, Q_N, master opened on the stored level | 21.4 | 4 | 7 | 1.25 ps/ps | 3.3 |
| 1.263 | 1.85 | -196.3 | Q, Q_N, master opened on the stored level | -178.2 | Q, Q_N, master opened on the stored level | 18.1 | 4 | 7 | 1.54 ps/ps | 3.1 |
| 1.263 | 2.5074 | -178.4 | Q, Q_N, master opened on the stored level | -161.9 | Q, master opened on the stored level | 16.5 | 4 | 6 | 1.81 ps/ps | 2.8 |
| 1.85 | 0.0186 | -370.0 | Q, Q_N, master opened on the stored level | -225.5 | Q_N, master opened on the stored level | 144.4 | 7 | 14 | 0.109 ps/ps | 12.4, solved 12.6, ill-conditioned |
| 1.85 | 0.07 | -355.8 | Q, Q_N, master opened on the stored level | -225.5 | Q_N, master opened on the stored level | 130.3 | 4 | 12 | 0.125 ps/ps | 12.8, solved 12.8, ill-conditioned |
| 1.85 | 0.23 | -333.3 | Q, Q_N, master opened on the stored level | -255.9 | Q_N, master opened on the stored level | 77.5 | 5 | 13 | 0.152 ps/ps | 14.3, solved 12.2 |
| 1.85 | 0.51636 | -308.9 | Q, Q_N, master opened on the stored level | -269.9 | Q_N, master opened on the stored level | 39.0 | 3 | 10 | 0.511 ps/ps | 5.5 |
| 1.85 | 1.263 | -272.4 | Q, Q_N, master opened on the stored level | -247.5 | Q, Q_N, master opened on the stored level | 25.0 | 5 | 7 | 1.06 ps/ps | 3.9 |
| 1.85 | 1.85 | -251.9 | Q, Q_N, master opened on the stored level | -230.8 | Q, Q_N, master opened on the stored level | 21.1 | 3 | 7 | 1.31 ps/ps | 3.6 |
| 1.85 | 2.5074 | -233.9 | Q, Q_N, master opened on the stored level | -214.8 | Q, Q_N, master opened on the stored level | 19.1 | 4 | 7 | 1.57 ps/ps | 3.3 |
| 2.5074 | 0.0186 | -415.0 | Q, Q_N, master opened on the stored level | -244.7 | Q_N, master opened on the stored level | 170.3 | 5 | 13 | 0.0955 ps/ps | 14.1, solved 14.3, ill-conditioned |
| 2.5074 | 0.07 | -400.8 | Q, Q_N, master opened on the stored level | -247.0 | Q_N, master opened on the stored level | 153.8 | 3 | 13 | 0.105 ps/ps | 15.3, solved 14.8, ill-conditioned |
| 2.5074 | 0.23 | -378.3 | Q, Q_N, master opened on the stored level | -282.4 | Q_N, master opened on the stored level | 95.9 | 3 | 13 | 0.14 ps/ps | 15.6, solved 14.6, ill-conditioned |
| 2.5074 | 0.51636 | -357.5 | Q, Q_N, master opened on the stored level | -309.5 | Q_N, master opened on the stored level | 48.0 | 5 | 7 | 0.384 ps/ps | 7.3 |
| 2.5074 | 1.263 | -322.6 | Q, Q_N, master opened on the stored level | -293.5 | Q, Q_N, master opened on the stored level | 29.1 | 5 | 7 | 0.903 ps/ps | 4.6 |
| 2.5074 | 1.85 | -302.0 | Q, Q_N, master opened on the stored level | -277.9 | Q, Q_N, master opened on the stored level | 24.2 | 4 | 7 | 1.14 ps/ps | 4.1 |
| 2.5074 | 2.5074 | -284.1 | Q, Q_N, master opened on the stored level | -262.4 | Q, Q_N, master opened on the stored level | 21.7 | 3 | 7 | 1.36 ps/ps | 3.8 |

17 of 70 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Hold of D falling to CLK

Margin criterion: every output's delay from the CLK edge at most 10% over its own delay at a relaxed offset.

Each entry is the larger of its side states (master opened on the stored level, master opened on the other level), and the bound names the one that set it.

The other history (master opened on the other level) was run once for each criterion at the larger values of the first, and searched in full where it failed there, at 0 of 99 entries.

| D slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin | slope at the margin | shift for 1% (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -52.7 | Q, Q_N, master opened on the stored level | -17.6 | Q_N, master opened on the stored level | 35.1 | 17 | 18 | 0.904 ps/ps | 1.7, solved 1.7 |
| 0.0186 | 0.11 | -19.5 | Q, Q_N, master opened on the stored level | 11.6 | Q_N, master opened on the stored level | 31.1 | 11 | 14 | 1.08 ps/ps | 1.8, solved 1.7 |
| 0.0186 | 0.23 | 9.6 | Q, Q_N, master opened on the stored level | 37.9 | Q_N, master opened on the stored level | 28.4 | 11 | 14 | 1.12 ps/ps | 2.1, solved 1.9 |
| 0.0186 | 0.42 | 42.1 | Q, Q_N, master opened on the stored level | 67.2 | Q_N, master opened on the stored level | 25.2 | 9 | 14 | 1.33 ps/ps | 2.1, solved 2.2 |
| 0.0186 | 0.51636 | 55.4 | Q, Q_N, master opened on the stored level | 79.0 | Q_N, master opened on the stored level | 23.6 | 8 | 13 | 1.34 ps/ps | 2.2, solved 2.1 |
| 0.0186 | 0.8 | 88.0 | Q, Q_N, master opened on the stored level | 107.8 | Q_N, master opened on the stored level | 19.8 | 5 | 7 | 1.55 ps/ps | 2.2 |
| 0.0186 | 1.263 | 128.7 | Q, Q_N, master opened on the stored level | 144.2 | Q_N, master opened on the stored level | 15.4 | 6 | 8 | 1.86 ps/ps | 2.2 |
| 0.0186 | 1.85 | 168.2 | Q, Q_N, master opened on the stored level | 180.3 | Q_N, master opened on the stored level | 12.1 | 6 | 8 | 2.25 ps/ps | 2.1 |
| 0.0186 | 2.5074 | 205.0 | Q, Q_N, master opened on the stored level | 214.3 | Q_N, master opened on the stored level | 9.3 | 5 | 8 | 2.72 ps/ps | 1.9 |
| 0.11 | 0.0186 | -91.6 | Q, Q_N, master opened on the stored level | -56.0 | Q_N, master opened on the stored level | 35.6 | 10 | 13 | 0.766 ps/ps | 2.0, solved 1.9 |
| 0.11 | 0.11 | -58.7 | Q, Q_N, master opened on the stored level | -26.3 | Q_N, master opened on the stored level | 32.5 | 11 | 14 | 0.99 ps/ps | 1.9, solved 1.9 |
| 0.11 | 0.23 | -29.1 | Q, Q_N, master opened on the stored level | 0.2 | Q_N, master opened on the stored level | 29.3 | 5 | 13 | 1.09 ps/ps | 2.1, solved 2.1, ill-conditioned |
| 0.11 | 0.42 | 3.6 | Q, Q_N, master opened on the stored level | 29.3 | Q_N, master opened on the stored level | 25.8 | 6 | 13 | 1.21 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.11 | 0.51636 | 17.1 | Q, Q_N, master opened on the stored level | 41.1 | Q_N, master opened on the stored level | 24.0 | 5 | 13 | 1.39 ps/ps | 2.2, solved 2.2, ill-conditioned |
| 0.11 | 0.8 | 49.5 | Q, Q_N, master opened on the stored level | 69.7 | Q_N, master opened on the stored level | 20.2 | 5 | 12 | 1.51 ps/ps | 2.3, solved 2.2 |
| 0.11 | 1.263 | 90.7 | Q, Q_N, master opened on the stored level | 106.2 | Q_N, master opened on the stored level | 15.5 | 3 | 7 | 1.8 ps/ps | 2.3 |
| 0.11 | 1.85 | 130.9 | Q, Q_N, master opened on the stored level | 142.7 | Q_N, master opened on the stored level | 11.9 | 3 | 7 | 2.23 ps/ps | 2.1 |
| 0.11 | 2.5074 | 167.2 | Q, Q_N, master opened on the stored level | 177.2 | Q_N, master opened on the stored level | 10.0 | 4 | 7 | 2.56 ps/ps | 2.1 |
| 0.16 | 0.0186 | -112.7 | Q, Q_N, master opened on the stored level | -74.1 | Q_N, master opened on the stored level | 38.6 | 10 | 14 | 0.598 ps/ps | 2.5, solved 2.2 |
| 0.16 | 0.11 | -79.4 | Q, Q_N, master opened on the stored level | -45.3 | Q_N, master opened on the stored level | 34.1 | 4 | 14 | 0.815 ps/ps | 2.4, solved 2.1 |
| 0.16 | 0.23 | -49.8 | Q, Q_N, master opened on the stored level | -19.1 | Q_N, master opened on the stored level | 30.8 | 5 | 13 | 1 ps/ps | 2.3, solved 2.2, ill-conditioned |
| 0.16 | 0.42 | -16.6 | Q, Q_N, master opened on the stored level | 10.1 | Q_N, master opened on the stored level | 26.7 | 5 | 13 | 1.14 ps/ps | 2.5, solved 2.3, ill-conditioned |
| 0.16 | 0.51636 | -3.1 | Q, Q_N, master opened on the stored level | 21.8 | Q_N, master opened on the stored level | 24.9 | 5 | 13 | 1.24 ps/ps | 2.4, solved 2.2, ill-conditioned |
| 0.16 | 0.8 | 29.7 | Q, Q_N, master opened on the stored level | 50.6 | Q_N, master opened on the stored level | 20.9 | 5 | 13 | 1.45 ps/ps | 2.4, solved 2.3 |
| 0.16 | 1.263 | 70.9 | Q, Q_N, master opened on the stored level | 87.1 | Q_N, master opened on the stored level | 16.2 | 4 | 11 | 1.78 ps/ps | 2.3, solved 2.2 |
| 0.16 | 1.85 | 111.4 | Q, Q_N, master opened on the stored level | 124.0 | Q_N, master opened on the stored level | 12.6 | 4 | 6 | 1.96 ps/ps | 2.4 |
| 0.16 | 2.5074 | 148.4 | Q, Q_N, master opened on the stored level | 158.6 | Q_N, master opened on the stored level | 10.2 | 3 | 7 | 2.48 ps/ps | 2.1 |
| 0.23 | 0.0186 | -140.4 | Q, Q_N, master opened on the stored level | -94.2 | Q_N, master opened on the stored level | 46.2 | 8 | 13 | 0.499 ps/ps | 3.0, solved 2.8 |
| 0.23 | 0.11 | -106.5 | Q, Q_N, master opened on the stored level | -67.6 | Q_N, master opened on the stored level | 38.9 | 4 | 14 | 0.692 ps/ps | 2.8, solved 2.6 |
| 0.23 | 0.23 | -76.5 | Q, Q_N, master opened on the stored level | -42.5 | Q_N, master opened on the stored level | 34.1 | 4 | 14 | 0.931 ps/ps | 2.5, solved 2.5, ill-conditioned |
| 0.23 | 0.42 | -42.7 | Q, Q_N, master opened on the stored level | -13.9 | Q_N, master opened on the stored level | 28.8 | 5 | 14 | 1.07 ps/ps | 2.6, solved 2.5, ill-conditioned |
| 0.23 | 0.51636 | -29.1 | Q, Q_N, master opened on the stored level | -2.2 | Q_N, master opened on the stored level | 26.9 | 5 | 13 | 1.14 ps/ps | 2.6, solved 2.5, ill-conditioned |
| 0.23 | 0.8 | 4.1 | Q, Q_N, master opened on the stored level | 26.4 | Q_N, master opened on the stored level | 22.3 | 5 | 13 | 1.33 ps/ps | 2.6, solved 2.5, ill-conditioned |
| 0.23 | 1.263 | 45.6 | Q, Q_N, master opened on the stored level | 62.8 | Q_N, master opened on the stored level | 17.2 | 5 | 13 | 1.65 ps/ps | 2.5, solved 2.4 |
| 0.23 | 1.85 | 86.8 | Q, Q_N, master opened on the stored level | 99.9 | Q_N, master opened on the stored level | 13.2 | 4 | 7 | 2.01 ps/ps | 2.3 |
| 0.23 | 2.5074 | 123.8 | Q, Q_N, master opened on the stored level | 134.6 | Q_N, master opened on the stored level | 10.7 | 4 | 6 | 2.27 ps/ps | 2.3 |
| 0.33 | 0.0186 | -173.5 | Q, Q_N, master opened on the stored level | -116.4 | Q_N, master opened on the stored level | 57.1 | 7 | 15 | 0.343 ps/ps | 4.4, solved 4.0 |
| 0.33 | 0.11 | -139.5 | Q, Q_N, master opened on the stored level | -93.8 | Q_N, master opened on the stored level | 45.8 | 4 | 14 | 0.558 ps/ps | 3.4, solved 3.2 |
| 0.33 | 0.23 | -109.2 | Q, Q_N, master opened on the stored level | -70.2 | Q_N, master opened on the stored level | 39.0 | 4 | 14 | 0.721 ps/ps | 3.2, solved 3.0 |
| 0.33 | 0.42 | -75.5 | Q, Q_N, master opened on the stored level | -42.6 | Q_N, master opened on the stored level | 32.8 | 4 | 14 | 0.914 ps/ps | 3.1, solved 2.9, ill-conditioned |
| 0.33 | 0.51636 | -62.0 | Q, Q_N, master opened on the stored level | -31.2 | Q_N, master opened on the stored level | 30.7 | 5 | 13 | 0.969 ps/ps | 3.1, solved 2.9, ill-conditioned |
| 0.33 | 0.8 | -28.5 | Q, Q_N, master opened on the stored level | -3.3 | Q_N, master opened on the stored level | 25.2 | 5 | 14 | 1.17 ps/ps | 3.0, solved 2.7, ill-conditioned |
| 0.33 | 1.263 | 13.4 | Q, Q_N, master opened on the stored level | 32.6 | Q_N, master opened on the stored level | 19.3 | 5 | 14 | 1.41 ps/ps | 2.9, solved 2.5, ill-conditioned |
| 0.33 | 1.85 | 54.7 | Q, Q_N, master opened on the stored level | 69.6 | Q_N, master opened on the stored level | 14.9 | 5 | 13 | 1.71 ps/ps | 2.8, solved 2.5 |
| 0.33 | 2.5074 | 92.4 | Q, Q_N, master opened on the stored level | 104.4 | Q_N, master opened on the stored level | 12.0 | 4 | 7 | 2.06 ps/ps | 2.6 |
| 0.42 | 0.0186 | -199.1 | Q, Q_N, master opened on the stored level | -131.7 | Q_N, master opened on the stored level | 67.4 | 6 | 13 | 0.267 ps/ps | 5.6, solved 5.1 |
| 0.42 | 0.11 | -165.2 | Q, Q_N, master opened on the stored level | -113.3 | Q_N, master opened on the stored level | 51.9 | 3 | 14 | 0.48 ps/ps | 4.0, solved 3.8 |
| 0.42 | 0.23 | -134.9 | Q, Q_N, master opened on the stored level | -91.5 | Q_N, master opened on the stored level | 43.4 | 4 | 14 | 0.634 ps/ps | 3.7, solved 3.4 |
| 0.42 | 0.42 | -101.1 | Q, Q_N, master opened on the stored level | -64.9 | Q_N, master opened on the stored level | 36.2 | 4 | 14 | 0.784 ps/ps | 3.6, solved 3.2 |
| 0.42 | 0.51636 | -87.4 | Q, Q_N, master opened on the stored level | -53.8 | Q_N, master opened on the stored level | 33.6 | 4 | 13 | 0.86 ps/ps | 3.5, solved 3.2, ill-conditioned |
| 0.42 | 0.8 | -53.9 | Q, Q_N, master opened on the stored level | -26.5 | Q_N, master opened on the stored level | 27.4 | 4 | 14 | 1.05 ps/ps | 3.3, solved 3.0, ill-conditioned |
| 0.42 | 1.263 | -11.9 | Q, Q_N, master opened on the stored level | 9.2 | Q_N, master opened on the stored level | 21.0 | 5 | 13 | 1.3 ps/ps | 3.2, solved 2.9, ill-conditioned |
| 0.42 | 1.85 | 29.6 | Q, Q_N, master opened on the stored level | 45.8 | Q_N, master opened on the stored level | 16.2 | 5 | 13 | 1.59 ps/ps | 3.0, solved 2.6, ill-conditioned |
| 0.42 | 2.5074 | 67.7 | Q, Q_N, master opened on the stored level | 80.5 | Q_N, master opened on the stored level | 12.8 | 4 | 13 | 1.92 ps/ps | 2.8, solved 2.5 |
| 0.51636 | 0.0186 | -222.9 | Q, Q_N, master opened on the stored level | -145.9 | Q_N, master opened on the stored level | 77.1 | 5 | 14 | 0.229 ps/ps | 6.6, solved 5.8 |
| 0.51636 | 0.11 | -189.4 | Q, Q_N, master opened on the stored level | -131.4 | Q_N, master opened on the stored level | 58.0 | 4 | 14 | 0.406 ps/ps | 4.7, solved 4.3 |
| 0.51636 | 0.23 | -159.1 | Q, Q_N, master opened on the stored level | -111.6 | Q_N, master opened on the stored level | 47.5 | 3 | 14 | 0.562 ps/ps | 4.2, solved 3.9 |
| 0.51636 | 0.42 | -125.7 | Q, Q_N, master opened on the stored level | -86.0 | Q_N, master opened on the stored level | 39.7 | 4 | 13 | 0.722 ps/ps | 3.9, solved 3.7 |
| 0.51636 | 0.51636 | -112.0 | Q, Q_N, master opened on the stored level | -75.3 | Q_N, master opened on the stored level | 36.7 | 3 | 13 | 0.782 ps/ps | 3.8, solved 3.6 |
| 0.51636 | 0.8 | -78.5 | Q, Q_N, master opened on the stored level | -48.6 | Q_N, master opened on the stored level | 29.9 | 4 | 13 | 1.01 ps/ps | 3.5, solved 3.4, ill-conditioned |
| 0.51636 | 1.263 | -36.2 | Q, Q_N, master opened on the stored level | -13.7 | Q_N, master opened on the stored level | 22.6 | 5 | 14 | 1.19 ps/ps | 3.5, solved 3.0, ill-conditioned |
| 0.51636 | 1.85 | 5.5 | Q, Q_N, master opened on the stored level | 22.8 | Q_N, master opened on the stored level | 17.3 | 5 | 13 | 1.53 ps/ps | 3.1, solved 2.8, ill-conditioned |
| 0.51636 | 2.5074 | 43.4 | Q, Q_N, master opened on the stored level | 57.2 | Q_N, master opened on the stored level | 13.8 | 5 | 13 | 1.86 ps/ps | 2.8, solved 2.5 |
| 0.8 | 0.0186 | -282.2 | Q, Q_N, master opened on the stored level | -177.6 | Q_N, master opened on the stored level | 104.6 | 4 | 15 | 0.172 ps/ps | 8.7, solved 7.9 |
| 0.8 | 0.11 | -248.7 | Q, Q_N, master opened on the stored level | -173.2 | Q_N, master opened on the stored level | 75.6 | 4 | 14 | 0.281 ps/ps | 6.8, solved 6.1 |
| 0.8 | 0.23 | -219.5 | Q, Q_N, master opened on the stored level | -159.6 | Q_N, master opened on the stored level | 59.9 | 5 | 14 | 0.432 ps/ps | 5.4, solved 5.1 |
| 0.8 | 0.42 | -186.1 | Q, Q_N, master opened on the stored level | -138.1 | Q_N, master opened on the stored level | 48.0 | 3 | 14 | 0.57 ps/ps | 4.9, solved 4.6 |
| 0.8 | 0.51636 | -172.4 | Q, Q_N, master opened on the stored level | -128.3 | Q_N, master opened on the stored level | 44.1 | 3 | 13 | 0.647 ps/ps | 4.6, solved 4.6 |
| 0.8 | 0.8 | -138.9 | Q, Q_N, master opened on the stored level | -103.8 | Q_N, master opened on the stored level | 35.1 | 3 | 14 | 0.802 ps/ps | 4.3, solved 4.1 |
| 0.8 | 1.263 | -97.1 | Q, Q_N, master opened on the stored level | -70.6 | Q_N, master opened on the stored level | 26.5 | 5 | 14 | 0.965 ps/ps | 4.3, solved 3.6, ill-conditioned |
| 0.8 | 1.85 | -55.4 | Q, Q_N, master opened on the stored level | -35.3 | Q_N, master opened on the stored level | 20.1 | 4 | 14 | 1.31 ps/ps | 3.6, solved 3.2, ill-conditioned |
| 0.8 | 2.5074 | -17.1 | Q, Q_N, master opened on the stored level | -1.3 | Q_N, master opened on the stored level | 15.8 | 5 | 14 | 1.45 ps/ps | 3.6, solved 2.8, ill-conditioned |
| 1.263 | 0.0186 | -355.0 | Q, Q_N, master opened on the stored level | -215.3 | Q_N, master opened on the stored level | 139.8 | 6 | 15 | 0.132 ps/ps | 11.4, solved 10.1 |
| 1.263 | 0.11 | -323.2 | Q, Q_N, master opened on the stored level | -221.6 | Q_N, master opened on the stored level | 101.5 | 5 | 14 | 0.182 ps/ps | 10.6, solved 8.8 |
| 1.263 | 0.23 | -294.0 | Q, Q_N, master opened on the stored level | -218.1 | Q_N, master opened on the stored level | 75.9 | 3 | 14 | 0.337 ps/ps | 6.9, solved 6.9 |
| 1.263 | 0.42 | -263.1 | Q, Q_N, master opened on the stored level | -202.3 | Q_N, master opened on the stored level | 60.9 | 5 | 13 | 0.449 ps/ps | 6.3, solved 6.4 |
| 1.263 | 0.51636 | -249.4 | Q, Q_N, master opened on the stored level | -194.7 | Q_N, master opened on the stored level | 54.7 | 3 | 13 | 0.514 ps/ps | 5.8, solved 6.0 |
| 1.263 | 0.8 | -217.0 | Q, Q_N, master opened on the stored level | -173.7 | Q_N, master opened on the stored level | 43.3 | 5 | 13 | 0.654 ps/ps | 5.3, solved 5.5 |
| 1.263 | 1.263 | -175.2 | Q, Q_N, master opened on the stored level | -143.7 | Q_N, master opened on the stored level | 31.5 | 3 | 13 | 0.845 ps/ps | 4.9, solved 4.8 |
| 1.263 | 1.85 | -134.2 | Q, Q_N, master opened on the stored level | -110.6 | Q_N, master opened on the stored level | 23.6 | 5 | 13 | 1.09 ps/ps | 4.4, solved 4.1 |
| 1.263 | 2.5074 | -96.2 | Q, Q_N, master opened on the stored level | -77.8 | Q_N, master opened on the stored level | 18.4 | 4 | 13 | 1.39 ps/ps | 3.8, solved 3.4 |
| 1.85 | 0.0186 | -427.9 | Q, Q_N, master opened on the stored level | -250.7 | Q_N, master opened on the stored level | 177.3 | 4 | 15 | 0.116 ps/ps | 12.9, solved 12.5 |
| 1.85 | 0.11 | -396.1 | Q, Q_N, master opened on the stored level | -266.1 | Q_N, master opened on the stored level | 129.9 | 3 | 14 | 0.13 ps/ps | 14.7, solved 11.8 |
| 1.85 | 0.23 | -370.5 | Q, Q_N, master opened on the stored level | -273.8 | Q_N, master opened on the stored level | 96.7 | 5 | 14 | 0.244 ps/ps | 9.6, solved 8.8 |
| 1.85 | 0.42 | -339.7 | Q, Q_N, master opened on the stored level | -266.0 | Q_N, master opened on the stored level | 73.7 | 3 | 14 | 0.373 ps/ps | 7.5, solved 7.4 |
| 1.85 | 0.51636 | -326.8 | Q, Q_N, master opened on the stored level | -260.3 | Q_N, master opened on the stored level | 66.5 | 4 | 12 | 0.417 ps/ps | 7.2, solved 6.9 |
| 1.85 | 0.8 | -295.1 | Q, Q_N, master opened on the stored level | -243.7 | Q_N, master opened on the stored level | 51.4 | 4 | 12 | 0.547 ps/ps | 6.4, solved 6.3 |
| 1.85 | 1.263 | -254.6 | Q, Q_N, master opened on the stored level | -217.9 | Q_N, master opened on the stored level | 36.7 | 5 | 12 | 0.717 ps/ps | 5.7, solved 5.4 |
| 1.85 | 1.85 | -213.6 | Q, Q_N, master opened on the stored level | -187.3 | Q_N, master opened on the stored level | 26.2 | 3 | 12 | 0.98 ps/ps | 4.8, solved 4.5 |
| 1.85 | 2.5074 | -176.4 | Q, Q_N, master opened on the stored level | -156.3 | Q_N, master opened on the stored level | 20.1 | 5 | 12 | 1.28 ps/ps | 4.1, solved 3.7 |
| 2.5074 | 0.0186 | -493.8 | Q, Q_N, master opened on the stored level | -281.6 | Q_N, master opened on the stored level | 212.2 | 4 | 13 | 0.103 ps/ps | 14.6, solved 14.6, ill-conditioned |
| 2.5074 | 0.11 | -464.3 | Q, Q_N, master opened on the stored level | -304.8 | Q_N, master opened on the stored level | 159.5 | 5 | 14 | 0.112 ps/ps | 17.1, solved 14.3 |
| 2.5074 | 0.23 | -438.8 | Q, Q_N, master opened on the stored level | -322.9 | Q_N, master opened on the stored level | 115.8 | 3 | 14 | 0.194 ps/ps | 12.1, solved 10.8 |
| 2.5074 | 0.42 | -410.0 | Q, Q_N, master opened on the stored level | -322.9 | Q_N, master opened on the stored level | 87.1 | 5 | 14 | 0.309 ps/ps | 9.1, solved 8.8 |
| 2.5074 | 0.51636 | -397.1 | Q, Q_N, master opened on the stored level | -319.3 | Q_N, master opened on the stored level | 77.8 | 4 | 12 | 0.354 ps/ps | 8.5, solved 8.3 |
| 2.5074 | 0.8 | -367.2 | Q, Q_N, master opened on the stored level | -307.6 | Q_N, master opened on the stored level | 59.7 | 5 | 7 | 0.476 ps/ps | 7.3 |
| 2.5074 | 1.263 | -327.5 | Q, Q_N, master opened on the stored level | -286.1 | Q_N, master opened on the stored level | 41.4 | 4 | 7 | 0.654 ps/ps | 6.3 |
| 2.5074 | 1.85 | -287.9 | Q, Q_N, master opened on the stored level | -258.7 | Q_N, master opened on the stored level | 29.2 | 5 | 7 | 0.895 ps/ps | 5.3 |
| 2.5074 | 2.5074 | -252.0 | Q, Q_N, master opened on the stored level | -229.3 | Q_N, master opened on the stored level | 22.7 | 5 | 7 | 1.12 ps/ps | 4.7 |

25 of 99 entries are ill-conditioned: the margin moves by more than its accuracy bound for a 1% move of its limit.

## Minimum pulse width of CLK high

The written width is the widest of the side states. A slew-limited width is a pulse with no flat top, which still changes the stored state.

| CLK slew (ns) | stored 0 (ps) | stored 1 (ps) | written (ps) | bound by | runs |
|---|---|---|---|---|---|
| 0.0186 | 108.4 | 65.8 | 108.4 | stored 0 | 23 |
| 0.05 | 113.4 | 83.3 slew-limited | 113.4 | stored 0 | 11 |
| 0.06 | 116.2 | 100.0 slew-limited | 116.2 | stored 0 | 11 |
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
| 0.0186 | 107.4 | 127.5 | 127.5 | stored 1 | 22 |
| 0.05 | 112.0 | 126.8 | 126.8 | stored 1 | 19 |
| 0.06 | 115.5 | 127.2 | 127.2 | stored 1 | 20 |
| 0.075 | 125.0 slew-limited | 129.3 | 129.3 | stored 1 | 11 |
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
| 0.0186 | 89.3 | 98.9 | 98.9 | CLK high | 22 |
| 0.05 | 101.4 | 122.6 | 122.6 | CLK high | 20 |
| 0.06 | 107.4 | 130.7 | 130.7 | CLK high | 20 |
| 0.075 | 125.0 slew-limited | 143.4 | 143.4 | CLK high | 10 |
| 0.085 | 141.7 slew-limited | 151.2 | 151.2 | CLK high | 10 |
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
| recovery rise RESET_B | 40 | 0 | 0 | 5.1 at (4, 0) |
| removal rise RESET_B | 42 | 0 | 0 | 0.0 at (4, 5) |
| setup rise D | 63 | 4 | 0 | 6.2 at (6, 0) |
| setup fall D | 72 | 18 | 2 | 4.7 at (7, 0) |
| hold rise D | 70 | 51 | 17 | 14.8 at (9, 1) |
| hold fall D | 99 | 83 | 25 | 14.6 at (10, 0) |

| table | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery rise RESET_B | 40 | 8.4 | 10.0 |
| removal rise RESET_B | 42 | 8.1 | 0.3 |
| setup rise D | 63 | 5.9 | 7.5 |
| setup fall D | 72 | 5.3 | 8.2 |
| hold rise D | 70 | 5.3 | 11.8 |
| hold fall D | 99 | 4.9 | 12.5 |
| pulse high CLK | 22 | 2.8 | |
| pulse low CLK | 22 | 3.9 | |
| pulse low RESET_B | 22 | 4.3 | |

| kind | runs per entry |
|---|---|
| recovery | 18.4 |
| removal | 8.4 |
| setup | 13.4 |
| hold | 17.3 |
| all | 15.1 |
| min pulse width | 7.3 |
| CPU seconds per run | 0.64 |

The run made 912 ngspice runs in 304 processes (5284 more came from the cache, and 0 cache entries could not be read and were rerun) in 11.0 CPU minutes on 7 workers. The results use the records of 6196 ngspice runs in 66.2 CPU minutes: 5284 in 55.2 CPU minutes of run tt-20261222T225047Z and 912 in 11.0 CPU minutes of run tt-20261222T230323Z.
