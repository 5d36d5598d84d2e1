* hopvernier top level: reference, core and detector

.include hv_reference.spice
.include hv_core.spice
.include hv_detector.spice

.subckt hopvernier vdd vss start stop clr cal done trim4 trim3 trim2 trim1 trim0
+ fs ff code4 code3 code2 code1 code0 eoc err
x_reference vdd vss trim4 trim3 trim2 trim1 trim0 iref hv_reference
x_core vdd vss iref start stop cal done fs ff hv_core
x_detector vdd vss clr start stop fs ff code4 code3 code2 code1 code0 eoc err hv_detector

* estimated wire loads
cw_iref iref vss 20f
cw_start start vss 10f
cw_stop stop vss 10f
cw_fs fs vss 5f
cw_ff ff vss 5f
.ends
