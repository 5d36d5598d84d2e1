# Trim reach under mismatch

The own rows trim_margin_code (codes 2 to 29) and trim_margin_period (1.95 to 2.05 ns) take 10 fixed-seed mismatch samples of the step bench at ss_cold and ff_hot. The step bench applies the trim logic's count rule (N_keep = 161) to the periods it measures.

## Attempt 1: fixed part of 22 units, schematic

The DAC went from Iout = Iu (32 + code) to Iu (22 + code), and the reference's unit current rose by 13/11 x 16/15. Runs: `signoff sim signoff/hopvernier.toml step --corner ss_cold --samples 10` and the same at ff_hot, on the schematic core without wire loads, before the drawn core existed. The ss_cold run came before the last headroom change (vc diode 1/2.5 um, the reference's cascode-bias diode 2/4 um); the ff_hot run came after it.

| Corner | Nominal code | Codes, 10 samples | Periods, 10 samples (ns) |
|---|---|---|---|
| ss_cold | 24 | 23 to 27 | 1.978 to 2.009 |
| ff_hot | 4 | 3 to 5 | 1.977 to 2.040 |

Both rows are met, with one code to spare at ff_hot and two at ss_cold against the rows' own ends. The nominal codes were left low on purpose, because the drawn rings' extra capacitance slows both rings and moves every code up.
