# Drawn ring 29% slower than its schematic

The schematic ring carried an estimated 3 fF of wiring on each node. The first drawn ring, with the 19 um switches of the schematic, carried 18.2 to 18.8 fF, of which about 13 fF is metal over and beside the wide devices' own stripes. At the same tail current its period rose from 1.818 to 2.351 ns (tt, ideal 210 uA tail), and with it in the step bench ss_cold ran out of trim codes (code 31, 2.28 ns) and tt moved from code 12 to 24.

Raising the unit current by 1.35 to make up for it would have put the conversion power near its 1.5 mW limit, because the rings' supply current is their tail current. The ring's switches are now 14.5 um instead, which takes the device share of each node down by about a quarter while the wiring stays near 16 fF, and the unit current rose by 3.8% and then 1.85% to centre the trim. The extracted core then trims to code 13 at tt, 24 at ss_cold and 4 at ff_hot. The narrower switches raised the step sigma over 30 samples from 2.68 ps (schematic, 19 um) to 4.02 ps (extracted, 14.5 um), inside the 5 ps limit.
