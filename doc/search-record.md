# Search predictions against full counts

Written by `make search-record`: the step bench at tt, ss_cold and ff_hot with pulling = 1 and record = 1. trim_count is the period search's prediction at the final trim code and window_count the rising fs edges of the slow ring alone over the whole 320 ns window at the 10 ps bound. beat_count is the step search's prediction at the final ratio code and logic_beat_count the ff rises from the first beat to the ninth, read by the sampler rule from 440 ns of both rings at the 10 ps bound. A dash is a figure that the run did not print.

| Corner | trim_code | trim_count | window_count | ratio_code | beat_count | logic_beat_count | search_err | period_ns | step_ps | drift_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 159 | 159 | 16 | 160 | 159 | 0 | 2.00134 | 100.179 | -0.132928 |
| ss_cold | 26 | 161 | 161 | 16 | 160 | 159 | 0 | 1.97274 | 98.4721 | -0.0233882 |
| ff_hot | 4 | 158 | 158 | 15 | 161 | 162 | 0 | 2.02256 | 99.9811 | -0.184441 |

```
step tt pulling=1.0 record=1.0: span=1.4954e-08..5.0022e-08, edge_b=1.87e-08..8.0029e-08, slowspan=3.8026e-08, fastspan=3.6122e-08, slowsettled=4.4003e-08, fastsettled=4.1798e-08, bothspan=3.8028e-08, bothfast=3.6122e-08, steadyslow=3.2024e-07, steadyfast=3.0417e-07, edge=4.9278e-09..3.2811e-07, level=-0.019164..1.8462, alonespan=3.8049e-08, fastalone=3.6141e-08, resetfast=1.4209e-08, trim_code=13, trim_count=159, ratio_code=16, beat_count=160, search_beats_16=160, search_confirm_ratio=16, search_beats_confirm=160, search_err=0, settled_trials=2, period_ns=2.0013, step_ps=100.18, step_ratio=19.978, untrimmed_ts_ns=1.8693, untrimmed_step_ps=93.125, pulling_ps=-1.1158 and 9 more
step ss_cold pulling=1.0 record=1.0: span=1.5258e-08..4.9436e-08, edge_b=1.9091e-08..7.9085e-08, slowspan=3.7482e-08, fastspan=3.5611e-08, slowsettled=4.3476e-08, fastsettled=4.1308e-08, bothspan=3.7486e-08, bothfast=3.56e-08, steadyslow=3.166e-07, steadyfast=3.0072e-07, edge=4.9302e-09..3.2434e-07, level=-0.039522..1.6669, alonespan=3.7555e-08, fastalone=3.5653e-08, resetfast=1.835e-08, trim_code=26, trim_count=161, ratio_code=16, beat_count=160, search_beats_16=160, search_confirm_ratio=16, search_beats_confirm=160, search_err=0, settled_trials=2, period_ns=1.9727, step_ps=98.472, step_ratio=20.034, untrimmed_ts_ns=2.4161, untrimmed_step_ps=122.37, pulling_ps=-3.6358 and 9 more
step ff_hot pulling=1.0 record=1.0: span=1.1894e-08..4.8933e-08, edge_b=1.5026e-08..7.8518e-08, slowspan=3.8428e-08..3.8429e-08, fastspan=3.6492e-08..3.6529e-08, slowsettled=4.4402e-08..4.4403e-08, fastsettled=4.2159e-08..4.2201e-08, bothspan=3.8428e-08, bothfast=3.6528e-08, steadyslow=3.2289e-07, steadyfast=3.0686e-07, edge=5.1445e-09..3.3703e-07, level=-0.010507..2.0168, alonespan=3.8411e-08, fastalone=3.6512e-08, resetfast=1.131e-08, trim_code=4, trim_count=158, ratio_code=15, beat_count=161, search_beats_16=158, search_confirm_ratio=15, search_beats_confirm=161, search_err=0, settled_trials=1, period_ns=2.0226, step_ps=99.981, step_ratio=20.229, untrimmed_ts_ns=1.4867, untrimmed_step_ps=72.909, pulling_ps=0.85895 and 9 more
row step, met on the schematic: 98.4721 ps (at least 93, at most 107) at ss_cold pulling=1.0 record=1.0; 3 values from 98.472 to 100.18
row untrimmed_step, missed on the schematic: 72.9087 ps (at least 85, at most 115) at ff_hot pulling=1.0 record=1.0; 3 values from 72.909 to 122.37, 2 outside
Not a sign-off. Schematic of hopvernier_reference; runs in build/records/search/spec
```
