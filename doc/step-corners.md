# Step over corners and mismatch

Written by `make step-record`: the step bench on the extracted core at tt, ss_cold and ff_hot, each nominal and with 10 fixed-seed mismatch samples. The rows of every run are in doc/step-corners.csv, which the same target writes. The lines say "on the schematic" because the reference in these runs is its schematic; the core is its extracted layout.

```
step tt: slowspan=3.7019e-09..4.5146e-09, fastspan=3.5214e-09..4.2904e-09, first=1.8192e-09..2.1562e-09, trim_code=13, trim_count=161, period_ns=1.9825, step_ps=97.274, latency_ns=1.928, untrimmed_ts_ns=1.8509, untrimmed_step_ps=90.251
step ss_cold: slowspan=3.7371e-09..4.7515e-09, fastspan=3.5513e-09..4.5092e-09, first=1.8876e-09..2.3009e-09, trim_code=24, trim_count=159, period_ns=2.011, step_ps=100.92, latency_ns=2.0097, untrimmed_ts_ns=2.3758, untrimmed_step_ps=121.14
step ff_hot: slowspan=2.9607e-09..4.0457e-09, fastspan=2.8216e-09..3.8494e-09, first=1.5689e-09..2.1211e-09, trim_code=4, trim_count=158, period_ns=2.0228, step_ps=98.12, latency_ns=2.1211, untrimmed_ts_ns=1.4804, untrimmed_step_ps=69.546
step tt mismatch: slowspan=3.6355e-09..4.7333e-09(sigma 2.89e-10), fastspan=3.4562e-09..4.5106e-09(sigma 2.75e-10), first=1.7818e-09..2.2713e-09(sigma 1.23e-10), trim_code=12..15(sigma 0.994), trim_count=158..161(sigma 1.07), period_ns=1.9805..2.0214(sigma 0.0145), step_ps=92.495..104.08(sigma 3.27), latency_ns=1.8937..1.9693(sigma 0.0222), untrimmed_ts_ns=1.8178..1.9381(sigma 0.0378), untrimmed_step_ps=87.541..96.099(sigma 2.75)
step ss_cold mismatch: slowspan=3.6992e-09..5.0028e-09(sigma 3.54e-10), fastspan=3.5173e-09..4.7602e-09(sigma 3.35e-10), first=1.8278e-09..2.4216e-09(sigma 1.48e-10), trim_code=23..27(sigma 1.25), trim_count=159..161(sigma 0.568), period_ns=1.9778..2.0051(sigma 0.00783), step_ps=95.855..106.54(sigma 3.66), latency_ns=1.9143..2.0451(sigma 0.0381), untrimmed_ts_ns=2.3123..2.5014(sigma 0.059), untrimmed_step_ps=115.38..131.5(sigma 4.72)
step ff_hot mismatch: slowspan=2.9145e-09..4.2164e-09(sigma 3.9e-10), fastspan=2.7811e-09..4.0227e-09(sigma 3.7e-10), first=1.5387e-09..2.2334e-09(sigma 1.99e-10), trim_code=4..6(sigma 0.707), trim_count=157..161(sigma 1.43), period_ns=1.98..2.0252(sigma 0.0163), step_ps=90.556..104.81(sigma 4.21), latency_ns=2.0647..2.1266(sigma 0.0193), untrimmed_ts_ns=1.4572..1.5425(sigma 0.0267), untrimmed_step_ps=66.702..73.659(sigma 2.09)
row step, met on the schematic: 97.274 ps (at least 93, at most 107) at tt; 3 values from 97.274 to 100.92
row step_sigma, met on the schematic: 4.211478 ps (at most 5) at ff_hot, sigma of 10 samples; 3 values from 3.2745 to 4.2115
row untrimmed_step, missed on the schematic: 69.546 ps (at least 85, at most 115) at ff_hot; 3 values from 69.546 to 121.14, 2 outside
row trim_margin_code, met on the schematic: 27 (at least 2, at most 29) at ss_cold sample 5; 30 values from 4 to 27
row trim_margin_period, met on the schematic: 2.02524 (at least 1.95, at most 2.05) at ff_hot sample 4; 30 values from 1.9778 to 2.0252
Not a sign-off. Schematic of hopvernier_reference; runs in build/records/step/spec
```
