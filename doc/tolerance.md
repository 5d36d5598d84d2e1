# Simulator tolerance and the ring periods

Written by `make tolerance-record` from benches/tolerance.sp: both rings of the extracted core, with the schematic reference, launched together at fixed codes and run for 120 ns, once for each simulator setting. ngspice 45 keeps one tolerance through a whole transient, so each setting is its own run. The KLU solver is used throughout, as in every deck that runs the rings.

Each ring's period over cycles 1 to 19 and over cycles 20 to 50 is compared with the reference, setting 1. A setting holds when all four periods are within 0.02% of it. The step is the slow period less the fast one, and its error is given in ps. Setting 5 is the second reference, and settings 10 and 11 check the reference itself with a tighter reltol and a tighter bound. A default bound is the print step, 100 ps. CPU seconds are ngspice's own analysis time for the run, taken while other jobs shared the machine, so the time points are the steadier measure of cost.

## tt, trim code 12, ratio code 16

Reference at tt: slow ring 2023.582 ps and fast ring 1921.329 ps over cycles 1 to 19, step 102.253 ps. Over cycles 20 to 50: 2026.803, 1924.826 and 101.977 ps.
Worst period against the reference: setting 5 0.0026%, setting 10 0.0025%, setting 11 0.0046%.

| Setting | trtol | reltol | Bound | Used by | Slow 1-19 (%) | Fast 1-19 (%) | Step 1-19 (ps) | Slow 20-50 (%) | Fast 20-50 (%) | Step 20-50 (ps) | Worst (%) | Within 0.02% | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 1e-05 | 10 ps | reference | +0.0000 | +0.0000 | +0.000 | +0.0000 | +0.0000 | +0.000 | 0.0000 | yes | 13296 | 70.7 |
| 2 | 1 | 0.001 | 1 ns | convert, block currents | -0.0217 | -0.0240 | +0.023 | -0.0275 | -0.0277 | -0.025 | 0.0277 | no | 3981 | 32.8 |
| 3 | 1 | 0.002 | 1 ns | candidate | -0.0645 | -0.0176 | -0.968 | -0.0375 | -0.0499 | +0.201 | 0.0645 | no | 2908 | 26.0 |
| 4 | 7 | 0.0001 | 40 ps | step bench, step search | -0.0208 | -0.0186 | -0.063 | -0.0216 | -0.0131 | -0.185 | 0.0216 | no | 4692 | 33.7 |
| 5 | 7 | 0.0001 | 10 ps | step bench, ring pulling | -0.0004 | -0.0025 | +0.039 | -0.0006 | -0.0026 | +0.039 | 0.0026 | yes | 12020 | 53.7 |
| 6 | 7 | 0.0001 | 1 ns | edges and sweep conversions | -0.0166 | -0.0153 | -0.043 | -0.0209 | -0.0089 | -0.251 | 0.0209 | no | 4684 | 31.6 |
| 7 | 7 | 0.001 | default | step bench, period search | -0.2082 | -0.0404 | -3.437 | -0.1984 | -0.3890 | +3.467 | 0.3890 | no | 1513 | 12.1 |
| 8 | 1 | 0.001 | 40 ps | candidate | -0.0220 | -0.0364 | +0.256 | -0.0253 | -0.0325 | +0.112 | 0.0364 | no | 4033 | 23.3 |
| 9 | 1 | 0.002 | 40 ps | candidate | -0.0383 | -0.0689 | +0.548 | -0.0382 | -0.0664 | +0.504 | 0.0689 | no | 3224 | 17.3 |
| 10 | 7 | 1e-06 | 10 ps | reference check | +0.0025 | +0.0019 | +0.015 | +0.0025 | +0.0020 | +0.012 | 0.0025 | yes | 25702 | 127.8 |
| 11 | 7 | 1e-05 | 2 ps | reference check | +0.0046 | +0.0027 | +0.042 | +0.0045 | +0.0026 | +0.041 | 0.0046 | yes | 60024 | 228.7 |
| 12 | 1 | 0.0001 | 1 ns | candidate | -0.0087 | -0.0045 | -0.089 | -0.0086 | -0.0034 | -0.109 | 0.0087 | yes | 9959 | 53.9 |
| 13 | 1 | 0.0001 | 40 ps | candidate | -0.0085 | -0.0044 | -0.086 | -0.0089 | -0.0037 | -0.109 | 0.0089 | yes | 9999 | 59.5 |
| 14 | 7 | 0.0001 | 20 ps | candidate | -0.0123 | -0.0183 | +0.103 | -0.0130 | -0.0174 | +0.072 | 0.0183 | yes | 6081 | 26.9 |
| 15 | 1 | 0.0005 | 1 ns | candidate | -0.0173 | -0.0132 | -0.097 | -0.0206 | -0.0099 | -0.227 | 0.0206 | no | 5346 | 33.1 |
| 16 | 1 | 0.0003 | 1 ns | candidate | -0.0162 | -0.0106 | -0.124 | -0.0175 | -0.0097 | -0.168 | 0.0175 | yes | 6552 | 45.3 |
| 17 | 7 | 3e-05 | 1 ns | candidate | -0.0155 | -0.0099 | -0.124 | -0.0150 | -0.0082 | -0.146 | 0.0155 | yes | 7519 | 52.6 |
| 18 | 1 | 0.0002 | 1 ns | candidate | -0.0148 | -0.0098 | -0.113 | -0.0150 | -0.0077 | -0.157 | 0.0150 | yes | 7641 | 47.5 |

## ss_cold, trim code 25, ratio code 16

Reference at ss_cold: slow ring 1987.095 ps and fast ring 1886.033 ps over cycles 1 to 19, step 101.062 ps. Over cycles 20 to 50: 1995.315, 1895.167 and 100.148 ps.
Worst period against the reference: setting 5 0.0172%, setting 10 0.0062%, setting 11 0.0077%.

| Setting | trtol | reltol | Bound | Used by | Slow 1-19 (%) | Fast 1-19 (%) | Step 1-19 (ps) | Slow 20-50 (%) | Fast 20-50 (%) | Step 20-50 (ps) | Worst (%) | Within 0.02% | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 1e-05 | 10 ps | reference | +0.0000 | +0.0000 | +0.000 | +0.0000 | +0.0000 | +0.000 | 0.0000 | yes | 14412 | 83.3 |
| 2 | 1 | 0.001 | 1 ns | convert, block currents | -0.0050 | +0.0306 | -0.676 | +0.0048 | +0.0317 | -0.505 | 0.0317 | no | 4768 | 40.4 |
| 3 | 1 | 0.002 | 1 ns | candidate | -0.0026 | -0.0470 | +0.835 | -0.0295 | +0.0381 | -1.311 | 0.0470 | no | 3458 | 27.6 |
| 4 | 7 | 0.0001 | 40 ps | step bench, step search | +0.0076 | +0.0413 | -0.628 | -0.0027 | +0.0288 | -0.599 | 0.0413 | no | 5571 | 41.6 |
| 5 | 7 | 0.0001 | 10 ps | step bench, ring pulling | -0.0039 | -0.0164 | +0.232 | -0.0045 | -0.0172 | +0.236 | 0.0172 | yes | 12022 | 54.3 |
| 6 | 7 | 0.0001 | 1 ns | edges and sweep conversions | -0.0068 | +0.0323 | -0.744 | -0.0057 | +0.0330 | -0.738 | 0.0330 | no | 5560 | 37.1 |
| 7 | 7 | 0.001 | default | step bench, period search | -0.2486 | +0.0488 | -5.859 | -0.2401 | -0.1561 | -1.833 | 0.2486 | no | 1785 | 13.7 |
| 8 | 1 | 0.001 | 40 ps | candidate | +0.0029 | +0.0511 | -0.905 | -0.0132 | +0.0149 | -0.545 | 0.0511 | no | 4783 | 28.5 |
| 9 | 1 | 0.002 | 40 ps | candidate | -0.0629 | -0.1413 | +1.414 | -0.1207 | -0.1107 | -0.310 | 0.1413 | no | 3564 | 20.0 |
| 10 | 7 | 1e-06 | 10 ps | reference check | +0.0062 | -0.0032 | +0.184 | +0.0059 | -0.0036 | +0.185 | 0.0062 | yes | 29477 | 169.4 |
| 11 | 7 | 1e-05 | 2 ps | reference check | +0.0077 | -0.0043 | +0.233 | +0.0072 | -0.0047 | +0.233 | 0.0077 | yes | 60020 | 241.3 |
| 12 | 1 | 0.0001 | 1 ns | candidate | -0.0074 | +0.0015 | -0.174 | -0.0076 | +0.0026 | -0.201 | 0.0076 | yes | 11998 | 75.6 |
| 13 | 1 | 0.0001 | 40 ps | candidate | -0.0071 | +0.0021 | -0.181 | -0.0077 | +0.0022 | -0.196 | 0.0077 | yes | 12029 | 83.0 |
| 14 | 7 | 0.0001 | 20 ps | candidate | -0.0390 | -0.0421 | +0.018 | -0.0393 | -0.0396 | -0.034 | 0.0421 | no | 6282 | 35.6 |
| 15 | 1 | 0.0005 | 1 ns | candidate | -0.0143 | +0.0215 | -0.689 | -0.0136 | +0.0263 | -0.770 | 0.0263 | no | 6422 | 45.9 |
| 16 | 1 | 0.0003 | 1 ns | candidate | -0.0150 | +0.0143 | -0.568 | -0.0133 | +0.0132 | -0.515 | 0.0150 | yes | 7862 | 48.7 |
| 17 | 7 | 3e-05 | 1 ns | candidate | -0.0148 | +0.0068 | -0.422 | -0.0142 | +0.0055 | -0.387 | 0.0148 | yes | 9084 | 53.6 |
| 18 | 1 | 0.0002 | 1 ns | candidate | -0.0138 | +0.0083 | -0.431 | -0.0143 | +0.0048 | -0.377 | 0.0143 | yes | 9246 | 49.2 |
