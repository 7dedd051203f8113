# Delay grid of sg13g2_dfrbp_1 at tt

The table lookup was compared with ngspice at the centre of every cell of the delay grid, using the tables of run tt-20261220T191520Z. The bound is 5% or 2 ps, whichever is larger. The study made 96 ngspice runs, and 0 of 576 points were beyond the bound.

Slew index (ns): 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074. Load index (pF): 0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3.

| table | worst point (ns, pF) | ngspice (ps) | lookup (ps) | error | in bounds |
|---|---|---|---|---|---|
| Q clear fall delay | 1.885, 0.0038 | 671.52 | 662.54 | -1.3% | 0.27 |
| Q clear fall transition | 0.0576, 0.0038 | 24.93 | 25.21 | +1.1% | 0.14 |
| Q rising_edge fall delay | 0.9519, 0.0038 | 357.60 | 353.11 | -1.3% | 0.25 |
| Q rising_edge fall transition | 0.2517, 0.0038 | 22.72 | 22.98 | +1.1% | 0.13 |
| Q rising_edge rise delay | 1.885, 0.0038 | 488.03 | 482.05 | -1.2% | 0.24 |
| Q rising_edge rise transition | 0.1353, 0.0038 | 28.03 | 28.71 | +2.4% | 0.34 |
| Q_N clear rise delay | 1.885, 0.0038 | 639.30 | 629.21 | -1.6% | 0.32 |
| Q_N clear rise transition | 0.9519, 0.0038 | 50.81 | 49.61 | -2.4% | 0.47 |
| Q_N rising_edge fall delay | 1.885, 0.0038 | 449.90 | 442.43 | -1.7% | 0.33 |
| Q_N rising_edge fall transition | 0.1353, 0.0038 | 44.96 | 43.86 | -2.5% | 0.49 |
| Q_N rising_edge rise delay | 0.9519, 0.0038 | 325.80 | 320.83 | -1.5% | 0.31 |
| Q_N rising_edge rise transition | 0.1353, 0.0038 | 37.78 | 37.17 | -1.6% | 0.31 |
