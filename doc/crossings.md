# Corner crossings

The trim range and the whole circuit are judged once more at the crossings of the specification's ranges, where the supply or the resistors add to the process spread instead of cancelling it. These runs are made once, outside CI, on the extracted core.

## Step bench

The supply crossings used `signoff sim signoff/hopvernier.toml step --corner CORNER --at vdd=V --samples 0`. The `--at` option sets deck parameters and cannot move the kit's resistor corner, so the resistor crossings ran the deck that `signoff sim` wrote for the nominal ss_cold and ff_hot runs with the kit's resistor and capacitor files swapped (res_low__cap_low and parameters_res_low, parameters_cap_low at ss_cold; the high ones at ff_hot), directly in ngspice.

| Case | Trim code | Trimmed Ts (ns) | Step (ps) | Untrimmed Ts at code 16 (ns) |
|---|---|---|---|---|
| ss, -40 C, 1.98 V, resistors high | 21 | 2.008 | 101.9 | 2.233 |
| ff, 85 C, 1.62 V, resistors low | 5 | 2.023 | 97.4 | 1.529 |
| ss, -40 C, 1.62 V, resistors low | 12 | 2.002 | 100.4 | 1.814 |
| ff, 85 C, 1.98 V, resistors high | 14 | 1.991 | 96.4 | 1.903 |

Every case trims inside the code range and meets the step row. All four lie between the locked corners ss_cold (code 24) and ff_hot (code 4), so the locked corners set the range.
