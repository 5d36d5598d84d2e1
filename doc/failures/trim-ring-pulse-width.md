# Ring clocks' low time below the kit's minimum pulse at the ss corners

trim_flow now checks minimum pulse width and minimum period at each corner it times, with fs and ff defined by their measured waveforms. On the routed trim logic the ff and fs flip-flops miss their minimum low pulse at both ss corners: 20 violations at ss 100 C 1.60 V (worst -0.05 ns) and 22 at ss -40 C 1.60 V (worst -0.16 ns). The ff -40 C 1.95 V corner has none.

## Cause

Both ring outputs are high for most of a period, so the short phase that the flip-flops see is the low one. With both rings running at the trimmed codes we measured at vdd/2:

| Corner | Codes (trim, ratio) | fs period | fs high | fs low | ff period | ff high | ff low |
|---|---|---|---|---|---|---|---|
| tt | 12, 16 | 2.024 ns | 74.1% | 0.52 ns | 1.922 ns | 77.2% | 0.44 ns |
| ss_cold | 25, 16 | 1.989 ns | 69.1% | 0.61 ns | 1.890 ns | 73.1% | 0.50 ns |
| ff_hot | 4, 15 | 1.995 ns | 79.8% | 0.40 ns | 1.896 ns | 82.8% | 0.32 ns |

Each figure is the mean over cycles 3 to 18, and each low time the shortest. The high time of both rings is nearly the same in ns at each corner, so the 5% shorter fast period comes almost entirely out of its low time.

A dfrtp needs 0.46 ns low at ss 100 C and 0.55 ns at ss -40 C with a sharp clock, and about 1.5 ns more per ns of clock slew. The clock tree also shortens the low pulse by 0.05 to 0.09 ns. At ss -40 C the flip-flops need 0.62 ns against 0.46 ns at the pin. No rising-edge flip-flop of the kit needs less than 0.41 ns low at ss -40 C (dfbbp), so a cell swap alone does not close the cold corner.

The kit's figures may be pessimistic, since a kit flip-flop simulated as a toggle at ss_cold still toggled with 0.275 ns low, but the flow judges against them.

## Fix

Partly closed after three recorded attempts (Ring-clock pulse width in the trim logic, Attempts 1 to 3). The ring-clocked registers are now mapped to dfbbp, which meets ss 100 C and ff -40 C and leaves 21 violations of 0.02 ns at ss -40 C.

- A scratch flow with dfrtp and dfrbp on the do-not-use list mapped every register to dfrtn behind a clock inverter and stopped at clock tree synthesis, because the constraints name the CLK pins. Behind the inverter the dfrtn sees the short phase as a high on CLK_N, where it needs 0.532 ns at ss -40 C, so it would not have helped.
- Latch pairs (dlrtn master, dlrtp slave) mapped in the flow clear every pulse check, with 0.39 ns needed against 0.49 ns at ss -40 C. But the master is open only for the low phase, so the pair passes a change 1.47 ns after the rising edge at ss -40 C, and the ring-rate paths miss by 0.56 ns at ss 100 C and 0.72 ns at ss -40 C.
- dfbbp mapped in the flow meets ss 100 C and ff -40 C, and leaves 21 violations of 0.02 ns at ss -40 C (0.50 ns needed, 0.48 ns at the pin), with slacks of 0.2925, 0.0850 and 0.1861 ns. Smaller clock tree clusters did not change the tree.
- Falling-edge flip-flops on ff would need about 0.34 ns. But finished then rises just after a fall of ff, and the ring stop lands close to the next rise of ff. The forced fall at the stop becomes an active edge that may be a runt, seen by both the cycle and the tail counter. With rising edges the stop lands inside the long high phase and its fall is not an active edge.

What is left is dfbbp with a clock tree that brings the transition at the ring-clocked pins from about 0.07 to 0.05 ns, which would close by about 0.02 ns at best, or a core output stage with a duty cycle near 50%, which removes the short phase at its source.

The duty cycles in the table above predate xbd in the ring's output buffer. With xbd both outputs are high for 41 to 43% of a period, and trim_flow with that waveform meets every corner, so the miss is closed (Ring-clock pulse width in the trim logic, Status).

## Run

Waveforms from a scratch deck of both rings launched together at fixed codes (50 ns, reltol 1e-4, 40 ps bound) through signoff sim at tt, ss_cold and ff_hot. trim_flow in /tmp/logic/flow2: slack_slow_ns 0.1938, slack_cold_ns 0.0993, slack_fast_ns 0.082, pulse_violations_slow 20, pulse_violations_cold 22, pulse_violations_fast 0, route_violations 0. The same waveforms at the fast corner with the ff low time cut to 0.01 ns gave 21 violations.
