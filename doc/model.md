# Model bench at the three corners

Written by `make model-record`: the model bench (hopvernier/model_bench.py) on the extracted core with the schematic reference. The jitter is an estimate from .noise of one ring stage, since ngspice has no periodic noise analysis.

```
model tt: trim_code=13, law_alpha=0.8304, model_step_ps=97.276, transistor_step_ps=97.565, step_error_pct=-0.297, inl_lsb=0.0109, dnl_lsb=0.0059, unit_gm_over_id=8.791, unit_current_ua=5.894, model_step_sigma_ps=1.897, stage_noise_uv=322.37, resistor_noise_uv=34.514, unit_noise_uv=70.533, period_jitter_fs=198.83, jitter_lsb=0.0126
model ss_cold: trim_code=25, law_alpha=0.86, model_step_ps=100.97, transistor_step_ps=100.83, step_error_pct=0.141, inl_lsb=0.0514, dnl_lsb=0.0258, unit_gm_over_id=9.843, unit_current_ua=6.657, model_step_sigma_ps=2.203, stage_noise_uv=301.08, resistor_noise_uv=50.352, unit_noise_uv=44.624, period_jitter_fs=182.1, jitter_lsb=0.01112
model ff_hot: trim_code=4, law_alpha=0.8256, model_step_ps=98.021, transistor_step_ps=97.276, step_error_pct=0.766, inl_lsb=0.0452, dnl_lsb=0.0098, unit_gm_over_id=8.374, unit_current_ua=5.179, model_step_sigma_ps=1.821, stage_noise_uv=342.91, resistor_noise_uv=29.966, unit_noise_uv=91.299, period_jitter_fs=227.19, jitter_lsb=0.01429
row inl, met: 0.0514 LSB (at most 0.5) at ss_cold; 3 values from 0.0109 to 0.0514
row model_agreement, met: 0.766 % (at least -5, at most 5) at ff_hot; 3 values from -0.297 to 0.766
row jitter, met: 0.01429 LSB (at most 0.2) at ff_hot; 3 values from 0.01112 to 0.01429
Not a sign-off. Configured netlists; runs in build/records/model/spec
```

## tt

```
trim_code = 13
law point: code 11, iref 44.4265 uA, Ts 2.08165 ns
law point: code 12, iref 45.7612 uA, Ts 2.03042 ns
law point: code 13, iref 47.1466 uA, Ts 1.98199 ns
law point: code 14, iref 48.4730 uA, Ts 1.93611 ns
law point: code 15, iref 49.8226 uA, Ts 1.89259 ns
law point: code 16, iref 51.1591 uA, Ts 1.85124 ns
law_alpha = 0.8304
model_step_ps = 97.276
transistor_step_ps = 97.565
step_error_pct = -0.297
inl_lsb = 0.0109
dnl_lsb = 0.0059
unit_gm_over_id = 8.791
unit_current_ua = 5.894
model_step_sigma_ps = 1.897
stage_noise_uv = 322.37
resistor_noise_uv = 34.514
unit_noise_uv = 70.533
period_jitter_fs = 198.83
jitter_lsb = 0.01260
```

## ss_cold

```
trim_code = 25
law point: code 23, iref 50.9707 uA, Ts 2.06394 ns
law point: code 24, iref 52.1111 uA, Ts 2.02523 ns
law point: code 25, iref 53.2554 uA, Ts 1.98807 ns
law point: code 26, iref 54.3601 uA, Ts 1.95236 ns
law point: code 27, iref 55.5196 uA, Ts 1.91802 ns
law point: code 28, iref 56.6430 uA, Ts 1.88496 ns
law_alpha = 0.8600
model_step_ps = 100.972
transistor_step_ps = 100.830
step_error_pct = 0.141
inl_lsb = 0.0514
dnl_lsb = 0.0258
unit_gm_over_id = 9.843
unit_current_ua = 6.657
model_step_sigma_ps = 2.203
stage_noise_uv = 301.08
resistor_noise_uv = 50.352
unit_noise_uv = 44.624
period_jitter_fs = 182.10
jitter_lsb = 0.01112
```

## ff_hot

```
trim_code = 4
law point: code 2, iref 38.1936 uA, Ts 2.14541 ns
law point: code 3, iref 39.8098 uA, Ts 2.07400 ns
law point: code 4, iref 41.3907 uA, Ts 2.00783 ns
law point: code 5, iref 42.9769 uA, Ts 1.94634 ns
law point: code 6, iref 44.5818 uA, Ts 1.88903 ns
law point: code 7, iref 46.1357 uA, Ts 1.83550 ns
law_alpha = 0.8256
model_step_ps = 98.021
transistor_step_ps = 97.276
step_error_pct = 0.766
inl_lsb = 0.0452
dnl_lsb = 0.0098
unit_gm_over_id = 8.374
unit_current_ua = 5.179
model_step_sigma_ps = 1.821
stage_noise_uv = 342.91
resistor_noise_uv = 29.966
unit_noise_uv = 91.299
period_jitter_fs = 227.19
jitter_lsb = 0.01429
```
