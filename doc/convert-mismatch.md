# Whole-circuit conversion with mismatch

Written by `make convert-mismatch`: the convert bench at tt with 5 fixed-seed mismatch samples.

```
convert tt: trim_code=12, code_t250=2, tin_t250_ns=0.24998, code_t750=7, tin_t750_ns=0.74998, code_t1250=12, tin_t1250_ns=1.25, code_t1850=18, tin_t1850_ns=1.85, err_t250_lsb=-0.49977, err_t750_lsb=-0.4998, err_t1250_lsb=-0.4998, err_t1850_lsb=-0.4998, worst_err_lsb=0.4998, period_ns=2.0292, power_mw=1.4401
convert tt mismatch: trim_code=11..14(sigma 1.34), code_t250=2..3(sigma 0.548), tin_t250_ns=0.24997..0.24999(sigma 9.83e-06), code_t750=7..8(sigma 0.548), tin_t750_ns=0.74997..0.74998(sigma 5.54e-06), code_t1250=12..13(sigma 0.447), tin_t1250_ns=1.25..1.25(sigma 4.47e-06), code_t1850=18..19(sigma 0.447), tin_t1850_ns=1.85..1.85(sigma 4.47e-06), err_t250_lsb=-0.49993..0.50023(sigma 0.548), err_t750_lsb=-0.4998..0.50032(sigma 0.548), err_t1250_lsb=-0.49985..0.50032(sigma 0.447), err_t1850_lsb=-0.49977..0.50026(sigma 0.447), worst_err_lsb=0.50006..0.50032(sigma 9.99e-05), period_ns=1.9906..2.0197(sigma 0.0119), power_mw=1.4466..1.4724(sigma 0.0102)
row conversion_typical, met on the schematic: 0.4998 LSB (at most 2) at tt
row error_t250, met on the schematic: -0.499771 LSB (at least -2, at most 2) at tt
row error_t750, met on the schematic: -0.499797 LSB (at least -2, at most 2) at tt
row error_t1250, met on the schematic: -0.4998 LSB (at least -2, at most 2) at tt
row error_t1850, met on the schematic: -0.499799 LSB (at least -2, at most 2) at tt
row trimmed_period, met on the schematic: 2.02915 ns (at least 1.95, at most 2.05) at tt
row conversion_power, met on the schematic: 1.4401 mW (at most 1.5) at tt
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/convert_mismatch/spec
```
