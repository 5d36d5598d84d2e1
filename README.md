# hopvernier

hopvernier is a trimmed-bias, start-gated vernier time-to-digital core on SKY130. It turns the interval between a START and a STOP rising edge, up to one slow-ring period of 2.00 ns, into a 5-bit code of 100 ps steps. START launches a slow ring and STOP a fast ring. Both rings take their current from one trimmed reference through one array of matched mirror units, so the ratio of the two periods is set by unit counts and matching, and one trim of the reference at start-up sets the slow period, and with it the step, at every corner.

```
                           trim[4:0]
 clk_ref, rst_n --> [hopvernier_trim, SV] <------------- fs (trim count) --------+
                           | cal, done                                           |
 vdd --> [hopvernier_reference] --iref--> [hopvernier_core                       |
          beta multiplier + CTAT leg,      edge latches, AO21 launch gates       |
          start-up, 5-bit trim DAC         mirror array --32 u--> slow ring --fs, fsd --+--> [hopvernier_detector] --> code[4:0], eoc, err
                                                        --34 u--> fast ring --ff, ffd --+           ^
              start, stop --> edge latches (set by the edge, cleared by clr or eoc) --startl, stopl-+  clr
```

| Block | File | Contents |
|---|---|---|
| hopvernier_reference | `ip/hopvernier_reference.spice` | beta multiplier on res_high_po with a CTAT leg, start-up, trim DAC Iout = Iu (22 + code) |
| hopvernier_core | `ip/hopvernier_core.spice`, `ip/hopvernier_mirror_array.spice`, `ip/hopvernier_ring.spice`, drawn by `layout/hopvernier_core.tcl` | input buffers, edge-set launch latches, AO21 launch gates, cascode bias, mirror array (8 masters, 32 slow units, 34 fast units, 44 dummies), two identical tail-fed rings with two output taps each |
| hopvernier_detector | `ip/hopvernier_detector.spice` | three TSPC flip-flops, range flag, order flag, static eoc latch, 5-bit static counter with preset |
| hopvernier_trim | `rtl/hopvernier_trim.sv` | successive-approximation trim search with an 8-bit ripple counter and its overflow bit, run in ngspice through d_cosim and Icarus |
| hopvernier | `ip/hopvernier.spice` | top level, included by the benches |

Beside the circuits the project holds the model and the trim logic's own checks:

| Part | Files | Contents |
|---|---|---|
| model | `hopvernier/model.py`, `hopvernier/model_bench.py` | the vernier's equations (ring law, unit ratio, count rule, transfer curve, mirror mismatch, accumulated jitter) and the `model` bench that fits them to simulations of the core and the reference |
| trim testbench | `benches/trim_tb.sv`, `benches/trim_tb.sh` | self-checking Icarus testbench of hopvernier_trim around a behavioural slow ring, with a reset test |
| trim flow | `flow/` | the kit's stock OpenROAD flow on hopvernier_trim, sky130hd, slow and fast corners with a 5% derate |
| datasheet | `doc/datasheet.md` | what the IP does, its pins, timing, figures with their sources, area and plots |

The rings have no per-stage starving devices. All five stages of a ring pull down into one tail node that its array units sink directly, because separate starving devices large enough for matching dump their channel charge into the ring nodes (see `doc/failures/core-starving-charge-dump.md`). The period then goes as about I^-0.85, so the units are split 32 to 34 instead of 19 to 20.

The core is the drawn block. Its layout is one Magic script built from the kit's device generators: the units sit in a common-centroid grid with a full ring of dummies, and one ring cell is placed twice, mirrored about the array's axis, so every ring node carries the same extracted capacitance on both rings (`doc/layout.md`). Every bench simulates the extracted core; the reference and the detector are still schematics with estimated wire loads.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | one supply for every block |
| start | in | CMOS, 0 to vdd | rising edge launches the slow ring; any pulse of 1 ns or more converts |
| stop | in | CMOS, 0 to vdd | rising edge launches the fast ring; any pulse of 1 ns or more converts |
| clr | in | CMOS, active high | clears the detector and the launch latches; low arms them |
| clk_ref | in | CMOS, 50 MHz | clock of the start-up trim |
| rst_n | in | CMOS, active low | release starts a trim |
| done | out | CMOS | trim finished, START and STOP enabled |
| code[4:0] | out | CMOS | the interval in steps of Ts - Tf, valid at the rising edge of eoc and held until clr |
| eoc | out | CMOS | end of conversion |
| err | out | CMOS | STOP rose before START, code not valid |

trim[4:0], cal and fs run between hopvernier_trim and the analog blocks and are not pins of the IP.

A conversion goes as follows. After power-up, rst_n is released once the supply has been stable for 2 us, and the trim takes 252 clk_ref cycles (5.04 us, two of them in the reset synchroniser) until done rises. With clr high the detector and the latches are cleared; clr low arms them. The rising edge of START sets the slow latch and launches the slow ring, the rising edge of STOP sets the fast latch and launches the fast ring, and eoc rises once the counter has settled. eoc also clears the latches, which stops both rings, so the code and eoc hold in static storage until clr rises again.

## Set-up and use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Python packages (numpy, scipy, pytest, matplotlib) are installed from PyPI into `build/venv` by the first command. Two commands do all the set-up on a fresh machine:

```
make convert    # one whole-circuit conversion at tt: builds the Python environment, the trim logic and the drawn core, prints the trim code and the four codes
make test       # the pytest tests that CI runs
```

`make convert` runs one ngspice job of 14 to 18 minutes (measured on this machine at tt), after about a minute of set-up. It prints every figure of the convert bench (trim_code, the codes and errors of Tin = 0.25, 0.75, 1.25 and 1.85 ns, the trimmed period and the conversion power).

`signoff run signoff/hopvernier.toml` and `signoff run signoff/hopvernier_core.toml` run every check of the two configurations. Each writes its table to `build/signoff/NAME/spec/table.md` and its figures to `build/signoff/NAME/report.json`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit bd25a0e, with an empty HOME: rc 0, 24 minutes of wall time on 8 cores, about 137 minutes of simulation added up over its 79 runs from their files' times, plus 4 minutes for the fault copies (the three longest: convert at ss_cold 16.8, ff_hot 16.1 and tt 15.3 minutes), and 112 pytest tests passed. They are copied from the `spec/table.md` files that `signoff run` wrote. `signoff run signoff/hopvernier_core.toml` ended `SIGNOFF PASS`, and `signoff run signoff/hopvernier.toml` ended `SIGNOFF PASS`, and signoff/pending lists no open row. Every analog bench simulates the core from its layout (capacitance only); the reference and the detector are schematics with estimated wire loads. signoff's own lines call such runs "schematic" because those two blocks are. The commit after bd25a0e changes only documents (this README, the datasheet and the design review) and removes the datasheet row from signoff/pending.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Conversion error, worst of four, typical | at most 2 LSB | 0.50 LSB | tt | whole circuit, extracted core | met |
| Conversion error, Tin = 0.25 ns | within 2 LSB | -0.50 LSB | ff_hot | whole circuit, extracted core | met |
| Conversion error, Tin = 0.75 ns | within 2 LSB | -0.50 LSB | ff_hot | whole circuit, extracted core | met |
| Conversion error, Tin = 1.25 ns | within 2 LSB | -0.50 LSB | ss_cold | whole circuit, extracted core | met |
| Conversion error, Tin = 1.85 ns | within 2 LSB | 0.50 LSB | ff_hot | whole circuit, extracted core | met |
| Trimmed slow-ring period | 1.95 to 2.05 ns | 2.029 ns | tt | whole circuit, extracted core | met |
| Conversion power | at most 1.5 mW | 1.44 mW | tt | whole circuit, extracted core | met |
| Trimmed step | 93 to 107 ps | 97.3 ps | tt | extracted core | met |
| Step sigma, 30 samples | at most 5 ps | 2.66 ps | tt | extracted core | met |
| Trimmed step, core configuration (core_step) | 93 to 107 ps | 97.3 ps | tt | extracted core | met |
| Untrimmed step (stretch) | 85 to 115 ps | 69.5 ps | ff_hot | extracted core | missed, gates nothing |
| Reference settling after a 10 us ramp | at most 2 us | 0 us | tt | schematic reference, extracted core | met |
| Reference settling from the zero state | at most 2 us | 0.38 us | ss_cold | schematic reference, extracted core | met |
| Reference loop gain, peak | at most -1 dB | -9.04 dB | ss_cold | schematic reference, extracted core | met |
| INL over 0 to 1.9 ns | at most 0.5 LSB | 0.051 LSB | ss_cold | model, edge times from the extracted core | met |
| Model step against the transistors' step | within 5% | +0.77% | ff_hot | model against extracted core | met |
| Accumulated jitter at 19 cycles (stretch) | at most 0.2 LSB rms | 0.014 LSB | ff_hot | model, an estimate from .noise of one ring stage | met |
| Trim testbench failures | 0 | 0 | no corner | Icarus, RTL | met |
| Trim testbench cases | at least 32 | 39 | no corner | Icarus, RTL | met |
| Unknown outputs after reset | 0 | 0 | no corner | Icarus, RTL | met |
| Trim logic slack, slow corner, 5% derate | at least 0 ns | 0.359 ns | ss, 100 C, 1.60 V | routed | met |
| Trim logic slack, fast corner, 5% derate | at least 0 ns | 0.193 ns | ff, -40 C, 1.95 V | routed | met |
| Trim logic detailed-route violations | 0 | 0 | routed once | routed | met |

The core configuration also passed DRC (the kit's KLayout deck and Magic's full rules), LVS against the schematic, extraction, and its planted fault (narrow_unit fails LVS). The models configuration's three planted faults were caught: equal_units fails the step, ring_load (the slow ring's stage load doubled, in the layout script and the schematic) fails model_agreement, and sar_comparison (the SAR comparison inverted) fails the trim testbench.

The model's figures at each corner, from the same run and recorded by `make model-record` in `doc/model.md`:

| Corner | Trim code | Ring law exponent | Model step (ps) | Transistor step (ps) | Agreement | INL (LSB) | Step sigma from mirror mismatch (ps) | Jitter, .noise estimate (LSB rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 0.830 | 97.28 | 97.57 | -0.30% | 0.011 | 1.90 | 0.013 |
| ss_cold | 25 | 0.860 | 100.97 | 100.83 | +0.14% | 0.051 | 2.20 | 0.011 |
| ff_hot | 4 | 0.826 | 98.02 | 97.28 | +0.77% | 0.045 | 1.82 | 0.014 |

The model fits T = A I^-alpha to the slow ring's periods at six trim codes around the trimmed one, with the tail current taken as 32/8 of the masters' current, and predicts the fast ring from 34/8 of it. The transistor step is the slope of the slow and fast edge-time difference over cycles 1 to 19 of one run with both rings at the trimmed code, and the INL is the endpoint INL of the code transitions that the same edge times give. The mirror mismatch comes from the kit's threshold mismatch of nfet_01v8 (3.36 mV um) and the masters' gm/Id. It gives 1.9 ps at tt against the 2.66 ps of the 30-sample run; the rest comes from the rings' own devices, which the model leaves out. The jitter is an estimate: ngspice has no periodic noise analysis, so the bench takes the integrated .noise of one slow-ring stage held at its switching point, with the array units and the reference's poly resistors (both checked to make noise), divides it by the ring node's slew rate, and accumulates the ten transitions of each period over 19 cycles of both rings as independent.

The project's own rows, met at all three corners in the same run unless the status says otherwise:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Code at Tin = 0.02 and 0.05 ns (near_zero_t20, near_zero_t50) | 0 or 1 | 1 | tt |
| Worst error, Tin of 0.02 to 1.9 ns, 1 ns pulses (range_ends) | at most 2 LSB | 0.50 LSB | ss_cold |
| Error at 0.25 and 1.25 ns with 1 ns pulses (pulsed_t250, pulsed_t1250) | within 2 LSB | -0.50 LSB | ss_cold |
| err with STOP 0.5 ns before START, err clear otherwise | set, clear | set, clear | every corner |
| Code and eoc after 10 us of hold | unchanged | unchanged | every corner |
| Code at eoc's rising edge against the final code, edges and sweep decks | 0 mismatches | 0 | every corner |
| Code decreases in the 20 ps sweep (sweep_monotonic) | 0 | 0 | every corner |
| Code transitions in the sweep, 0.80 to 1.04 ns (sweep_transitions) | at least 2 | 2 | ss_cold (3 at tt and ff_hot) |
| Start of code 10, 10 ps sweep (code10_start) | 0.94 to 0.99 ns | 0.94 and 0.99 ns | tt and ss_cold (ff_hot 0.95) |
| Codes at 1.92 and 1.95 ns (top_t1920, top_t1950) | 18 to 20 | 19 to 20 | every corner |
| Gate line settling after an MSB trim step | at most 640 ns | 356 ns | ss_cold |
| Trim code, 10 mismatch samples at ss_cold and ff_hot (trim_margin_code) | 2 to 29 | 4 to 27 | ff_hot, ss_cold |
| Trimmed period by the count rule, same samples (trim_margin_period) | 1.95 to 2.05 ns | 1.978 to 2.025 ns | ss_cold, ff_hot |

The trim and the untrimmed period, from the step bench in the same run (the step bench applies the trim logic's count rule, N_keep = 161, to the periods it measures):

| Corner | Trim code | Trimmed Ts (ns) | Step (ps) | Untrimmed Ts at code 16 (ns) |
|---|---|---|---|---|
| tt | 13 | 1.982 | 97.3 | 1.851 |
| ss_cold | 24 | 2.011 | 100.9 | 2.376 |
| ff_hot | 4 | 2.023 | 98.1 | 1.480 |

At ss_cold the model bench, the sweep and the transfer-curve decks pick code 25 where the step bench picks 24. The step bench measures each trial with both rings running, which shortens the slow period at code 25 enough for its count to pass N_keep; the others run the slow ring alone, as the trim logic does, and keep code 25 (1.988 ns in the model bench's trial, against 2.025 ns at code 24).

The reference gives Iout = Iu (22 + code), a reach of 2.41 to 1 in current, and the extracted core trims to codes 4 to 24 at the locked corners and to 4 to 27 over the mismatch samples. The crossings of the supply and the resistor corner, run once outside CI, are in `doc/crossings.md`, the trim-reach attempts in `doc/attempts/trim-reach.md`, the headroom of every current-setting device at ss_cold in `doc/headroom.md`, and the drawn core's ring capacitances and picture in `doc/layout.md` (31,592 um2 as a bounding box).

Each block's supply current at tt while converting, from `make block-currents` (benches/currents.sp, a separate whole-circuit run with the real trim, averaged from the first START edge to the last eoc edge of the four conversions, so the gaps between conversions are included):

| Block | Supply current (uA) |
|---|---|
| hopvernier_reference | 94.3 |
| hopvernier_core | 486.5 |
| hopvernier_detector | 49.8 |
| whole circuit | 630.6 |

Records made by make targets outside CI, each written with its run's output, failures too:

| Target | Record | What it shows |
|---|---|---|
| `make transfer-curve` | `doc/transfer-curve.md`, `doc/transfer-curve.csv` | the whole circuit at the three corners, Tin from 0 to 2.00 ns in 20 ps steps: codes 0 to 20, no decrease, no missing code, no wrap, every conversion valid |
| `make step-record` | `doc/step-corners.md`, `doc/step-corners.csv` | the step at each corner, nominal and with 10 mismatch samples: sigma 3.27, 3.66 and 4.21 ps, single samples from 90.6 to 106.5 ps |
| `make model-record` | `doc/model.md` | the model bench at the three corners |
| `make area-estimate` | `doc/area.md` | the drawn core's area and the other blocks' estimated areas |
| `make plots` | `doc/transfer-curve.png`, `doc/step-corners.png` | the datasheet's plots, from the records above |
| `make convert-mismatch` | `doc/convert-mismatch.md` | 5 samples at tt, every error within 0.5 LSB, trim codes 11 to 14 |
| `make trim-start-held` | `doc/trim-start-held.md` | START held high through the search trims to code 12 and 2.0291 ns, as with START pulsing |
| `make headroom`, `make block-currents`, `make layout-report` | `doc/headroom.md`, `doc/block-currents.md`, `doc/layout.md` | headroom at ss_cold, supply current by block, the drawn core |

The datasheet, `doc/datasheet.md`, gathers the figures with their sources, the trim procedure, the conversion timing, the area and the plots.

## Known limits

- Intervals at or beyond the trimmed slow period wrap: an interval of about Ts plus the detector's offset reads 0, so the range ends near 1.95 to 2.00 ns, and nothing flags the wrap.
- START and STOP must each stay high for at least 1 ns, the width the benches show, and START must come at least 2.5 ns after clr falls, the time the launch latches need to arm at ss_cold.
- The trim is taken once, at start-up and at the operating temperature. Drift after the trim is not bounded.
- A STOP that rises before START sets err, and the code of that conversion is not valid.
- Only the core is drawn. The reference and the detector are schematics with estimated wire loads, so their areas are estimates (`doc/area.md`).
- A single part's step can leave 93 to 107 ps under mismatch: one of the 10 samples at ff_hot in `make step-record` gave 90.6 ps, although the sigma stays within 5 ps at every corner.
