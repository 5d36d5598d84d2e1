# hopvernier

hopvernier is a trimmed-bias, start-gated vernier time-to-digital core on SKY130. It turns the interval between a START and a STOP rising edge, up to one slow-ring period of 2.00 ns, into a 5-bit code of 100 ps steps. START launches a slow ring and STOP a fast ring. Both rings take their current from one trimmed reference through one array of matched mirror units, so the ratio of the two periods is set by unit counts and matching, and one trim of the reference at start-up sets the slow period, and with it the step, at every corner.

```
                         trim[4:0]
 clk_ref, rst_n --> [hopvernier_trim, SV] <-------------- fs (trim count) ------+
                         | cal, done                                    |
 vdd --> [hopvernier_reference]  |  --iref--> [hopvernier_core                          |
          beta multiplier|             mirror array --32 u--> slow ring --fs--+--> [hopvernier_detector] --> code[4:0], eoc, err
          + CTAT leg,    +-----------> launch gates --34 u--> fast ring --ff--+         ^
          start-up,        start ---> (start AND done) OR cal                           clr, start, stop
          5-bit trim DAC   stop  ---> (stop AND done) OR 0
```

| Block | File | Contents |
|---|---|---|
| hopvernier_reference | `ip/hopvernier_reference.spice` | beta multiplier on res_high_po with a CTAT leg, start-up, Iout = Iu (32 + code) |
| hopvernier_core | `ip/hopvernier_core.spice`, `ip/hopvernier_mirror_array.spice`, `ip/hopvernier_ring.spice` | cascode mirror array (8 masters, 32 slow units, 34 fast units, dummies), two identical tail-fed rings, AO21 launch gates, buffers |
| hopvernier_detector | `ip/hopvernier_detector.spice` | three TSPC flip-flops, range flag, order flag, static eoc latch, 5-bit static counter with preset |
| hopvernier_trim | `rtl/hopvernier_trim.sv` | successive-approximation trim search, run in ngspice through d_cosim and Icarus |
| hopvernier | `ip/hopvernier.spice` | top level, included by the benches |

The rings have no per-stage starving devices. All five stages of a ring pull down into one tail node that its array units sink directly, because separate starving devices large enough for matching dump their channel charge into the ring nodes (see `doc/failures/core-starving-charge-dump.md`). The period then goes as about I^-0.85, so the units are split 32 to 34 instead of 19 to 20.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 5720968 (29 minutes 47 seconds on 8 cores). They are copied from the `spec/table.md` that `signoff run` wrote, and every one is from the schematic with estimated wire loads, since no block is drawn yet. The verdict was `SIGNOFF OPEN`, with 20 of 28 rows met and the rest on the pending list.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Conversion error, worst of four, typical | at most 2 LSB | 0.50 LSB | tt | met |
| Conversion error, Tin = 0.25 ns | within 2 LSB | 0.50 LSB | ss_cold | met |
| Conversion error, Tin = 0.75 ns | within 2 LSB | -0.50 LSB | tt | met |
| Conversion error, Tin = 1.25 ns | within 2 LSB | -0.50 LSB | tt | met |
| Conversion error, Tin = 1.85 ns | within 2 LSB | -0.50 LSB | tt | met |
| Trimmed slow-ring period | 1.95 to 2.05 ns | 1.995 ns | tt | met |
| Conversion power | at most 1.5 mW | 1.22 mW | tt | met |
| Trimmed step | 93 to 107 ps | 97.8 ps | ff_hot | met (schematic, extracted core pending) |
| Step sigma, 30 samples | at most 5 ps | 2.68 ps | tt | met (schematic, extracted core pending) |
| Untrimmed step (stretch) | 85 to 115 ps | 70.1 ps | ff_hot | missed, gates nothing |
| Reference settling after a 10 us ramp | at most 2 us | 0 us | tt | met |
| Reference settling from the zero state | at most 2 us | 0.38 us | ss_cold | met |
| Reference loop gain, peak | at most -1 dB | -9.18 dB | ss_cold | met |
| INL (model) | at most 0.5 LSB | | | pending, model not built |
| Model agreement | within 5% | | | pending, model not built |
| Jitter (model, stretch) | at most 0.2 LSB | | | not measured, model not built |
| Trim bench failures, cases, unknown outputs | 0, at least 32, 0 | | | pending, bench not built |
| Trim logic slack (slow, fast) and route violations | at least 0 ns, 0 | | | pending, flow not built |

The project's own rows from the design review were met at all three corners in the same run.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Code at Tin = 0.02 and 0.05 ns | 0 or 1 | 1 | ss_cold |
| Worst error, Tin of 0.02 to 1.9 ns | at most 2 LSB | 0.80 LSB | ss_cold |
| err with STOP 0.5 ns before START | set | set | every corner |
| err with START first | clear | clear | every corner |
| Code and eoc after 10 us of hold | unchanged | unchanged | every corner |
| Gate line settling after an MSB trim step | at most 640 ns | 291 ns | tt |

The trim and the untrimmed period, from the step bench in the same run:

| Corner | Trim code | Trimmed Ts (ns) | Step (ps) | Untrimmed Ts at code 16 (ns) |
|---|---|---|---|---|
| tt | 12 | 1.995 | 98.8 | 1.855 |
| ss_cold | 28 | 1.996 | 101.5 | 2.423 |
| ff_hot | 1 | 1.998 | 97.8 | 1.468 |

The reference gives Iout = Iu (32 + code), a reach of 1.97 to 1 in current. The ring period goes as about I^-0.85, so the trim reaches 2.00 ns from an untrimmed Ts at code 16 of 1.42 to 2.52 ns, not the 1.33 to 2.63 ns of a ring whose period is exactly inverse to its current. The untrimmed spread of 1.47 to 2.42 ns lies inside that reach, with ff_hot one code from the end. The four corner crossings, run once outside CI on the step bench, are in `doc/crossings.md`.

At tt the whole circuit draws 1.22 mW while converting, measured in the convert bench from START to eoc. The reference draws 103 uA at the reset code in the ref_startup bench of the same run, of which 53 uA is its output into the array. A split of the rest between the core and the detector was not measured in the whole-circuit deck and is left for a later stage.
