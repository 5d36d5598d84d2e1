# Supply current of each block

Written by `make block-currents` from benches/currents.sp: the whole circuit at tt with the extracted core, the real trim and the four conversions of the convert bench, each block's vdd pin current averaged from the first START edge to the last eoc edge.

```
currents tt: first=8.2301e-06, last=8.5745e-06, reference=9.4311e-05, core=0.00048646, detector=4.9825e-05, total=-0.0006306, reference_ua=94.311, core_ua=486.46, detector_ua=49.825, total_ua=630.6
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/currents/spec
```
