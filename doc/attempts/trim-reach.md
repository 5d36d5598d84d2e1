# Trim reach under mismatch

The own rows trim_margin_code (codes 2 to 29) and trim_margin_period (1.95 to 2.05 ns) take 10 fixed-seed mismatch samples of the step bench at ss_cold and ff_hot. The step bench applies the trim logic's count rule (N_keep = 161) to the periods it measures.

## Attempt 1: fixed part of 22 units, schematic

The DAC went from Iout = Iu (32 + code) to Iu (22 + code), and the reference's unit current rose by 13/11 x 16/15. Runs: `signoff sim signoff/hopvernier.toml step --corner ss_cold --samples 10` and the same at ff_hot, on the schematic core without wire loads, before the drawn core existed. The ss_cold run came before the last headroom change (vc diode 1/2.5 um, the reference's cascode-bias diode 2/4 um); the ff_hot run came after it.

| Corner | Nominal code | Codes, 10 samples | Periods, 10 samples (ns) |
|---|---|---|---|
| ss_cold | 24 | 23 to 27 | 1.978 to 2.009 |
| ff_hot | 4 | 3 to 5 | 1.977 to 2.040 |

Both rows are met, with one code to spare at ff_hot and two at ss_cold against the rows' own ends. The nominal codes were left low on purpose, because the drawn rings' extra capacitance slows both rings and moves every code up.

## Attempt 2: drawn core, extracted

The drawn ring nodes carry about 16 fF of wiring each, and the first drawn ring (19 um switches) ran 29% slower than its schematic, so ss_cold ran out of codes (code 31, 2.28 ns, with the schematic reference). The ring's switches went to 14.5 um, its output buffers got a second sink so that the first buffer node still falls within the high phase at ss_cold, and the unit current rose by another 3.8% (9 copies over a 10-unit sum diode). Runs: the same two commands, with the extracted core.

| Corner | Nominal code | Codes, 10 samples | Periods, 10 samples (ns) |
|---|---|---|---|
| ss_cold | 25 | 24 to 29 | 1.976 to 2.004 |
| ff_hot | 5 | 4 to 6 | 1.975 to 2.033 |

Both rows are met, but ss_cold reaches code 29, the row's own end, while ff_hot keeps two codes above its end.

## Attempt 3: unit current up 1.85%, extracted core

The sum mirror now has 11 copies over a 12-unit sum diode, which moves every code down by one to two, to balance the two ends. Runs: the same two commands, with the extracted core.

| Corner | Nominal code | Codes, 10 samples | Periods, 10 samples (ns) |
|---|---|---|---|
| ss_cold | 24 | 23 to 27 | 1.982 to 2.011 |
| ff_hot | 4 | 4 to 5 | 1.976 to 2.033 |

Both rows are met with two codes to spare at each end. This is the design that lands.
