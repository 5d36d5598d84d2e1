# hopvernier

hopvernier is a trimmed-bias, start-gated vernier time-to-digital core on SKY130. It turns the interval between a START and a STOP rising edge, up to one slow-ring period of 2.00 ns, into a 5-bit code of 100 ps steps. START launches a slow ring and STOP a fast ring, both fed from one trimmed current reference through one array of matched mirror units. Two searches at start-up set the part: the period search trims the reference so that the slow period is 2.00 ns, and the step search sets a fraction group on the fast ring's tail so that the step Ts - Tf is Ts/20. No calibration run is needed afterwards.

```
                          trim[4:0], ratio[4:0]
 clk_ref, rst_n --> [hopvernier_trim, SV] <--------- fs, ff -------------------------+
                      | cal, cal_f, done                    --> trim_err           |
 vdd --> [hopvernier_reference] --iref--> [hopvernier_core                          |
          beta multiplier + CTAT leg,      edge latches, AO21 launch gates          |
          start-up, trim DAC Iu(22+code)   array --32 u------------> slow ring --fs-+--+--> [hopvernier_detector] --> code[4:0], eoc, err
                                                 --33.5 u + ratio/32-> fast ring --ff--+          ^
              start, stop --> edge latches (set by the edge; cleared by clr, eoc or NOT done)    clr (or NOT done)
```

| Block | Files | Form |
|---|---|---|
| hopvernier_reference | `ip/hopvernier_reference.spice` | schematic: beta multiplier on res_high_po with a CTAT leg, start-up, trim DAC Iout = Iu (22 + code) |
| hopvernier_core | `ip/hopvernier_core.spice`, `ip/hopvernier_mirror_array.spice`, `ip/hopvernier_ring.spice`, `layout/hopvernier_core.tcl` | drawn and extracted: edge latches, launch gates, cascode bias, mirror array (8 masters, 32 slow units, 33 fast units, a fixed half unit and a 5-bit fraction group, 53 dummies), two identical tail-fed rings, decoupling |
| hopvernier_detector | `ip/hopvernier_detector.spice` | schematic: three TSPC flip-flops, range and order flags, static eoc latch, 5-bit counter with preset |
| hopvernier_trim | `rtl/hopvernier_trim.sv` | SystemVerilog: period search, step search with its beat sampler, ripple counters, kit clock gates on fs and ff that close at done; placed and routed by `flow/` |
| model | `hopvernier/model.py`, `hopvernier/model_bench.py` | the vernier's equations, fitted to simulations of the core and the reference |

The pins, timing, trim procedure, per-corner figures, records and plots are in the datasheet, [doc/datasheet.md](doc/datasheet.md).

## Set-up

The project needs `signoff`, the project's sign-off command installed on these machines, with ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. The Makefile stops at once with a message if either is missing. Python packages (numpy, scipy, pytest, matplotlib) are installed from PyPI into `build/venv` by the first command. Two commands do all the set-up on a fresh machine:

```
make convert    # the whole circuit at tt: supply ramp, both searches in the trim logic, four conversions
make test       # the pytest tests that CI runs
```

`make convert` builds the Python environment, the trim logic and the drawn core (about a minute), then runs one ngspice job at tt, which took 60 minutes on commit ff16361 with five other simulations sharing the 8-core machine (an idle machine was not timed). It prints the trim and ratio codes, trim_err, the trimmed step read from the ring edges, and one line per interval with its code and error. `make convert TIN="0.6 1.37"` converts one to four intervals of your own (in ns, above 0 and below 2.00). `make test` takes under a minute after the set-up.

`signoff run signoff/hopvernier.toml` and `signoff run signoff/hopvernier_core.toml` run every check of the two configurations, as CI does. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Reading the printed figures

- The error of a conversion is code - Tin/100 ps. At the four locked intervals (0.25, 0.75, 1.25 and 1.85 ns) the ideal code truncates, so an ideal part reads -0.50 LSB there.
- signoff's lines say "on the schematic" for the models configuration because the reference and the detector are schematics with estimated wire loads. The core is simulated from its extracted layout in every bench.
- Every figure names its source: whole circuit (transistors, with the trim logic in Icarus), extracted core, model, or RTL. In the whole-circuit convert bench the trim logic's two clock gates, its output buffers and the load behind the gates are kit cells on the IP's supply, so the conversion power counts them.

## Key parameters

The figures come from a rehearsal of `.ci/run` on a clean clone of commit 1788130 with an empty HOME: rc 0, 113.5 min wall (6,811 s) on 8 cores, while four record runs of ours shared the machine for its first 40 minutes. hopvernier_core ended SIGNOFF PASS and hopvernier SIGNOFF OPEN, with ring_pulling and trim_pulse_cold the two failed rows, both listed in `signoff/pending` after three recorded attempts. The faults check caught all four planted faults, and the core's narrow_unit fault failed LVS. The conversion power and the two trim-logic rows come from later runs on commit ff16361, which gates the ring clocks of the trim logic and counts its cells in the conversion power (convert at tt, and trim_flow with fs and ff constrained by the extracted core's measured waveform).

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Conversion error at 0.25, 0.75, 1.25 and 1.85 ns, real searches in the trim logic | within 2 LSB | 0.50 LSB | every corner | whole circuit | met |
| Step read from the conversions' ring edges (convert_step) | 97 to 103 ps | 101.7 ps | ff_hot (99.7 tt, 100.1 ss_cold) | whole circuit | met |
| trim_err after the real searches | 0 | 0 | every corner | whole circuit | met |
| Trimmed slow period | 1.95 to 2.05 ns | 2.011 ns | ff_hot | whole circuit | met |
| Conversion power, the trim logic's clock gates counted (convert on ff16361) | at most 1.5 mW | 1.397 mW | tt | whole circuit | met |
| Step after both searches, both rings running, cycles 1 to 19 (step, step_trimmed) | 97 to 103 ps (own), 93 to 107 ps | 101.1 ps | ff_hot (99.3 tt, 99.8 ss_cold) | extracted core | met |
| Step after both searches at ff, 1.98 V, -40 C | 97 to 103 ps | 99.9 ps | ff_hot at -40 C | extracted core | met |
| Step over 10 mismatch samples at ss_cold, ff_hot and ff -40 C | 93 to 107 ps each | 98.0 to 102.2 ps | ff_hot sample 9 | extracted core | met |
| Trim and ratio codes over those samples | 2 to 29 | trim 4 to 28, ratio 8 to 23 | ss_cold, ff -40 C | extracted core | met |
| Step sigma, 30 samples at tt | at most 5 ps, own at most 2 ps | 0.79 ps | tt | extracted core | met |
| Launch drift of the step, cycles 1 to 19 against 20 to 180 | within 0.3 ps | -0.26 ps | ff -40 C (-0.20 tt, -0.12 ss_cold, -0.21 ff_hot) | extracted core | met |
| Ring pulling, cycles 1 to 19 (ring_pulling) | within 2 ps | -4.20 ps | ss_cold (tt -1.77, ff_hot +0.29) | extracted core | missed, out_of_reach, in `signoff/pending` |
| Error at 0.25 ns after a trim with clr low and START and STOP pulses | within 2 LSB | -0.50 LSB | every corner | whole circuit | met |
| Worst error, Tin of 0.02 to 1.9 ns, 1 ns pulses (range_ends) | within 2 LSB | 1.00 LSB | ff_hot | whole circuit | met |
| Start of code 10, 10 ps sweep (code10_start) | 0.94 to 0.99 ns | 0.99 ns | ff_hot (tt 0.95, ss_cold 0.96) | whole circuit | met |
| Reference settling from the zero state | at most 2 us | 0.37 us | ss_cold | schematic reference, extracted core | met |
| Reference loop gain, peak | at most -1 dB | -9.04 dB | ss_cold | schematic reference, extracted core | met |
| INL over 0 to 1.9 ns | at most 0.5 LSB | 0.044 LSB | ss_cold | model | met |
| Model step against the transistors' step | within 5% | -3.69% | ff_hot | model against extracted core | met |
| Trim testbench failures, cases, unknown outputs | 0, at least 32, 0 | 0, 222, 0 | no corner | Icarus, RTL | met |
| Trim logic slack at ss 100 C, ss -40 C and ff -40 C, 5% derate (trim_flow on ff16361) | at least 0 ns | 0.296, 0.0914 and 0.184 ns | | routed | met |
| Trim logic pulse-width violations at ss 100 C, ss -40 C and ff -40 C, fs and ff at the extracted core's waveform (trim_flow on ff16361) | 0 | 0, 0 and 0 | worst slack +0.18 ns at ss -40 C | routed | met |

### Search decks against the trim logic

The step bench and the other search decks now predict what the logic counts: the step search runs both rings together, and a period trial whose count is near N_KEEP is run again over a window in which the ring has settled (design review S1). In the rehearsal the codes were equal at every corner:

| Corner | Trim code, step bench | Trim code, convert | Ratio code, step bench | Ratio code, convert | Step, step bench | Step, convert |
|---|---|---|---|---|---|---|
| tt | 13 | 13 | 16 | 16 | 99.3 ps | 99.7 ps |
| ss_cold | 25 | 25 | 16 | 16 | 99.8 ps | 100.1 ps |
| ff_hot | 4 | 4 | 16 | 16 | 101.1 ps | 101.7 ps |

`make search-record` (doc/search-record.md) compares the bench's predictions with the counts the logic would make: the period count with the slow ring over the whole 320 ns window, and the 8-beat count read by the sampler rule from 440 ns of both rings. They agree at every corner except the period count at ff_hot, 158 predicted against 159, which keeps the same bit.

### CI time

The rehearsal added up to 853 minutes of simulation (run wall times from each run folder), against the budget of 210 minutes, and 113.5 minutes of wall time against 30. Four record runs shared the machine for the first 40 minutes, so every figure is high by an unknown share. By bench:

| Bench | Runs | Minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| step | 68 | 411 | 12.0 | 30 |
| convert | 3 | 239 | 80.6 | 90 |
| sweep | 3 | 86 | 29.8 | 60 |
| edges | 3 | 68 | 23.3 | 60 |
| step, core configuration | 3 | 30 | 11.5 | 30 |
| trim_flow | 1 | 9.5 | 9.5 | 30 |
| model | 3 | 9.1 | 3.2 | 20 |
| ref_startup, ref_loop, settle, trim_tb | 10 | 1.5 | 0.3 | 30, 10 |
| faults (four copies) | | 6.2 | | |

The three longest runs were convert at ff_hot (80.6 min), tt (79.8) and ss_cold (78.6), and each ran past half of its 90-minute time-out. What stops the budget is the ring time that the searches need at the tolerance that holds both ring periods within 0.02% (`make tolerance-record`, doc/tolerance.md: trtol 1, reltol 3e-4 and a 1 ns bound, 1.4 to 1.65 times the points of the former settings). convert runs the logic's real searches, five 320 ns windows of the slow ring and two 8-beat trials of both rings, and no shorter run reaches the same codes. Each step-bench run makes both searches and, with mismatch, the 68 runs are set by the rows. The commit after the rehearsal shortened the search decks' trials (step trials over rises 1 to 20 in 50 ns, settled period trials over rises 12 to 30 in 70 ns), which cuts about a third of a step-bench run. It was checked with the step bench at tt and ss_cold (codes 13/16 and 25/16, as in the rehearsal), not with a whole CI run.

## Known limits and open points

- CI is over its budget of time, as given above, and convert runs past half of its time-out on a loaded machine.
- Ring pulling is missed at ss_cold after three recorded attempts (`doc/attempts/ring-pulling.md`); the step itself moves by 0.74 ps.
- Intervals at or beyond the trimmed slow period wrap, and nothing flags it. The coarse counter of the next release removes that limit.
- The trim is taken once, at start-up and at the operating temperature. Drift after the trim is not bounded.
- Only the core is drawn. The reference and the detector are schematics with estimated wire loads.
