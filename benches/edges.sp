hopvernier whole circuit at the range ends, STOP before START and a long hold

.include ip/hopvernier.spice

* SCHEDULE
.param t_ramp = 0.5u
.param t_reset = 2.5u
.param t_first = 8.2u
.param t_slot = 100n
.param t_clear = 20n
.param t_launch = 30n
.param t_release = 90n
.param t_edge = 100p
.param t_lead = 0.5n
.param t_idle = 10u
.param tin_hold = 0.75n
.param tin1 = 0.02n
.param tin2 = 0.05n
.param tin3 = 0.95n
.param tin4 = 1.0n
.param tin5 = 1.05n
.param tin6 = 1.8n
.param tin7 = 1.9n
.param s1 = {t_first + 0*t_slot}
.param s2 = {t_first + 1*t_slot}
.param s3 = {t_first + 2*t_slot}
.param s4 = {t_first + 3*t_slot}
.param s5 = {t_first + 4*t_slot}
.param s6 = {t_first + 5*t_slot}
.param s7 = {t_first + 6*t_slot}
.param s8 = {t_first + 7*t_slot}
.param s9 = {t_first + 8*t_slot}

* START, STOP AND CLEAR FROM 50 OHM SOURCES
* One slot for each interval, then STOP leading START, then a conversion
* that starts 10 us after clr is released and is read 10 us after START
* and STOP fall.
vstart start_source 0 pwl(0 0
+ {s1+t_launch} 0 {s1+t_launch+t_edge} {vdd} {s1+t_release} {vdd} {s1+t_release+t_edge} 0
+ {s2+t_launch} 0 {s2+t_launch+t_edge} {vdd} {s2+t_release} {vdd} {s2+t_release+t_edge} 0
+ {s3+t_launch} 0 {s3+t_launch+t_edge} {vdd} {s3+t_release} {vdd} {s3+t_release+t_edge} 0
+ {s4+t_launch} 0 {s4+t_launch+t_edge} {vdd} {s4+t_release} {vdd} {s4+t_release+t_edge} 0
+ {s5+t_launch} 0 {s5+t_launch+t_edge} {vdd} {s5+t_release} {vdd} {s5+t_release+t_edge} 0
+ {s6+t_launch} 0 {s6+t_launch+t_edge} {vdd} {s6+t_release} {vdd} {s6+t_release+t_edge} 0
+ {s7+t_launch} 0 {s7+t_launch+t_edge} {vdd} {s7+t_release} {vdd} {s7+t_release+t_edge} 0
+ {s8+t_launch+t_lead} 0 {s8+t_launch+t_lead+t_edge} {vdd} {s8+t_release} {vdd} {s8+t_release+t_edge} 0
+ {s9+t_clear+t_idle} 0 {s9+t_clear+t_idle+t_edge} {vdd} {s9+t_clear+t_idle+60n} {vdd} {s9+t_clear+t_idle+60n+t_edge} 0)
vstop stop_source 0 pwl(0 0
+ {s1+t_launch+tin1} 0 {s1+t_launch+tin1+t_edge} {vdd} {s1+t_release} {vdd} {s1+t_release+t_edge} 0
+ {s2+t_launch+tin2} 0 {s2+t_launch+tin2+t_edge} {vdd} {s2+t_release} {vdd} {s2+t_release+t_edge} 0
+ {s3+t_launch+tin3} 0 {s3+t_launch+tin3+t_edge} {vdd} {s3+t_release} {vdd} {s3+t_release+t_edge} 0
+ {s4+t_launch+tin4} 0 {s4+t_launch+tin4+t_edge} {vdd} {s4+t_release} {vdd} {s4+t_release+t_edge} 0
+ {s5+t_launch+tin5} 0 {s5+t_launch+tin5+t_edge} {vdd} {s5+t_release} {vdd} {s5+t_release+t_edge} 0
+ {s6+t_launch+tin6} 0 {s6+t_launch+tin6+t_edge} {vdd} {s6+t_release} {vdd} {s6+t_release+t_edge} 0
+ {s7+t_launch+tin7} 0 {s7+t_launch+tin7+t_edge} {vdd} {s7+t_release} {vdd} {s7+t_release+t_edge} 0
+ {s8+t_launch} 0 {s8+t_launch+t_edge} {vdd} {s8+t_release} {vdd} {s8+t_release+t_edge} 0
+ {s9+t_clear+t_idle+tin_hold} 0 {s9+t_clear+t_idle+tin_hold+t_edge} {vdd} {s9+t_clear+t_idle+60n} {vdd} {s9+t_clear+t_idle+60n+t_edge} 0)
vclear clr_source 0 pwl(0 0 {t_ramp} {vdd}
+ {s1+t_clear} {vdd} {s1+t_clear+t_edge} 0 {s2} 0 {s2+t_edge} {vdd}
+ {s2+t_clear} {vdd} {s2+t_clear+t_edge} 0 {s3} 0 {s3+t_edge} {vdd}
+ {s3+t_clear} {vdd} {s3+t_clear+t_edge} 0 {s4} 0 {s4+t_edge} {vdd}
+ {s4+t_clear} {vdd} {s4+t_clear+t_edge} 0 {s5} 0 {s5+t_edge} {vdd}
+ {s5+t_clear} {vdd} {s5+t_clear+t_edge} 0 {s6} 0 {s6+t_edge} {vdd}
+ {s6+t_clear} {vdd} {s6+t_clear+t_edge} 0 {s7} 0 {s7+t_edge} {vdd}
+ {s7+t_clear} {vdd} {s7+t_clear+t_edge} 0 {s8} 0 {s8+t_edge} {vdd}
+ {s8+t_clear} {vdd} {s8+t_clear+t_edge} 0 {s9} 0 {s9+t_edge} {vdd}
+ {s9+t_clear} {vdd} {s9+t_clear+t_edge} 0)
rstart start_source start 50
rstop stop_source stop 50
rclear clr_source clr 50

* SUPPLIES, TRIM LOGIC AND DEVICE UNDER TEST
.include benches/whole_circuit.inc

.control
save v(start) v(stop) v(eoc) v(err) v(fs) v(done) i(vmeas)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
tran 500p 29.13u 8.15u
set filetype=binary
write edges.raw
.endc

.end
