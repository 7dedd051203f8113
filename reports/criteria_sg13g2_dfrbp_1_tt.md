# Recovery and removal of sg13g2_dfrbp_1 at tt

Run tt-20261221T005954Z: tt, 1.2 V, 25 C, tau 180.9 ps. Pass-fail is every output ending at the captured data (recovery) or at the reset level (removal). The margin criterion, which the Liberty tables carry, allows each output a clock-to-output pushout of 10% over its own relaxed delay (recovery) and a glitch of 10% of VDD (removal). Values are in ps, with the outputs that fail at the failing end of each final bracket (the ones that bound the entry) and the ngspice runs of each search.

## Recovery of RESET_B to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | 99.5 | Q, Q_N | 133.8 | Q_N | 34.3 | 15 | 9 |
| 0.0186 | 0.51636 | 40.8 | Q, Q_N | 56.0 | Q_N | 15.2 | 10 | 9 |
| 0.0186 | 1.263 | 5.1 | Q, Q_N | 14.0 | Q_N | 8.8 | 10 | 9 |
| 0.0186 | 2.5074 | -32.7 | Q, Q_N | -28.8 | Q_N | 3.9 | 10 | 9 |
| 0.51636 | 0.0186 | 247.2 | Q, Q_N | 286.8 | Q_N | 39.6 | 11 | 7 |
| 0.51636 | 0.51636 | 182.9 | Q, Q_N | 201.3 | Q_N | 18.4 | 9 | 8 |
| 0.51636 | 1.263 | 144.7 | Q, Q_N | 155.3 | Q_N | 10.6 | 9 | 8 |
| 0.51636 | 2.5074 | 106.9 | Q, Q_N | 111.5 | Q_N | 4.6 | 10 | 9 |
| 1.263 | 0.0186 | 378.7 | Q, Q_N | 433.8 | Q_N | 55.1 | 10 | 9 |
| 1.263 | 0.51636 | 309.4 | Q, Q_N | 336.3 | Q_N | 26.9 | 8 | 7 |
| 1.263 | 1.263 | 270.5 | Q, Q_N | 286.1 | Q_N | 15.5 | 9 | 7 |
| 1.263 | 2.5074 | 229.5 | Q, Q_N | 236.6 | Q_N | 7.1 | 9 | 7 |
| 2.5074 | 0.0186 | 535.5 | Q, Q_N | 617.5 | Q_N | 82.0 | 10 | 8 |
| 2.5074 | 0.51636 | 466.3 | Q, Q_N | 505.9 | Q_N | 39.6 | 8 | 7 |
| 2.5074 | 1.263 | 426.7 | Q, Q_N | 449.3 | Q_N | 22.6 | 8 | 7 |
| 2.5074 | 2.5074 | 387.1 | Q, Q_N | 397.0 | Q_N | 9.9 | 8 | 7 |

## Removal of RESET_B to CLK

| RESET_B slew (ns) | CLK slew (ns) | pass-fail | bound by | margin | bound by | difference | runs pass-fail | runs margin |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | 0.0186 | -99.1 | Q, Q_N | -99.1 | Q, Q_N | 0.0 | 15 | 0 |
| 0.0186 | 0.51636 | -40.5 | Q, Q_N | -40.5 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 1.263 | -4.8 | Q, Q_N | -4.8 | Q, Q_N | 0.0 | 10 | 0 |
| 0.0186 | 2.5074 | 33.0 | Q, Q_N | 33.0 | Q, Q_N | 0.0 | 10 | 0 |
| 0.51636 | 0.0186 | -246.1 | Q, Q_N | -246.1 | Q, Q_N | 0.0 | 11 | 0 |
| 0.51636 | 0.51636 | -182.5 | Q, Q_N | -182.5 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 1.263 | -144.4 | Q, Q_N | -144.4 | Q, Q_N | 0.0 | 9 | 0 |
| 0.51636 | 2.5074 | -106.5 | Q, Q_N | -106.5 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.0186 | -377.6 | Q, Q_N | -377.6 | Q, Q_N | 0.0 | 10 | 0 |
| 1.263 | 0.51636 | -308.3 | Q, Q_N | -308.3 | Q, Q_N | 0.0 | 8 | 0 |
| 1.263 | 1.263 | -269.4 | Q, Q_N | -269.4 | Q, Q_N | 0.0 | 9 | 0 |
| 1.263 | 2.5074 | -228.5 | Q, Q_N | -228.5 | Q, Q_N | 0.0 | 9 | 0 |
| 2.5074 | 0.0186 | -534.5 | Q, Q_N | -534.5 | Q, Q_N | 0.0 | 10 | 0 |
| 2.5074 | 0.51636 | -465.2 | Q, Q_N | -465.2 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 1.263 | -425.6 | Q, Q_N | -425.6 | Q, Q_N | 0.0 | 8 | 0 |
| 2.5074 | 2.5074 | -384.6 | Q, Q_N | -384.6 | Q, Q_N | 0.0 | 8 | 0 |

| timing type | entries | runs pass-fail, mean | runs margin, mean |
|---|---|---|---|
| recovery | 16 | 9.6 | 7.9 |
| removal | 16 | 9.6 | 0.0 |

The run made 561 ngspice runs (3 more came from the cache, and 0 cache entries could not be read and were rerun) in 11.6 CPU minutes on 6 workers.
