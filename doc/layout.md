# Drawn core

Written by `make layout-report` (layout/report.py) from the layout that layout/hopvernier_core.tcl draws and from the capacitance-only netlist that `signoff extract signoff/hopvernier_core.toml` writes.

The top cell hopvernier_core measures 243.37 by 129.81 um, 31592 um2 as a bounding box.

![Drawn core](layout.png)

The mirror array sits in the middle, a 7 by 17 grid of unit places with a full ring of dummies around the 8 masters, the bias device and the 66 ring units. The slow ring is on the left and the fast ring is the same cell mirrored on the right. The launch logic and the cascode bias sit below the array.

## Extracted capacitance of the two rings

Each figure is the total capacitance that extraction puts on the net, to ground and to every other net, without the devices' own capacitance.

| Node | Slow ring (fF) | Fast ring (fF) | Fast - slow (%) |
|---|---|---|---|
| n1 | 14.859 | 14.859 | +0.00 |
| n2 | 15.409 | 15.409 | +0.00 |
| n3 | 15.309 | 15.309 | +0.00 |
| n4 | 15.276 | 15.276 | +0.00 |
| n5 | 15.435 | 15.435 | +0.00 |
| x1 | 5.813 | 5.813 | +0.00 |
| k1 | 6.173 | 6.173 | +0.00 |
| o1 | 7.314 | 7.314 | +0.00 |
| o2 | 4.392 | 4.392 | +0.00 |
| l1 | 6.658 | 6.658 | +0.00 |
| l2 | 3.706 | 3.706 | +0.00 |
| tail | 335.744 | 341.298 | +1.65 |
| out (fs, ff) | 3.623 | 3.623 | +0.00 |
| late (fsd, ffd) | 3.437 | 3.437 | +0.00 |
| en | 24.777 | 24.777 | +0.00 |
| latched input | 7.242 | 7.244 | +0.02 |

The tails differ because the fast ring has 34 units and the slow ring 32, so the fast tail carries two more drain stubs.
