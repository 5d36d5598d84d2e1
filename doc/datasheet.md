# hopvernier datasheet

hopvernier is a time-to-digital core for SKY130. It measures the interval Tin between a rising edge on START and a rising edge on STOP, from 0 up to one slow-ring period of 2.00 ns, and returns a 5-bit code in steps of 100 ps. START launches a slow ring oscillator (Ts = 2.00 ns after trim) and STOP a fast one (Tf about 1.90 ns). Each cycle the fast ring gains Ts - Tf on the slow ring, and the code is the number of fast cycles until its edge passes the slow ring's edge.

Both rings take their current from one trimmed reference through one array of matched mirror units, 32 units to the slow ring and 33.5 + ratio/32 to the fast ring. A period search trims the reference so that the slow period is 2.00 ns, and a step search then sets the ratio code so that Ts/(Ts - Tf) is 20 on every part. No calibration run is needed after the two searches.

| Block | Contents | Form |
|---|---|---|
| hopvernier_reference | beta multiplier on res_high_po with a CTAT leg, start-up, 5-bit trim DAC, Iout = Iu (22 + code) | schematic |
| hopvernier_core | input buffers, edge-set launch latches, launch gates, cascode bias, mirror array (8 masters, 32 slow, 33 fast, a fixed half unit and a 5-bit fraction group, 53 dummies), two tail-fed five-stage rings, MIM decoupling on iref and vc | drawn and extracted |
| hopvernier_detector | three TSPC flip-flops, range and order flags, static eoc latch, 5-bit counter with preset | schematic |
| hopvernier_trim | period search (successive approximation, 8-bit ripple counter with overflow flag) and step search (beat sampler, cycle and tail counters), behind two kit clock gates on fs and ff that close when done rises | SystemVerilog, placed and routed on sky130_fd_sc_hd |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for every block |
| start | in | rising edge launches the slow ring |
| stop | in | rising edge launches the fast ring |
| clr | in | high clears the detector and the launch latches, low arms them |
| clk_ref | in | 50 MHz clock of the start-up trim |
| rst_n | in | active low; its release starts a trim |
| done | out | both searches finished; START and STOP are ignored until it rises |
| trim_err | out | static, cleared by rst_n: a search ended on code 0 or 31, a step trial timed out, or the step search's rerun still read a count outside 157 to 163; the step may be off, see the trim procedure |
| code[4:0] | out | the interval in steps of Ts - Tf, valid at the rising edge of eoc and held until clr |
| eoc | out | end of conversion |
| err | out | STOP rose before START; the code is not valid |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| START and STOP | CMOS levels, each from a 50 ohm source with 100 ps edges, pulses of 1 ns or more |
| clk_ref | 50 MHz |
| Simulated corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors) |

## Trim procedure

1. Apply the supply. The reference starts by itself and settles within 2 us of the end of a 10 us ramp.
2. Release rst_n once the supply has been stable for 2 us, with clk_ref running.
3. Period search. hopvernier_trim searches the five trim bits, MSB first from 10000, with ratio at 16. For each bit it waits 32 clk_ref cycles for the array's gate line, runs the slow ring alone for 16 cycles (320 ns) while a ripple counter counts its edges, and reads the count two cycles after the ring stops. The bit is kept while the count is at most 161 (N_KEEP) and no overflow occurred, which centres the period on 2.00 ns. This takes 252 clk_ref cycles, two of them in the reset synchroniser.
4. Step search. With the trim fixed, each trial waits 32 cycles and then runs both rings. fs is sampled on every rising ff edge through two flip-flops, a rise of the sample after three equal samples is a beat (on the drawn core fs is high for 41 to 42% of a period at ss_cold and ff_hot, which leaves about twelve low samples a beat), and the ff edges from the first beat to the ninth are counted (8 beats, 8 Ts/(Ts - Tf), 160 for a 100 ps step). Both rings stop at the ninth beat, and the count is read three cycles later. The first trial runs at ratio 16; a table of 31 count thresholds, the count predicted along 1/count with the design slope of 2.4 counts a code, gives the largest ratio code that keeps a count of at least 159 (N_BEAT). The second trial runs at that code and keeps it, moves it down by one if its count is below 159, or up by one if it is 162 or more. A confirming count outside 157 to 163 means the estimate was more than one code off, most often because the sampler missed a beat. The logic then runs both trials once more from ratio 16, and takes its estimate from the lower of the two counts at code 16, since a missed beat only lengthens a count. A trial with no ninth beat within 25 cycles reads as the largest count and sets trim_err. Each trial takes at most 60 cycles.
5. done rises after both searches, at most 372 clk_ref cycles (7.44 us) after rst_n is released, or 492 cycles (9.84 us) with the rerun. The trim and ratio codes then stay fixed until the next reset.

trim_err is set when either search ends on code 0 or 31 (beyond the reach of 2 to 29 that every simulated part needed), when a step trial times out, or when the rerun's confirming count is still outside 157 to 163. In the trim testbench a dead or stuck ring and a part outside the trim's reach set it. The codes are then the logic's best guess and the step may be off by more than the 97 to 103 ps the searches hold. A user who sees trim_err should pulse rst_n to trim again, with clk_ref and the supply within their ranges, and treat the part as failed if it is set again.

The trim is taken once, at the operating temperature. Drift of the period and the step after the trim is not bounded. START and STOP have no effect during the searches: the launch gates are enabled by done, and the launch latches and the detector are held clear while done is low, so an edge during the trim is never kept and no ring edge of the step search is counted.

## Conversion timing

| Parameter | Value | Source |
|---|---|---|
| START and STOP pulse width | 1 ns or more (the width the benches apply; shorter pulses were not simulated) | whole circuit, extracted core |
| clr low to START | 2.5 ns or more, the time the launch latches need to arm at ss_cold | extracted core (step bench) |
| eoc after STOP | not recorded as a figure; every one of the 303 conversions of the transfer-curve record (release 1) saw eoc within its slot, and the code_at_eoc rows of release 2 hold at every corner, which leaves 22 ns + 20 Tin from clr release to clr rising | whole circuit, extracted core (`make transfer-curve`) |
| code valid | at the rising edge of eoc, held in static storage until clr rises | whole circuit (code_at_eoc rows, every corner) |
| Range | codes 0 to 20 for Tin of 0 to 2.00 ns, no missing code and no wrap below 2.00 ns at any corner; Tin beyond about Ts plus the detector's offset wraps to 0 | whole circuit (`make transfer-curve`, top_t1920 and top_t1950 rows) |

eoc also clears the launch latches, which stops both rings, so a held code draws no ring current.

## Performance

### Release 2, after both searches

From the rehearsal of `.ci/run` on a clean clone of commit 1788130 (rc 0, hopvernier SIGNOFF OPEN with ring_pulling and trim_pulse_cold pending, hopvernier_core SIGNOFF PASS). The step bench's step is Ts - Tf over cycles 1 to 19 with both rings running at the codes its searches picked, which were convert's codes at every corner. convert runs the real searches in the trim logic and reads the step from the ring edges of its four conversions.

| Parameter | Limit | tt | ss_cold | ff_hot | ff, 1.98 V, -40 C | Source |
|---|---|---|---|---|---|---|
| Trim code, ratio code | | 13, 16 | 25, 16 | 4, 16 | 7, 12 | extracted core, step bench |
| Step after both searches | 97 to 103 ps | 99.3 ps | 99.8 ps | 101.1 ps | 99.9 ps | extracted core, step bench |
| Step over mismatch samples | 93 to 107 ps each | 30 samples, sigma 0.79 ps | 10 samples | 10 samples, up to 102.2 ps | 10 samples, 98.0 to 102.1 ps | extracted core, step bench |
| Trim and ratio codes over the 10-sample sets | 2 to 29 | | trim up to 28, ratio up to 23 | trim from 4, ratio from 11 | ratio 8 to 18 | extracted core, step bench |
| Launch drift of the step, cycles 1 to 19 against 20 to 180 | within 0.3 ps | -0.20 ps | -0.12 ps | -0.21 ps | -0.26 ps | extracted core, step bench with pulling = 1 |
| Ring pulling, cycles 1 to 19 | within 2 ps | -1.77 ps | -4.20 ps | +0.29 ps | -1.41 ps | extracted core, missed at ss_cold |
| Step with both rings running, 10 ps bound | | 99.6 ps | 100.5 ps | 101.2 ps | 100.3 ps | extracted core, step bench with pulling = 1 |
| Trim code, ratio code, real searches | | 13, 16 | 25, 16 | 4, 16 | | whole circuit, convert |
| trim_err | 0 | 0 | 0 | 0 | | whole circuit, convert |
| Step read from the conversions | 97 to 103 ps | 99.7 ps | 100.1 ps | 101.7 ps | | whole circuit, convert |
| Conversion error at 0.25, 0.75, 1.25, 1.85 ns | within 2 LSB | within 0.50 LSB | within 0.50 LSB | within 0.50 LSB | | whole circuit, convert |
| Trimmed slow period | 1.95 to 2.05 ns | 1.991 ns | 2.000 ns | 2.011 ns | | whole circuit, convert |
| Conversion power, the trim logic's clock gates counted | at most 1.5 mW | 1.397 mW | 1.276 mW | 1.586 mW | | whole circuit, convert on ff16361 (limit at tt) |
| Start of code 10 | 0.94 to 0.99 ns | 0.95 ns | 0.96 ns | 0.99 ns | | whole circuit, sweep |
| Worst error, Tin of 0.02 to 1.9 ns | within 2 LSB | 0.50 LSB | 0.50 LSB | 1.00 LSB | | whole circuit, edges |
| Model step against the transistors' step | within 5% | | | -3.69% (worst) | | model |
| INL over 0 to 1.9 ns | at most 0.5 LSB | | 0.044 LSB (worst) | | | model |

The supply current by block at tt, from `make block-currents` on commit 1788130 (doc/block-currents.md), averaged from the first START edge to the last eoc edge of convert's four conversions: reference 95.7 uA, core 445.8 uA, detector 56.3 uA, 597.8 uA in all. The release 1 record gave 486.5 uA for the core. The late tap's sinks no longer carry current, which pays for the launch fix xbd (design review S2). That record predates the trim logic's clock gates. After done the ring outputs drive only the two gates, and the conversion power at tt reads 1.397 mW with them and the logic's output buffers on the IP's supply, against 1.371 mW in the rehearsal, where the bench left the logic out (design review W2).

The step sigma at tt fell from 2.66 ps (period trim alone, release 1) to 0.79 ps, because the step search takes out each part's ring mismatch to within one ratio code (about 1.5 ps of step). The conversion power at ss_cold and ff_hot is printed by the convert bench, and the limit applies at tt.

### Release 1, period trim alone

Every figure names its source: the whole circuit at transistor level with the extracted core (reference and detector as schematics), the extracted core with the schematic reference, or the model. Figures marked CI come from the run of `.ci/run` on a clean clone of commit bd25a0e. The model's figures come from the model bench (hopvernier/model_bench.py), which fits a ring law on simulated slow-ring periods and is recorded in `doc/model.md`.

| Parameter | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Trimmed step Ts - Tf | 93 to 107 ps | 97.3 ps | 100.9 ps | 98.1 ps | extracted core | CI |
| Step sigma, 30 mismatch samples at tt | at most 5 ps | 2.66 ps | | | extracted core | CI |
| Step sigma, 10 mismatch samples | at most 5 ps | 3.27 ps | 3.66 ps | 4.21 ps | extracted core | `make step-record` |
| Step over those samples | | 92.5 to 104.1 ps | 95.9 to 106.5 ps | 90.6 to 104.8 ps | extracted core | `make step-record` |
| Conversion error, Tin = 0.25, 0.75, 1.25, 1.85 ns | within 2 LSB | within 0.50 LSB | within 0.50 LSB | within 0.50 LSB | whole circuit | CI |
| Trimmed slow period | 1.95 to 2.05 ns | 2.029 ns | 1.984 ns | 2.010 ns | whole circuit | CI |
| Conversion power | at most 1.5 mW | 1.44 mW | | | whole circuit | CI |
| Reference settling after a 10 us ramp | at most 2 us | 0 us | 0 us | 0 us | schematic reference, extracted core | CI |
| Untrimmed step, trim code 16 (stretch) | 85 to 115 ps | 90.3 ps | 121.1 ps | 69.5 ps | extracted core | CI |
| INL over 0 to 1.9 ns | at most 0.5 LSB | 0.011 LSB | 0.051 LSB | 0.045 LSB | model | `make model-record` |
| Model step against transistor step | within 5% | -0.30% | +0.14% | +0.77% | model and extracted core | `make model-record` |
| Accumulated jitter at 19 cycles, rms (stretch) | at most 0.2 LSB | 0.013 LSB | 0.011 LSB | 0.014 LSB | model, an estimate from .noise of one ring stage | `make model-record` |
| Step sigma from mirror mismatch alone | | 1.90 ps | 2.20 ps | 1.82 ps | model | `make model-record` |

The mismatch samples of the step record show that the step of a single part can leave the nominal limit of 93 to 107 ps (90.6 ps in one of the 10 samples at ff_hot), although the sigma stays within its limit at every corner. The model's mirror mismatch, from the kit's threshold mismatch (3.36 mV um for nfet_01v8) and the units' gm/Id, explains only part of the sigma. The rest comes from the ring devices' own mismatch, which the model does not include.

The jitter figure is an estimate. ngspice has no periodic noise analysis, so the model takes the noise of one slow-ring stage held at its switching point from .noise (with the array units and the reference's poly resistors, whose noise the bench checks is present), divides it by the ring node's slew rate from the transient, and accumulates the ten transitions of each period and 19 periods of each ring as independent.

## Trim logic

| Figure | Value | Source |
|---|---|---|
| Self-checking testbench | 222 cases: the 203 of release 2, and lost beats in the first, the confirming and the rerun's trial, dead slow and fast rings, fs stuck high and low, a ring that needs trim code 33 and a step that needs ratio code 34. After done in every case both rings run as in conversions, and no edge may pass the clock gates. 0 failures, 0 unknown outputs after reset | Icarus, trim_tb on ff16361 |
| Worst slack, ss 100 C 1.60 V, 5% derate | 0.296 ns | routed, trim_flow on ff16361 |
| Worst slack, ss -40 C 1.60 V, 5% derate | 0.0914 ns | routed, trim_flow on ff16361 |
| Worst slack, ff -40 C 1.95 V, 5% derate | 0.184 ns | routed, trim_flow on ff16361 |
| Pulse-width and minimum-period violations, fs and ff at their measured waveforms | 0 at every corner; worst slack +0.23 ns at ss 100 C, +0.18 ns at ss -40 C, +0.64 ns at ff -40 C | routed, trim_flow on ff16361 |
| Detailed-route violations | 0 | routed, trim_flow on ff16361 |

fs and ff enter the logic through a kit clock gate each (dlclkp_1), enabled while done is low. A gate takes its enable while its clock is low and passes only whole pulses, and done changes only while both rings are stopped. The beat sampler reads the gated fs, and the flow builds its clock trees behind the gates, so after done each ring output drives one gate pin and no register of the logic is clocked during a conversion. The registers clocked by the gated fs and ff and by the beat pulse are mapped to dfbbp (flow/ring_flops.v). fs and ff are constrained with the waveform of the extracted core, both rings running at the trimmed codes and each output loaded by a kit clock buffer, measured at vdd/2 over cycles 3 to 18:

| Corner | Codes (trim, ratio) | fs period | fs high | ff period | ff high |
|---|---|---|---|---|---|
| ss_cold (timing corners ss 100 C and ss -40 C) | 25, 16 | 2.000 ns | 0.835 ns (41.8%) | 1.899 ns | 0.817 ns (43.0%) |
| ff_hot (timing corner ff -40 C) | 4, 16 | 2.011 ns | 0.824 ns (41.0%) | 1.909 ns | 0.793 ns (41.6%) |

The high phase is the short one. At ss -40 C a dfbbp needs 0.62 ns high at its pin against 0.80 ns behind the clock gate and tree.

The trim_flow figures above come from `signoff sim signoff/hopvernier.toml trim_flow` on commit ff16361 with this waveform (flow wall time 238 s). The waveform comes from a scratch deck of both rings launched together at fixed codes through signoff sim (50 ns, reltol 1e-4, 10 ps bound), which is not part of the project.

fs and ff are each timed as a 1.40 ns clock, below the fastest first trial period that the step bench measured (1.457 ns at ff_hot over 10 mismatch samples in release 1), and each ripple stage as its own clock. The ring-rate logic of the beat sampler is a pipeline of one gate a stage, because at the slow corner a flip-flop leaves room for about one inverting gate at 1.40 ns. Both rings run for about 0.67 us in all at a 100 ps step at the drawn core's launch phase, and up to 0.76 us at the worst phase with a 90 ps step (trim testbench).

## Area

| Block | Area (um2) | Source |
|---|---|---|
| hopvernier_core | 37,400 | drawn, bounding box of the layout (`doc/layout.md`) |
| hopvernier_reference | about 12,600 | estimate from device footprints (`doc/area.md`) |
| hopvernier_detector | about 1,600 | estimate from device footprints (`doc/area.md`) |
| hopvernier_trim | 2,829 (core), 3,281 (die) for the release 1 logic (113 cells); the release 2 logic was routed but its area not recorded | placed and routed by the flow script |

The estimated blocks are not drawn. Their figures scale the footprint of their devices by the ratio that the drawn core shows between its area and its own device footprint, so they say nothing about routing of those blocks.

## Plots

![Transfer curve at the three corners](transfer-curve.png)

The transfer curve comes from `make transfer-curve`, the whole circuit with the extracted core at each corner, Tin from 0 to 2.00 ns in 20 ps steps (`doc/transfer-curve.md`).

![Step over corners and mismatch](step-corners.png)

The step at each corner, nominal and over 10 fixed-seed mismatch samples, from `make step-record` (`doc/step-corners.md`), recorded in release 1 with the period trim alone; it was not rerun after the step search was added.

![Drawn core](layout.png)

The drawn core, from `make layout-report`: the mirror array in the middle, the slow ring on the left and its mirror image, the fast ring, on the right.

## Known limits

- Intervals at or beyond the trimmed slow period wrap: Tin of about Ts plus the detector's offset reads 0, so the range ends between 1.95 and 2.00 ns, and nothing flags the wrap.
- The trim is taken once, at start-up. Drift after the trim, with temperature or supply, is not bounded.
- START and STOP pulses shorter than 1 ns were not simulated.
- A STOP that rises before START sets err, and the code of that conversion is not valid.
- The untrimmed step misses its stretch row at ff_hot and ss_cold; the searches are required.
- With mismatch the start of code 10 spreads beyond its nominal window: 5 samples at tt read 0.94 to 1.02 ns (sigma 32 ps) against 0.96 ns nominal (`make code10-mismatch`, `doc/code10-mismatch.md`, on 21f1e95). Every sample still read 19 or 20 at 1.92 and 1.95 ns, so none wrapped.
- Ring pulling is missed at tt (-2.07 ps) and ss_cold (-4.12 ps) after three recorded attempts, see `doc/attempts/ring-pulling.md`.
- Only the core is drawn. The reference and the detector are schematics with estimated wire loads, and their areas are estimates.
