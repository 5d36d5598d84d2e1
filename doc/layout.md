# Drawn core

Written by `make layout-report` (layout/report.py) from the layout that layout/hopvernier_core.tcl draws and from the capacitance-only netlist that `signoff extract signoff/hopvernier_core.toml` writes.

The top cell hopvernier_core measures 243.37 by 129.81 um, 31592 um2 as a bounding box.

![Drawn core](layout.png)

The mirror array sits in the middle, a 7 by 17 grid of unit places with a full ring of dummies around the 8 masters, the bias device and the 66 ring units. The slow ring is on the left and the fast ring is the same cell mirrored on the right. The launch logic and the cascode bias sit below the array.

## Extracted capacitance of the two rings

Each figure is the total capacitance that extraction puts on the net, to ground and to every other net, without the devices' own capacitance.

| Node | Slow ring (fF) | Fast ring (fF) | Fast - slow (%) |
|---|---|---|---|
| n1 | 15.703 | 15.703 | +0.00 |
| n2 | 16.242 | 16.242 | +0.00 |
| n3 | 16.176 | 16.176 | +0.00 |
| n4 | 16.110 | 16.110 | +0.00 |
| n5 | 16.268 | 16.268 | +0.00 |
| x1 | 6.396 | 6.396 | +0.00 |
| k1 | 6.813 | 6.813 | +0.00 |
| o1 | 7.708 | 7.708 | +0.00 |
| o2 | 4.392 | 4.392 | +0.00 |
| l1 | 7.054 | 7.054 | +0.00 |
| l2 | 3.706 | 3.706 | +0.00 |
| tail | 338.393 | 343.957 | +1.64 |
| out (fs, ff) | 3.623 | 3.623 | +0.00 |
| late (fsd, ffd) | 3.437 | 3.437 | +0.00 |
| en | 25.002 | 25.002 | +0.00 |
| latched input | 7.242 | 7.244 | +0.02 |

The tails differ because the fast ring has 34 units and the slow ring 32, so the fast tail carries two more drain stubs.
