# Conversion power over its limit once the trim logic is counted

The convert bench ran the trim logic in Icarus and powered its stand-ins, an output buffer per pin and one dfxtp_1 on each ring output, from a separate source, so the conversion power left out every cell of the logic. With the cells that fs and ff drive put on the IP's supply as the flow had routed them, the conversion power at tt came to about 2.37 mW against the limit of 1.5 mW (1.371 mW without them), an estimate from its parts, since convert with those cells did not finish.

## Cause

fs and ff reached the logic's registers ungated. After done the 22 ring-clocked registers (dfbbp_1) are held in clear, but their clock pins kept switching at the ring rate through every conversion, and so did the clock trees that the flow had built on the two ring clocks: three clkbuf_16 on ff, three on fs to count[0], and two more that carried fs to the beat sampler's data input. The logic was idle for the whole of every conversion and still drew more power than the detector.

## Fix

- A kit clock gate (dlclkp_1) on each ring clock at the logic's input, enabled by NOT done. The gate takes its enable while its clock is low and passes only whole pulses, and done changes only while both rings are stopped. The beat sampler now reads the gated fs, so after done each ring output drives one gate pin and nothing else. The flow builds its clock trees behind the gates and leaves the two port nets unbuffered.
- The convert bench (benches/trim_clock_network.inc) carries the two gates on the IP's supply with the logic's own enable, brought out of the co-simulation, and the load of the trees and registers behind them. The logic's output buffers are on the IP's supply too. A new row, logic_clocks_still, counts the edges past the gates in the conversions and must read 0.
- trim_tb runs both rings as in conversions after done in every case and counts the edges past the gates. The planted fault ungated_clocks, which ties the enable high, raises its failures to 135.

## Run

- Before the fix, on the logic of d26c5ac: the routed network as the bench's first form had it (the eight clkbuf_16, 22 registers, route capacitances from the flow's extraction at the slow corner) drew 0.999 mW alone at tt, driven by ideal ring waveforms (1.990 and 1.891 ns) in a 40 ns scratch run. convert at tt with it did not finish: scratch copies with the logic's outputs fixed at codes 13 and 16 were stopped after 147 minutes (done at 10 us) and 81 minutes (the schedule moved to 2.2 us), while the same short copy of the gated design read 1.3973 mW in 5 minutes, equal to its full convert. The network alone took 19.0 s of analysis against 1.3 s gated for 1 us idle and 50 ns running. Estimate at tt: 1.397 mW after the fix, less 0.013 mW for the two closed gates alone, plus 0.986 mW, about 2.37 mW.
- After the fix, convert at each corner: tt 1.397 mW (codes 13 and 16, step 99.78 ps, period 1.991 ns), ss_cold 1.276 mW, ff_hot 1.586 mW, gated_clock_edges 0 at every corner, trim_err 0, every conversion error within 0.50 LSB. The three ran side by side with other runs on the 8-core machine and took 60 to 64 minutes each.
- trim_flow on the gated logic: slack 0.296, 0.0914 and 0.184 ns at ss 100 C, ss -40 C and ff -40 C, pulse-width violations 0 at each, route violations 0.
- Scratch ring runs of 60 ns at tt (both rings at codes 13 and 16, reltol 3e-4, trtol 1): 33.3 s with no logic load, 82.6 s with the whole gated network as routed and the gates closed, 163.8 s with them open, 32.5 s and 40.3 s with the two gates and their load alone. This is why the bench stands the trees and registers behind the gates as their load.
- The bench's first form draws one register a leaf and copies the rest with F sources and pin capacitors. Driven alone by ideal ring waveforms at tt (40 ns scratch run), the network drew 0.999 mW in that form against 0.986 mW with every register drawn, in a quarter of the time.
