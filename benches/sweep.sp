hopvernier whole circuit: a fine sweep where code 10 begins, and the top of the range

.include ip/hopvernier.spice

* SCHEDULE
* Each conversion has its own slot. clr falls as the slot begins, START rises
* t_arm later, and clr rises t_clear before the slot ends. START and STOP are
* 1 ns pulses, which the core's launch latches hold. The sweep runs from 0.80
* to 1.04 ns in 20 ps steps, more than two code steps, with 10 ps points from
* 0.93 to 0.99 ns, in short slots. The top two intervals get long slots.
* The first slot begins after the window of the trim search's trials, so a
* trial sees clr high and START and STOP low.
.param t_edge = 100p
.param t_width = 1n
.param t_arm = 2n
.param t_clear = 3n
.param t_short = 36n
.param t_long = 54n
.param tin1 = 0.80n
.param tin2 = 0.82n
.param tin3 = 0.84n
.param tin4 = 0.86n
.param tin5 = 0.88n
.param tin6 = 0.90n
.param tin7 = 0.92n
.param tin8 = 0.93n
.param tin9 = 0.94n
.param tin10 = 0.95n
.param tin11 = 0.96n
.param tin12 = 0.97n
.param tin13 = 0.98n
.param tin14 = 0.99n
.param tin15 = 1.00n
.param tin16 = 1.02n
.param tin17 = 1.04n
.param tin18 = 1.92n
.param tin19 = 1.95n
.param s1 = 12n
.param s2 = {s1 + t_short}
.param s3 = {s2 + t_short}
.param s4 = {s3 + t_short}
.param s5 = {s4 + t_short}
.param s6 = {s5 + t_short}
.param s7 = {s6 + t_short}
.param s8 = {s7 + t_short}
.param s9 = {s8 + t_short}
.param s10 = {s9 + t_short}
.param s11 = {s10 + t_short}
.param s12 = {s11 + t_short}
.param s13 = {s12 + t_short}
.param s14 = {s13 + t_short}
.param s15 = {s14 + t_short}
.param s16 = {s15 + t_short}
.param s17 = {s16 + t_short}
.param s18 = {s17 + t_short}
.param s19 = {s18 + t_long}
.param t_end = {s19 + t_long}
.csparam vsupply = {vdd}
.csparam run_time = {t_end}

* START, STOP AND CLEAR FROM 50 OHM SOURCES
vstart start_source 0 pwl(0 0
+ {s1+t_arm} 0 {s1+t_arm+t_edge} {vdd} {s1+t_arm+t_width} {vdd} {s1+t_arm+t_width+t_edge} 0
+ {s2+t_arm} 0 {s2+t_arm+t_edge} {vdd} {s2+t_arm+t_width} {vdd} {s2+t_arm+t_width+t_edge} 0
+ {s3+t_arm} 0 {s3+t_arm+t_edge} {vdd} {s3+t_arm+t_width} {vdd} {s3+t_arm+t_width+t_edge} 0
+ {s4+t_arm} 0 {s4+t_arm+t_edge} {vdd} {s4+t_arm+t_width} {vdd} {s4+t_arm+t_width+t_edge} 0
+ {s5+t_arm} 0 {s5+t_arm+t_edge} {vdd} {s5+t_arm+t_width} {vdd} {s5+t_arm+t_width+t_edge} 0
+ {s6+t_arm} 0 {s6+t_arm+t_edge} {vdd} {s6+t_arm+t_width} {vdd} {s6+t_arm+t_width+t_edge} 0
+ {s7+t_arm} 0 {s7+t_arm+t_edge} {vdd} {s7+t_arm+t_width} {vdd} {s7+t_arm+t_width+t_edge} 0
+ {s8+t_arm} 0 {s8+t_arm+t_edge} {vdd} {s8+t_arm+t_width} {vdd} {s8+t_arm+t_width+t_edge} 0
+ {s9+t_arm} 0 {s9+t_arm+t_edge} {vdd} {s9+t_arm+t_width} {vdd} {s9+t_arm+t_width+t_edge} 0
+ {s10+t_arm} 0 {s10+t_arm+t_edge} {vdd} {s10+t_arm+t_width} {vdd} {s10+t_arm+t_width+t_edge} 0
+ {s11+t_arm} 0 {s11+t_arm+t_edge} {vdd} {s11+t_arm+t_width} {vdd} {s11+t_arm+t_width+t_edge} 0
+ {s12+t_arm} 0 {s12+t_arm+t_edge} {vdd} {s12+t_arm+t_width} {vdd} {s12+t_arm+t_width+t_edge} 0
+ {s13+t_arm} 0 {s13+t_arm+t_edge} {vdd} {s13+t_arm+t_width} {vdd} {s13+t_arm+t_width+t_edge} 0
+ {s14+t_arm} 0 {s14+t_arm+t_edge} {vdd} {s14+t_arm+t_width} {vdd} {s14+t_arm+t_width+t_edge} 0
+ {s15+t_arm} 0 {s15+t_arm+t_edge} {vdd} {s15+t_arm+t_width} {vdd} {s15+t_arm+t_width+t_edge} 0
+ {s16+t_arm} 0 {s16+t_arm+t_edge} {vdd} {s16+t_arm+t_width} {vdd} {s16+t_arm+t_width+t_edge} 0
+ {s17+t_arm} 0 {s17+t_arm+t_edge} {vdd} {s17+t_arm+t_width} {vdd} {s17+t_arm+t_width+t_edge} 0
+ {s18+t_arm} 0 {s18+t_arm+t_edge} {vdd} {s18+t_arm+t_width} {vdd} {s18+t_arm+t_width+t_edge} 0
+ {s19+t_arm} 0 {s19+t_arm+t_edge} {vdd} {s19+t_arm+t_width} {vdd} {s19+t_arm+t_width+t_edge} 0)
vstop stop_source 0 pwl(0 0
+ {s1+t_arm+tin1} 0 {s1+t_arm+tin1+t_edge} {vdd} {s1+t_arm+tin1+t_width} {vdd} {s1+t_arm+tin1+t_width+t_edge} 0
+ {s2+t_arm+tin2} 0 {s2+t_arm+tin2+t_edge} {vdd} {s2+t_arm+tin2+t_width} {vdd} {s2+t_arm+tin2+t_width+t_edge} 0
+ {s3+t_arm+tin3} 0 {s3+t_arm+tin3+t_edge} {vdd} {s3+t_arm+tin3+t_width} {vdd} {s3+t_arm+tin3+t_width+t_edge} 0
+ {s4+t_arm+tin4} 0 {s4+t_arm+tin4+t_edge} {vdd} {s4+t_arm+tin4+t_width} {vdd} {s4+t_arm+tin4+t_width+t_edge} 0
+ {s5+t_arm+tin5} 0 {s5+t_arm+tin5+t_edge} {vdd} {s5+t_arm+tin5+t_width} {vdd} {s5+t_arm+tin5+t_width+t_edge} 0
+ {s6+t_arm+tin6} 0 {s6+t_arm+tin6+t_edge} {vdd} {s6+t_arm+tin6+t_width} {vdd} {s6+t_arm+tin6+t_width+t_edge} 0
+ {s7+t_arm+tin7} 0 {s7+t_arm+tin7+t_edge} {vdd} {s7+t_arm+tin7+t_width} {vdd} {s7+t_arm+tin7+t_width+t_edge} 0
+ {s8+t_arm+tin8} 0 {s8+t_arm+tin8+t_edge} {vdd} {s8+t_arm+tin8+t_width} {vdd} {s8+t_arm+tin8+t_width+t_edge} 0
+ {s9+t_arm+tin9} 0 {s9+t_arm+tin9+t_edge} {vdd} {s9+t_arm+tin9+t_width} {vdd} {s9+t_arm+tin9+t_width+t_edge} 0
+ {s10+t_arm+tin10} 0 {s10+t_arm+tin10+t_edge} {vdd} {s10+t_arm+tin10+t_width} {vdd} {s10+t_arm+tin10+t_width+t_edge} 0
+ {s11+t_arm+tin11} 0 {s11+t_arm+tin11+t_edge} {vdd} {s11+t_arm+tin11+t_width} {vdd} {s11+t_arm+tin11+t_width+t_edge} 0
+ {s12+t_arm+tin12} 0 {s12+t_arm+tin12+t_edge} {vdd} {s12+t_arm+tin12+t_width} {vdd} {s12+t_arm+tin12+t_width+t_edge} 0
+ {s13+t_arm+tin13} 0 {s13+t_arm+tin13+t_edge} {vdd} {s13+t_arm+tin13+t_width} {vdd} {s13+t_arm+tin13+t_width+t_edge} 0
+ {s14+t_arm+tin14} 0 {s14+t_arm+tin14+t_edge} {vdd} {s14+t_arm+tin14+t_width} {vdd} {s14+t_arm+tin14+t_width+t_edge} 0
+ {s15+t_arm+tin15} 0 {s15+t_arm+tin15+t_edge} {vdd} {s15+t_arm+tin15+t_width} {vdd} {s15+t_arm+tin15+t_width+t_edge} 0
+ {s16+t_arm+tin16} 0 {s16+t_arm+tin16+t_edge} {vdd} {s16+t_arm+tin16+t_width} {vdd} {s16+t_arm+tin16+t_width+t_edge} 0
+ {s17+t_arm+tin17} 0 {s17+t_arm+tin17+t_edge} {vdd} {s17+t_arm+tin17+t_width} {vdd} {s17+t_arm+tin17+t_width+t_edge} 0
+ {s18+t_arm+tin18} 0 {s18+t_arm+tin18+t_edge} {vdd} {s18+t_arm+tin18+t_width} {vdd} {s18+t_arm+tin18+t_width+t_edge} 0
+ {s19+t_arm+tin19} 0 {s19+t_arm+tin19+t_edge} {vdd} {s19+t_arm+tin19+t_width} {vdd} {s19+t_arm+tin19+t_width+t_edge} 0)
vclear clr_source 0 pwl(0 {vdd}
+ {s1} {vdd} {s1+t_edge} 0 {s2-t_clear} 0 {s2-t_clear+t_edge} {vdd}
+ {s2} {vdd} {s2+t_edge} 0 {s3-t_clear} 0 {s3-t_clear+t_edge} {vdd}
+ {s3} {vdd} {s3+t_edge} 0 {s4-t_clear} 0 {s4-t_clear+t_edge} {vdd}
+ {s4} {vdd} {s4+t_edge} 0 {s5-t_clear} 0 {s5-t_clear+t_edge} {vdd}
+ {s5} {vdd} {s5+t_edge} 0 {s6-t_clear} 0 {s6-t_clear+t_edge} {vdd}
+ {s6} {vdd} {s6+t_edge} 0 {s7-t_clear} 0 {s7-t_clear+t_edge} {vdd}
+ {s7} {vdd} {s7+t_edge} 0 {s8-t_clear} 0 {s8-t_clear+t_edge} {vdd}
+ {s8} {vdd} {s8+t_edge} 0 {s9-t_clear} 0 {s9-t_clear+t_edge} {vdd}
+ {s9} {vdd} {s9+t_edge} 0 {s10-t_clear} 0 {s10-t_clear+t_edge} {vdd}
+ {s10} {vdd} {s10+t_edge} 0 {s11-t_clear} 0 {s11-t_clear+t_edge} {vdd}
+ {s11} {vdd} {s11+t_edge} 0 {s12-t_clear} 0 {s12-t_clear+t_edge} {vdd}
+ {s12} {vdd} {s12+t_edge} 0 {s13-t_clear} 0 {s13-t_clear+t_edge} {vdd}
+ {s13} {vdd} {s13+t_edge} 0 {s14-t_clear} 0 {s14-t_clear+t_edge} {vdd}
+ {s14} {vdd} {s14+t_edge} 0 {s15-t_clear} 0 {s15-t_clear+t_edge} {vdd}
+ {s15} {vdd} {s15+t_edge} 0 {s16-t_clear} 0 {s16-t_clear+t_edge} {vdd}
+ {s16} {vdd} {s16+t_edge} 0 {s17-t_clear} 0 {s17-t_clear+t_edge} {vdd}
+ {s17} {vdd} {s17+t_edge} 0 {s18-t_clear} 0 {s18-t_clear+t_edge} {vdd}
+ {s18} {vdd} {s18+t_edge} 0 {s19-t_clear} 0 {s19-t_clear+t_edge} {vdd}
+ {s19} {vdd} {s19+t_edge} 0 {t_end-t_clear} 0 {t_end-t_clear+t_edge} {vdd})
rstart start_source start 50
rstop stop_source stop 50
rclear clr_source clr 50

* SUPPLIES, TRIM SOURCES AND DEVICE UNDER TEST
.include benches/whole_circuit_search.inc

.option klu reltol=3e-4 trtol=1

.control
save v(start) v(stop) v(clr) v(eoc) v(err) v(fs) v(ff) v(cal) v(done) i(vmeas)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(ratio4) v(ratio3) v(ratio2) v(ratio1) v(ratio0)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
let launch_time = 1e-9
.include benches/trim_search.inc

* CONVERSIONS
* One transient at the chosen code with done high and cal low, at the
* search's trtol 1, reltol 3e-4 and a 1 ns bound, so the idle slots pass in
* few steps.
if failures = 0
  echo "trim_code = $&code"
  echo "ratio_code = $&ratio"
  echo "n_keep $&nkeep" > sweep_search.txt
  echo "trim_code $&code" >> sweep_search.txt
  alter @vcal[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter @vcalf[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter vdone dc = $&vsupply
  option reltol=3e-4 trtol=1
  tran 20p $&run_time 0 1n
  set filetype=binary
  write sweep.raw
else
  echo "sweep: $&failures search trials without 20 edges of each running ring, no conversion run"
end
.endc

.end
