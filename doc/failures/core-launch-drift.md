# First ring period after a launch read short

With both rings launched together at ss_cold (trim 25, ratio 16), the step over cycles 1 to 19 was 101.29 ps against a steady 100.28 ps over cycles 20 to 180, a drift of +1.01 ps. It was +0.28 ps at tt, +0.09 ps at ff_hot and +0.20 ps at ff, 1.98 V, -40 C. Each ring launched alone showed it too, so the ring-alone step that the step bench uses moved from 102.12 to 100.25 ps at ss_cold.

## Cause

Almost all of it sat in the first period. At ss_cold the first period of fs was 49 ps short and that of ff 68 ps short, while periods 2 to 19 of the two rings were short by the same 7 ps, which the step cancels. The ring nodes themselves showed no such first period: n5 fell at the same point of every cycle, and the extra delay appeared between n5 and o1, the first node of the output buffer.

The sink of the first buffer stage pulls o1 down at a nearly constant current. While the ring runs, the high phase of n5 ends before o1 reaches vss, and o1 starts each rising edge from about 94 mV (slow ring) or 128 mV (fast ring, shorter phase). A stopped ring holds o1 at vss, so the first rising edge after a launch started lower and came 45 to 56 ps later at o1. The fast ring lost more, and the difference, spread over 19 cycles, was the step's drift. This is why the probes of the design review (Review of release 2 as built, S2) that held iref or vc left the step's drift in place, and why it was the same share of the step at every ratio code.

## Fix

An nfet of 0.42/0.5 um (xbd) from o1 to vss, gated by n5, empties o1 early in each high phase of n5, so every rising edge starts from vss, the first one included. The same device is added to the output buffer of the layout, and the late tap keeps its old buffer. At tt and at ff the tail, and with it the low level of n5, is high enough that xbd conducts a little while o1 is high. This costs about 9 uA of supply current at tt with both rings running, and at these corners the first period now reads 24 to 42 ps long, in both rings alike. The gate and wiring of xbd load n5, so both periods are about 1.1% longer at the same codes.

## Run

A scratch deck copied from the step bench ran the extracted core at fixed codes for 400 ns (tran 10p 400n 0 10p, reltol 1e-4), each ring alone and both launched together, and took the step over cycles 1 to 19 against cycles 20 to 180 from the fs and ff rising edges.

| Corner | Codes (trim, ratio) | Drift, both rings, before (ps) | After (ps) |
|---|---|---|---|
| ss_cold | 25, 16 | +1.01 | -0.05 |
| tt | 12, 16 | +0.28 | -0.14 |
| ff_hot | 4, 15 | +0.09 | -0.19 |
| ff, 1.98 V, -40 C | 7, 11 | +0.20 | -0.20 |

At ss_cold the ring-alone step now moves by +0.75 ps instead of +1.87 ps, and at tt by +0.02 ps instead of +0.51 ps.

Periods 2 to 19 of both rings still run about 0.3% short at ss_cold while iref and vc settle after the launch, and the tail keeper still holds the idle tail 36 mV below its running level at ss_cold and 35 to 120 mV above it at tt and ff.
