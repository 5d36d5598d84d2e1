# START during the trim

Written by `make trim-start-held`: the convert bench at tt, once with START pulsing ten times during the trim (as in CI) and once with START held high from the end of the supply ramp to the first conversion.

## START pulsing

```
convert tt: trim_code=12, code_t250=2, tin_t250_ns=0.24998, code_t750=7, tin_t750_ns=0.74998, code_t1250=12, tin_t1250_ns=1.25, code_t1850=18, tin_t1850_ns=1.85, err_t250_lsb=-0.49977, err_t750_lsb=-0.4998, err_t1250_lsb=-0.4998, err_t1850_lsb=-0.4998, worst_err_lsb=0.4998, period_ns=2.0292, power_mw=1.4401
row conversion_typical, met on the schematic: 0.4998 LSB (at most 2) at tt
row error_t250, met on the schematic: -0.499771 LSB (at least -2, at most 2) at tt
row error_t750, met on the schematic: -0.499797 LSB (at least -2, at most 2) at tt
row error_t1250, met on the schematic: -0.4998 LSB (at least -2, at most 2) at tt
row error_t1850, met on the schematic: -0.499799 LSB (at least -2, at most 2) at tt
row trimmed_period, met on the schematic: 2.02915 ns (at least 1.95, at most 2.05) at tt
row conversion_power, met on the schematic: 1.4401 mW (at most 1.5) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/start_pulsing/spec
```

## START held high

```
convert tt start_held=1.0: trim_code=12, code_t250=2, tin_t250_ns=0.24998, code_t750=7, tin_t750_ns=0.74998, code_t1250=12, tin_t1250_ns=1.25, code_t1850=18, tin_t1850_ns=1.85, err_t250_lsb=-0.49977, err_t750_lsb=-0.4998, err_t1250_lsb=-0.4998, err_t1850_lsb=-0.4998, worst_err_lsb=0.4998, period_ns=2.0291, power_mw=1.4402
row conversion_typical, met on the schematic: 0.4998 LSB (at most 2) at tt start_held=1.0
row error_t250, met on the schematic: -0.499771 LSB (at least -2, at most 2) at tt start_held=1.0
row error_t750, met on the schematic: -0.499797 LSB (at least -2, at most 2) at tt start_held=1.0
row error_t1250, met on the schematic: -0.4998 LSB (at least -2, at most 2) at tt start_held=1.0
row error_t1850, met on the schematic: -0.499799 LSB (at least -2, at most 2) at tt start_held=1.0
row trimmed_period, met on the schematic: 2.02912 ns (at least 1.95, at most 2.05) at tt start_held=1.0
row conversion_power, met on the schematic: 1.44021 mW (at most 1.5) at tt start_held=1.0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/start_held/spec
```
