# Ring-clock pulse width in the trim logic

The own rows trim_pulse_slow, trim_pulse_cold and trim_pulse_fast count the minimum pulse-width and minimum-period violations of the routed trim logic at the three corners that trim_flow times (ss 100 C 1.60 V, ss -40 C 1.60 V and ff -40 C 1.95 V), with fs and ff at their measured waveforms. Each row must read 0. Both rings are high for most of a period, so the ring-clocked registers see a short low phase (0.51 ns of ff at ss_cold, 0.32 ns at ff_hot). With every ring-clocked register a dfrtp, trim_flow gives 20 violations at ss 100 C (worst -0.05 ns), 22 at ss -40 C (worst -0.16 ns) and none at ff -40 C.

## Attempt 1: cell choice, Liberty analysis

We read the minimum low pulse of every register of the kit that can take a rising edge of the ring clock from the Liberty files, at the smallest clock transition of the tables (0.01 ns). Each table adds about 1.5 ns per ns of transition, and the routed clock tree gives about 0.07 ns more than that at the pins.

| Cell | Low pulse at ss -40 C (ns) | Low pulse at ss 100 C (ns) |
|---|---|---|
| dfrtp_1 (as mapped) | 0.550 | 0.464 |
| dfxtp_1 (no clear) | 0.542 | 0.454 |
| dfstp_1 | 0.497 | 0.408 |
| sdfrtp_1 | 0.436 | 0.393 |
| dfbbp_1 | 0.415 | 0.342 |
| dlrtn_1, GATE_N low (master latch) | 0.308 | 0.293 |

At ss -40 C the flip-flops need 0.62 ns against 0.46 ns at the pin. No rising-edge flip-flop needs less than dfbbp, and a register without a clear gains nothing (dfxtp needs 0.54 ns), so dropping the asynchronous clear of ring-domain registers was not pursued. The dlrtn and dlrtp pair was the one candidate with a clear margin.

## Attempt 2: do-not-use list, scratch flow

A scratch flow put dfrtp and dfrbp on the do-not-use list. Synthesis mapped every register to dfrtn behind a clock inverter, and the flow stopped at clock tree synthesis because the constraints name the CLK pins of the first ripple stages (STA-0130). It was not taken further. Note that the route could not have helped, because behind the inverter the short phase reaches the dfrtn as a high on CLK_N, where it needs 0.532 ns at ss -40 C.

## Attempt 3: latch pairs, then dfbbp, mapped in the flow

The RTL stays generic. A techmap file in the flow, read through the flow's latch map hook (LATCH_MAP_FILE, overridden because the platform sets it after the design's config), replaces each rising-edge register with an active-high clear ($_DFF_PP0_, and $_DFF_PP1_ for fresh). These are exactly the 23 registers clocked by fs, ff or the beat pulse, so the clk_ref domain and the ripple stages keep their cells. The trim testbench runs on the RTL and is unchanged.

### Latch pairs

Each register became a dlrtn master, open while the clock is low, and a dlrtp slave that keeps the register's name. fresh became a pair holding its inverse. The flow needed three more changes before it would finish:

- The generated clocks of the ripple counters start at the slave's GATE pin instead of CLK.
- OpenSTA did not return from its first timing update once the stage clocks existed (killed after 60 s in a probe and after 11 min in repair_timing). Disabling the D to Q arc of the five slaves whose Q is a stage clock (first, count[0], cycles[0], tail[0], beats[0]) cured it.
- The tree builder crashed (signal 11) while balancing the insertion delay of fs, so clock tree synthesis ran with -no_insertion_delay.

The slaves' clear releases were set false, because a slave's master is closed and cleared at the same time. Run: `signoff sim signoff/hopvernier.toml trim_flow --out /tmp/logic2/flow2` (flow wall time 168 s).

| Corner | Pulse violations | Worst pulse slack (ns) | Slack in the summary (ns) | Worst path in the setup report (ns) |
|---|---|---|---|---|
| ss 100 C 1.60 V | 0 | +0.12 | 0 | -0.56 |
| ss -40 C 1.60 V | 0 | +0.09 | -0.155 | -0.72 |
| ff -40 C 1.95 V | 0 | +0.21 | 0 | 0 |

The pulse widths close at every corner, with the master needing 0.39 ns low at ss -40 C against 0.49 ns at the pin. The ring-rate paths fail by a wide margin. The master is open only for the low phase, 0.38 ns of the 1.40 ns timing period, while a kit latch takes 0.6 to 0.9 ns to pass a change at the ss corners. At ss -40 C the master's output reaches the slave 0.60 ns after the rising edge and the slave adds 0.87 ns, so finished changes 1.47 ns after the edge, where a dfrtp takes about 0.6 ns. The recovery checks of the masters' clears from started, finished and fresh miss by up to 0.43 ns for the same reason. Note that the summary's slack comes from `sta::worst_slack`, which reported 0 at ss 100 C and -0.155 ns at ss -40 C while the path reports held the violations above. A design with latches would need trim_sta.tcl to take its figure from the path reports. Route violations were 0.

### dfbbp

The same hook mapped each of the 23 registers to dfbbp_1 (SET_B or RESET_B tied high), with the constraints and clock tree as before. A scratch copy of rtl/ and flow/ ran flow/trim_flow.sh with SIGNOFF_DIR set to /tmp/logic2/flow3 (flow wall time 380 s).

| Corner | Pulse violations | Worst pulse slack (ns) | Slack (ns) |
|---|---|---|---|
| ss 100 C 1.60 V | 0 | +0.07 | 0.2925 |
| ss -40 C 1.60 V | 21 | -0.02 | 0.0850 |
| ff -40 C 1.95 V | 0 | +0.20 | 0.1861 |

Route violations were 0. Every ff-clocked register misses at ss -40 C, needing 0.50 ns against 0.48 ns. Meeting that needs a clock transition at the pins of about 0.05 ns instead of 0.07 ns. A second run with sink clusters of 4 and a 20 um cluster diameter (/tmp/logic2/flow4, 377 s) built the same tree (leaf fanouts 9 to 14) and gave the same figures.

## Status

The gap is not closed at ss -40 C. The latch pairs clear every pulse check but cost 0.56 to 0.72 ns on the ring-rate paths, so they were not kept. The dfbbp mapping was kept (flow/ring_flops.v through the flow's latch-map hook), because it meets ss 100 C and ff -40 C with more setup and hold slack than before and cuts the worst miss at ss -40 C from 0.16 to 0.02 ns. trim_flow on the kept files (`signoff sim signoff/hopvernier.toml trim_flow`, flow wall time 6 min) gave slack_slow_ns 0.2925, slack_cold_ns 0.085, slack_fast_ns 0.1861, pulse violations 0, 21 and 0, route violations 0. trim_pulse_slow is met, and trim_pulse_cold stays in signoff/pending with 21 violations after three attempts. The remaining options are a clock tree built for a lower transition at the ring-clocked pins together with dfbbp, which would close by about 0.02 ns at best, and a core output stage with a duty cycle nearer 50%, which removes the short phase at its source.

The waveforms above were measured before xbd was added to the ring's output buffer. Measured again on the extracted core with xbd, fs and ff are high for 41 to 43% of a period at ss_cold and ff_hot, the low phase is about 1.1 ns and the high phase 0.79 to 0.84 ns. trim_flow on the same logic with that waveform gives 0 violations at every corner (worst pulse slack +0.22 ns at ss -40 C), so trim_pulse_cold is met and no longer pending.
