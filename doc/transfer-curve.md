# Transfer curve

The transfer curve is the code of the whole circuit against Tin, from 0 to 2.00 ns in 20 ps steps (101 intervals), with the core extracted from its layout (capacitance only) and the reference and detector as schematics. This note and doc/transfer-curve.csv were written by `make transfer-curve` from the runs of benches/transfer.sp listed below.

Each run works as follows:

- The trim code comes from a search in .control that applies the trim logic's count rule, as in the sweep deck. Every part repeats it.
- START and STOP are 1 ns pulses from 50 ohm sources with 100 ps edges, and clr is high between conversions.
- The transient runs at reltol 1e-4 with a 20 ps step bound, as in the sweep deck.
- The code and err are read 1 ns before clr rises, and eoc counts as seen if it rose after the first of START and STOP.
- The intervals are split over 4 runs a corner. Part p converts every fourth interval from (p - 1) x 20 ps.

The CSV leaves the code empty where a conversion failed, had no eoc or set err. Those conversions are listed under Findings.

## Runs

| Corner | Part | Conditions | Trim code | Conversions read | ngspice wall time (min) | Result |
|---|---|---|---|---|---|---|
| tt | 1 | tt, 1.8 V, 27 C | 13 | 26 of 26 | 12.5 | ran |
| tt | 2 | tt, 1.8 V, 27 C | 13 | 25 of 25 | 11.6 | ran |
| tt | 3 | tt, 1.8 V, 27 C | 13 | 25 of 25 | 11.9 | ran |
| tt | 4 | tt, 1.8 V, 27 C | 13 | 25 of 25 | 11.6 | ran |
| ss_cold | 1 | ss, 1.62 V, -40 C, res high, cap high | 25 | 26 of 26 | 14.7 | ran |
| ss_cold | 2 | ss, 1.62 V, -40 C, res high, cap high | 25 | 25 of 25 | 13.1 | ran |
| ss_cold | 3 | ss, 1.62 V, -40 C, res high, cap high | 25 | 25 of 25 | 15.0 | ran |
| ss_cold | 4 | ss, 1.62 V, -40 C, res high, cap high | 25 | 25 of 25 | 14.6 | ran |
| ff_hot | 1 | ff, 1.98 V, 85 C, res low, cap low | 4 | 26 of 26 | 17.6 | ran |
| ff_hot | 2 | ff, 1.98 V, 85 C, res low, cap low | 4 | 25 of 25 | 16.6 | ran |
| ff_hot | 3 | ff, 1.98 V, 85 C, res low, cap low | 4 | 25 of 25 | 16.1 | ran |
| ff_hot | 4 | ff, 1.98 V, 85 C, res low, cap low | 4 | 25 of 25 | 15.5 | ran |

## Trim codes

| Corner | Trim code |
|---|---|
| tt | 13 |
| ss_cold | 25 |
| ff_hot | 4 |

## Summary

- tt: codes 0 to 20, with no wrap up to the last interval, 20 rising steps, 0 decreases, 0 wraps, 0 codes never read, 0 conversions without a valid code and 0 intervals of failed runs. Codes 1 to 19 are 80 to 100 ps wide, read on the 20 ps grid.
- ss_cold: codes 0 to 20, with no wrap up to the last interval, 20 rising steps, 0 decreases, 0 wraps, 0 codes never read, 0 conversions without a valid code and 0 intervals of failed runs. Codes 1 to 19 are 100 to 120 ps wide, read on the 20 ps grid.
- ff_hot: codes 0 to 20, with no wrap up to the last interval, 20 rising steps, 0 decreases, 0 wraps, 0 codes never read, 0 conversions without a valid code and 0 intervals of failed runs. Codes 1 to 19 are 80 to 100 ps wide, read on the 20 ps grid.

## Code transitions

Each entry is the shortest Tin (ns) that reads the code below the wrap. With 20 ps steps a transition lies up to 20 ps before its entry.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.00 | 0.00 | 0.00 |
| 1 | 0.06 | 0.06 | 0.08 |
| 2 | 0.16 | 0.18 | 0.18 |
| 3 | 0.26 | 0.28 | 0.28 |
| 4 | 0.36 | 0.38 | 0.38 |
| 5 | 0.46 | 0.48 | 0.48 |
| 6 | 0.56 | 0.58 | 0.56 |
| 7 | 0.66 | 0.68 | 0.66 |
| 8 | 0.74 | 0.78 | 0.76 |
| 9 | 0.84 | 0.88 | 0.86 |
| 10 | 0.94 | 0.98 | 0.96 |
| 11 | 1.04 | 1.10 | 1.04 |
| 12 | 1.14 | 1.20 | 1.14 |
| 13 | 1.24 | 1.30 | 1.24 |
| 14 | 1.34 | 1.40 | 1.34 |
| 15 | 1.44 | 1.50 | 1.44 |
| 16 | 1.54 | 1.60 | 1.54 |
| 17 | 1.62 | 1.70 | 1.64 |
| 18 | 1.72 | 1.80 | 1.72 |
| 19 | 1.82 | 1.90 | 1.82 |
| 20 | 1.92 | 2.00 | 1.92 |

## Findings

Decreases, wraps (a fall of 16 codes or more), skipped codes and failures, by corner.

| Corner | Tin (ns) | Finding |
|---|---|---|
| tt | | none |
| ss_cold | | none |
| ff_hot | | none |
