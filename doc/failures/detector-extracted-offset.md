# Extracted core moved code 10 late

With the detector's ff path matched to its fs path, code 10 began near 1.01 ns at tt and 1.05 ns at ss_cold on the extracted core, outside the 0.94 to 0.99 ns window. The fast ring's first edge leads the slow ring's by about 0.12 ns at the same launch time, and the matched paths no longer made up for it. The dummy inverter xfftrim on the ff path brings the start back to about 0.96 ns.

Early scratch runs also gave a false offset spread of 135 ps, because they used trim codes from an older design (Ts of 1.86 and 2.18 ns). Offsets are now always taken at the code the .control search finds in the same deck.
