# hopvernier

hopvernier is a trimmed-bias, start-gated vernier time-to-digital core on SKY130. It turns the interval between a START and a STOP rising edge, up to one slow-ring period of 2.00 ns, into a 5-bit code of 100 ps steps. START launches a slow ring and STOP a fast ring. Both rings take their current from one trimmed reference through one array of matched mirror units, so the ratio of the two periods is set by unit counts and matching, and one trim of the reference at start-up sets the slow period, and with it the step, at every corner.

```
                         trim[4:0]
 clk_ref, rst_n --> [hv_trim, SV] <-------------- fs (trim count) ------+
                         | cal, done                                    |
 vdd --> [hv_reference]  |  --iref--> [hv_core                          |
          beta multiplier|             mirror array --32 u--> slow ring --fs--+--> [hv_detector] --> code[4:0], eoc, err
          + CTAT leg,    +-----------> launch gates --34 u--> fast ring --ff--+         ^
          start-up,        start ---> (start AND done) OR cal                           clr, start, stop
          5-bit trim DAC   stop  ---> (stop AND done) OR 0
```

| Block | File | Contents |
|---|---|---|
| hv_reference | `ip/hv_reference.spice` | beta multiplier on res_high_po with a CTAT leg, start-up, Iout = Iu (32 + code) |
| hv_core | `ip/hv_core.spice`, `ip/hv_mirror_array.spice`, `ip/hv_ring.spice` | cascode mirror array (8 masters, 32 slow units, 34 fast units, dummies), two identical tail-fed rings, AO21 launch gates, buffers |
| hv_detector | `ip/hv_detector.spice` | three TSPC flip-flops, range flag, order flag, static eoc latch, 5-bit static counter with preset |
| hv_trim | `rtl/hv_trim.sv` | successive-approximation trim search, run in ngspice through d_cosim and Icarus |
| hopvernier | `ip/hopvernier.spice` | top level, included by the benches |

The rings have no per-stage starving devices. All five stages of a ring pull down into one tail node that its array units sink directly, because separate starving devices large enough for matching dump their channel charge into the ring nodes (see `doc/failures/core-starving-charge-dump.md`). The period then goes as about I^-0.85, so the units are split 32 to 34 instead of 19 to 20.

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine (they build a Python environment in `build/venv` and compile the trim logic):

```
make convert    # whole circuit at typical: supply ramp, real trim, four conversions
make test       # the tests that CI runs
```

`make convert` prints the trim code, the codes for 0.25, 0.75, 1.25 and 1.85 ns, their errors, the trimmed period and the power. The run folder is `build/signoff/hopvernier.sim.convert/spec/convert/tt`.

## Tools

The project needs `signoff`, the sign-off command of this flow, besides ngspice 45, Icarus Verilog and Python 3 with numpy, scipy and pytest (installed from PyPI by the Makefile). Every package named in the specification was served, so nothing stands in for one. Only a last line of `SIGNOFF PASS` from `signoff run signoff/hopvernier.toml` is signed off. While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`, and CI prints that list.

## Verification

CI (`.ci/run`) builds the trim logic, runs the pytest tests and runs `signoff run` on every configuration in `signoff/`. The benches are plain ngspice decks in `benches/`. Figures of the whole-circuit decks are computed from their raw files by `hopvernier/measure.py`.

| Bench | Simulates | Figures |
|---|---|---|
| convert | whole circuit from a supply ramp through the real trim to conversions at 0.25, 0.75, 1.25 and 1.85 ns | err_t*_lsb, worst_err_lsb, period_ns, power_mw, trim_code |
| step | reference and core, trimmed by a search in `.control` with the nearest code picked, both rings running | step_ps, period_ns, untrimmed_ts_ns, untrimmed_step_ps |
| ref_startup | reference loaded by the idle core, 10 us supply ramp, then a forced zero state | settle_us, zero_settle_us |
| ref_loop | reference loop gain by Blackman's method, .ac | peak_gain_db |
| edges | whole circuit at 0.02 to 1.9 ns, STOP before START, 10 us idle and 10 us hold | codes, order flag, held code |
| settle | array gate line after an MSB trim step | settle_ns |

The planted fault `tests/faults/equal_units.patch` gives the slow ring as many array units as the fast ring and must fail the step row.

Design review findings and their coverage are in `doc/design_review.rst`. Design failures met on the way are in `doc/failures/`.
