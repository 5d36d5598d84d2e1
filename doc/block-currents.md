# Supply current of each block

Written by `make block-currents` from benches/currents.sp: the whole circuit at tt with the extracted core, the real trim and the four conversions of the convert bench, each block's vdd pin current averaged from the first START edge to the last eoc edge.

```
currents tt: first=8.2301e-06, last=8.5742e-06, reference=0.00010043, core=0.00053116, detector=4.9949e-05, total=-0.00068154, reference_ua=100.43, core_ua=531.16, detector_ua=49.949, total_ua=681.54
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/currents/spec
```
