# Search predictions against full counts

Written by `make search-record`: the step bench at tt, ss_cold and ff_hot with pulling = 1 and record = 1. trim_count is the period search's prediction at the final trim code and window_count the rising fs edges of the slow ring alone over the whole 320 ns window at the 10 ps bound. beat_count is the step search's prediction at the final ratio code and logic_beat_count the ff rises from the first beat to the ninth, read by the sampler rule from 440 ns of both rings at the 10 ps bound. A dash is a figure that the run did not print.

| Corner | trim_code | trim_count | window_count | ratio_code | beat_count | logic_beat_count | search_err | period_ns | step_ps | drift_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 160 | 160 | 16 | 160 | 160 | 0 | 1.99153 | 99.2679 | -0.197664 |
| ss_cold | 25 | 159 | 159 | 16 | 160 | 160 | 0 | 1.99941 | 99.8311 | -0.124605 |
| ff_hot | 4 | 158 | 159 | 16 | 159 | 159 | 0 | 2.0127 | 101.067 | -0.206283 |

```
step tt pulling=1.0 record=1.0: span=1.4886e-08..4.9804e-08, edge_b=1.8624e-08..7.9683e-08, slowspan=3.7839e-08, fastspan=3.5953e-08, slowsettled=4.3802e-08, fastsettled=4.1615e-08, bothspan=3.7842e-08, bothfast=3.595e-08, steadyslow=3.1888e-07, steadyfast=3.0292e-07, edge=4.9291e-09..3.2865e-07, level=-0.0076851..1.8234, alonespan=3.7876e-08, fastalone=3.5981e-08, resetfast=1.4148e-08, trim_code=13, trim_count=160, ratio_code=16, beat_count=160, search_beats_16=160, search_confirm_ratio=16, search_beats_confirm=160, search_err=0, settled_trials=2, period_ns=1.9915, step_ps=99.268, step_ratio=20.062, untrimmed_ts_ns=1.8608, untrimmed_step_ps=92.345, pulling_ps=-1.7658 and 9 more
step ss_cold pulling=1.0 record=1.0: span=1.5188e-08..5.0121e-08, edge_b=1.9014e-08..8.0181e-08, slowspan=3.7989e-08, fastspan=3.6092e-08, slowsettled=4.4075e-08, fastsettled=4.1874e-08, bothspan=3.7993e-08, bothfast=3.6084e-08, steadyslow=3.2106e-07, steadyfast=3.0496e-07, edge=4.9641e-09..3.3076e-07, level=-0.039499..1.6669, alonespan=3.8073e-08, fastalone=3.615e-08, resetfast=1.8269e-08, trim_code=25, trim_count=159, ratio_code=16, beat_count=160, search_beats_16=160, search_confirm_ratio=16, search_beats_confirm=160, search_err=0, settled_trials=2, period_ns=1.9994, step_ps=99.831, step_ratio=20.028, untrimmed_ts_ns=2.4049, untrimmed_step_ps=121.34, pulling_ps=-4.1953 and 9 more
step ff_hot pulling=1.0 record=1.0: span=1.1839e-08..4.8714e-08, edge_b=1.4964e-08..7.817e-08, slowspan=3.8241e-08, fastspan=3.6321e-08, slowsettled=4.4197e-08, fastsettled=4.1971e-08, bothspan=3.8242e-08, bothfast=3.6319e-08, steadyslow=3.215e-07, steadyfast=3.0527e-07, edge=5.1396e-09..3.2955e-07, level=-0.010398..2.0173, alonespan=3.8236e-08, fastalone=3.6313e-08, resetfast=1.1259e-08, trim_code=4, trim_count=158, ratio_code=16, beat_count=159, search_beats_16=159, search_confirm_ratio=16, search_beats_confirm=159, search_err=0, settled_trials=1, period_ns=2.0127, step_ps=101.07, step_ratio=19.915, untrimmed_ts_ns=1.4799, untrimmed_step_ps=72.53, pulling_ps=0.28947 and 9 more
row step, met on the schematic: 101.067 ps (at least 93, at most 107) at ff_hot pulling=1.0 record=1.0; 3 values from 99.268 to 101.07
row untrimmed_step, missed on the schematic: 72.53 ps (at least 85, at most 115) at ff_hot pulling=1.0 record=1.0; 3 values from 72.53 to 121.34, 2 outside
Not a sign-off. Schematic of hopvernier_reference; runs in build/records/search/spec
```
