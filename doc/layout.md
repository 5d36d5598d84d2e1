# Drawn core

Written by `make layout-report` (layout/report.py) from the layout that layout/hopvernier_core.tcl draws and from the capacitance-only netlist that `signoff extract signoff/hopvernier_core.toml` writes.

The top cell hopvernier_core measures 278.07 by 136.81 um, 38043 um2 as a bounding box.

![Drawn core](layout.png)

The mirror array sits in the middle, a 7 by 19 grid of unit places. A ring of dummies and five dummy places inside it surround the 8 masters, the bias device, the 65 whole ring units (32 slow, 33 fast) and the six places of the fast ring's fraction group, and all of them are point-symmetric about the centre place. The three middle columns hold the fraction places and are 4 um wider than the others, because a fraction element is 10 um long against the unit's 6 um. The units in those columns sit in the middle of their places. The slow ring is on the left and the fast ring is the same cell mirrored on the right, each with a decoupling capacitor above it (xcdi on iref, xcdv on vc). The launch logic and the cascode bias sit below the array.

Every array row carries its tracks in the order vc, vss, iref, vss, tail_s, vss, tail_f, vss from the bottom up. Each tail has vss on both sides, and three tracks lie between vc and the nearer tail.

## Extracted capacitance of the two rings

Each figure is the total capacitance that extraction puts on the net, to ground and to every other net, without the devices' own capacitance.

| Node | Slow ring (fF) | Fast ring (fF) | Fast - slow (%) |
|---|---|---|---|
| n1 | 14.958 | 14.958 | +0.00 |
| n2 | 14.951 | 14.951 | +0.00 |
| n3 | 15.416 | 15.416 | +0.00 |
| n4 | 15.380 | 15.380 | +0.00 |
| n5 | 16.286 | 16.286 | +0.00 |
| x1 | 5.814 | 5.814 | +0.00 |
| k1 | 6.181 | 6.181 | +0.00 |
| o1 | 7.985 | 7.986 | +0.00 |
| o2 | 4.392 | 4.392 | +0.00 |
| l1 | 7.351 | 7.351 | +0.00 |
| l2 | 3.724 | 3.724 | +0.00 |
| tail | 373.724 | 373.107 | -0.17 |
| out (fs, ff) | 3.623 | 3.623 | +0.00 |
| late (fsd, ffd) | 3.459 | 3.459 | +0.00 |
| en | 25.869 | 25.868 | +0.00 |
| latched input | 7.242 | 7.244 | +0.03 |

The fast tail carries one whole unit more than the slow tail and the fraction group's six drain connections. The slow tail's array tracks are drawn wider to make up that metal.

## Coupling from the tails into the bias lines

Each figure is the extracted capacitance between the two nets alone. The release 1 figures are from the release 1 layout, in which both tails ran beside the iref track and every unit's stubs ran through all tracks.

| Coupling | Release 1, slow (fF) | Release 1, fast (fF) | Slow (fF) | Fast (fF) |
|---|---|---|---|---|
| iref to tail | 105.36 | 105.07 | 7.51 | 7.52 |
| vc to tail | 29.06 | 30.48 | 15.46 | 17.02 |
