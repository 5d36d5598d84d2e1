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

## Whole circuit

The convert and edges benches ran once at the two supply crossings with `signoff sim signoff/hopvernier.toml BENCH --corner CORNER --at vdd=V --samples 0`, on the extracted core. convert runs the real trim through Icarus; edges takes its code from its own .control search.

| Case | Bench | Trim code | Result |
|---|---|---|---|
| ss, -40 C, 1.98 V | convert | 21 | codes 2, 7, 12, 18 at 0.25, 0.75, 1.25, 1.85 ns, worst error 0.50 LSB, trimmed period 2.013 ns |
| ff, 85 C, 1.62 V | convert | 5 | codes 3, 8, 13, 19, worst error 0.50 LSB, trimmed period 2.012 ns |
| ss, -40 C, 1.98 V | edges | 21 | every edges row met: codes 0 and 0 at 0.02 and 0.05 ns, worst error 1.00 LSB, err set with STOP first and clear otherwise, code and eoc held over 10 us, 1 ns pulses within 0.5 LSB, no code change at eoc |
| ff, 85 C, 1.62 V | edges | 5 | every edges row met, worst error 1.00 LSB, the rest as above |

No block stopped working or missed a row at the crossings, so none was mended and no crossing row was added.
