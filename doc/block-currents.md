# Supply current of each block

Written by `make block-currents` from benches/currents.sp: the whole circuit at tt with the extracted core, the real trim and the four conversions of the convert bench, each block's vdd pin current averaged from the first START edge to the last eoc edge.

```
currents tt: first=1.023e-05, last=1.0575e-05, reference=9.5658e-05, core=0.00044583, detector=5.6297e-05, total=-0.00059779, reference_ua=95.658, core_ua=445.83, detector_ua=56.297, total_ua=597.79
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, hopvernier_reference, hopvernier_detector; runs in build/records/currents/spec
```
