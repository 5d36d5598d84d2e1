# Ring pulling

The own row ring_pulling bounds the slow ring's period over cycles 1 to 19 with the fast ring launched at the same moment, less the slow ring alone, to within 2 ps at every corner. The step bench measures both at the trimmed codes (reltol 1e-4, 10 ps bound) when it runs with pulling = 1. On the release 1 core the slow period moved by -12.9 ps (ss_cold) and +12.7 ps (ff_hot) over cycles 2 to 4, through 105 fF of iref-to-tail and 30 fF of vc-to-tail wiring.

## Attempt 1: shielded tails and MIM decoupling, drawn core

A vss track now runs between each tail track and iref in every array row, and iref and vc each carry a 20 by 20 um cap_mim_m3_1 to vss beside the array. Extraction gives 7.7 fF of iref-to-tail and 15.5 to 17.0 fF of vc-to-tail coupling (doc/layout.md). Run: `signoff sim signoff/hopvernier.toml step --corner tt,ss_cold,ff_hot --samples 0 -j 8`, extracted core with 1.5/10 fraction elements.

| Corner | Slow alone (ns) | Slow with the fast ring (ns) | Pulling (ps) |
|---|---|---|---|
| tt | 1.97763 | 1.97558 | -2.05 |
| ss_cold | 1.99116 | 1.98705 | -4.12 |
| ff_hot | 1.99474 | 1.99426 | -0.43 |

The sign has turned: the slow ring now runs faster while the fast ring runs, and the row is missed at tt and ss_cold.

## Attempt 2: larger decoupling, schematic probe

A scratch deck ran both rings at trim code 12 and ratio 16 against the slow ring alone on the schematic core at ss_cold, with both MIM capacitors at 20, 40 and 60 um a side.

| Capacitors (um) | Pulling (ps) |
|---|---|
| 20 by 20 | -2.17 |
| 40 by 40 | -1.52 |
| 60 by 60 | -1.52 |

The schematic has no wiring coupling, so half of the extracted figure remains without any wire, and the decoupling stops helping beyond 40 um. What is left goes through the devices themselves (the cascodes' gate-drain capacitance into vc and the bottom devices into iref) or through the launch, when both tails first draw their charge at once. The capacitors were not enlarged, since the probe shows that size alone cannot meet the row.

## Attempt 3: a quarter of the vc impedance, schematic probe

The cascode bias line vc is held by the diode xnc (1/4) fed from xpc (8/1). A scratch copy of the project ran the step bench with pulling = 1 on the schematic core at ss_cold, once as drawn and once with xnc at 4/4 and xpc at 32/1, which keeps vc's level and quarters its impedance at four times the branch current. Both runs take the slow ring alone and both rings together at the 10 ps bound. Run: `signoff sim signoff/hopvernier.toml step --corner ss_cold --schematic --samples 0 --at pulling=1` in each copy.

| vc branch | Slow alone (ns) | Slow with the fast ring (ns) | Pulling (ps) |
|---|---|---|---|
| xnc 1/4, xpc 8/1 (as drawn) | 2.00111 | 1.99889 | -2.21 |
| xnc 4/4, xpc 32/1 | 2.00226 | 2.00016 | -2.12 |

A quarter of the impedance moves the pulling by 0.09 ps, so vc is not the path. With larger decoupling on both lines (attempt 2) and a lower vc impedance (this one) the schematic keeps about -1.5 to -2.2 ps at ss_cold, which points at the launch itself or at iref through the bottom devices, and neither is reached by the bias lines.

## Decomposition

The design review of release 2 as built (S3) showed that the fast ring moves with the slow one while both run, so the step moves far less than either period. The step bench now prints the parts with pulling = 1: the slow ring's shift (pulling_ps), the fast ring's shift against the fast ring alone (fast_pulling_ps), their difference (step_pulling_ps), and the largest residual of the gap ts(k) - tf(k) at rises 2 to 20 from a fitted line (gap_residual_ps). The first rise is left out of the fit, because the launch moves it in each ring alone and the detector's offset takes that up. Run: the rehearsal of `.ci/run` on a clean clone of 1788130 (extracted core with xbd, both rings launched together, 10 ps bound, reltol 1e-4).

| Corner | Slow ring (ps) | Fast ring (ps) | Step (ps) | Gap residual (ps) | Launch drift of the step (ps) |
|---|---|---|---|---|---|
| tt | -1.77 | -1.62 | -0.14 | 1.75 | -0.20 |
| ss_cold | -4.20 | -3.46 | -0.74 | 3.48 | -0.12 |
| ff_hot | +0.29 | +0.28 | +0.01 | 1.02 | -0.21 |
| ff, 1.98 V, -40 C | -1.41 | -1.28 | -0.13 | 1.75 | -0.26 |

The step moves by at most 0.74 ps while the slow period moves by 4.2 ps, and the step search, which runs both rings together as conversions do, takes the remaining shift out. The launch drift row (within 0.3 ps at every corner) bounds what reaches the code. The gap's residual at ss_cold is larger than the 1.1 ps of the design review, which fitted over Tin of 0 to 1.85 ns, and was not analysed further.

## Status

Three attempts are recorded, and after the launch drift was removed the row is still missed at ss_cold (-4.20 ps) in the rehearsal of 1788130, while tt (-1.77 ps) and ff_hot (+0.29 ps) now meet it. The row carries out_of_reach in signoff/hopvernier.toml with these three attempts and the decomposition above, and stays in signoff/pending. Meeting it needs a change to how the rings are launched or fed, for example a separate mirror gate line for each ring with its own master, which this release does not make.
