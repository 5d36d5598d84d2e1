# Corner crossings

The trim range is judged at the crossings of the specification's ranges, where the supply or the resistors add to the process spread instead of cancelling it. Each case below ran the step bench once, outside CI, on the schematic. The supply crossings used `signoff sim signoff/hopvernier.toml step --corner CORNER --at vdd=V --samples 0`. The `--at` option sets deck parameters and cannot move the kit's resistor corner, so the resistor crossings ran the deck that `signoff sim` wrote for ss_cold and ff_hot with the kit's resistor and capacitor files swapped, directly in ngspice.

| Case | Trim code | Trimmed Ts (ns) | Step (ps) | Untrimmed Ts at code 16 (ns) |
|---|---|---|---|---|
| ss, -40 C, 1.98 V, resistors high | 23 | 2.006 | 101.9 | 2.256 |
| ff, 85 C, 1.62 V, resistors low | 2 | 2.019 | 98.3 | 1.523 |
| ss, -40 C, 1.62 V, resistors low | 12 | 2.001 | 101.7 | 1.856 |
| ff, 85 C, 1.98 V, resistors high | 13 | 1.992 | 97.5 | 1.888 |

Every case trims inside the code range and meets the step row. All four lie between the locked corners ss_cold (code 28) and ff_hot (code 1), so the locked corners set the range. The nearest end is ff_hot at code 1, with one code to spare.

Only the step bench has run at the crossings. The detector and the whole-circuit deck have not, and stay on the pending list.

