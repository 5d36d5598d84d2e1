hopvernier whole circuit: transfer curve over Tin of 0 to 2.00 ns in 20 ps steps

.include ip/hopvernier.spice

* SCHEDULE
* The 101 intervals are split over four runs. Part p takes every fourth
* interval from (p - 1) x 20 ps, so the runs are equally long and a failed
* run leaves its gaps spread over the whole range. Part 1 has 26
* conversions and parts 2 to 4 have 25, ending before slot 26.
* Each conversion has its own slot, as in the sweep deck: clr falls as the
* slot begins, START rises t_arm later and clr rises t_clear before the slot
* ends. eoc came about 8 ns + 1.9 ns per code after START in the sweep
* deck, so a slot grows by 20 ns for each ns of Tin, which keeps about 8 ns
* between eoc and the rise of clr up to code 21. The first slot begins
* after the window of the trim search's trials.
.param part = 1
.param t_step = 20p
.param t_edge = 100p
.param t_width = 1n
.param t_arm = 2n
.param t_clear = 3n
.param t_base = 22n
.param growth = 20
.param tin1 = {(part - 1)*t_step}
.param tin2 = {(part + 3)*t_step}
.param tin3 = {(part + 7)*t_step}
.param tin4 = {(part + 11)*t_step}
.param tin5 = {(part + 15)*t_step}
.param tin6 = {(part + 19)*t_step}
.param tin7 = {(part + 23)*t_step}
.param tin8 = {(part + 27)*t_step}
.param tin9 = {(part + 31)*t_step}
.param tin10 = {(part + 35)*t_step}
.param tin11 = {(part + 39)*t_step}
.param tin12 = {(part + 43)*t_step}
.param tin13 = {(part + 47)*t_step}
.param tin14 = {(part + 51)*t_step}
.param tin15 = {(part + 55)*t_step}
.param tin16 = {(part + 59)*t_step}
.param tin17 = {(part + 63)*t_step}
.param tin18 = {(part + 67)*t_step}
.param tin19 = {(part + 71)*t_step}
.param tin20 = {(part + 75)*t_step}
.param tin21 = {(part + 79)*t_step}
.param tin22 = {(part + 83)*t_step}
.param tin23 = {(part + 87)*t_step}
.param tin24 = {(part + 91)*t_step}
.param tin25 = {(part + 95)*t_step}
.param tin26 = {(part + 99)*t_step}
.param s1 = 12n
.param s2 = {s1 + t_base + growth*tin1}
.param s3 = {s2 + t_base + growth*tin2}
.param s4 = {s3 + t_base + growth*tin3}
.param s5 = {s4 + t_base + growth*tin4}
.param s6 = {s5 + t_base + growth*tin5}
.param s7 = {s6 + t_base + growth*tin6}
.param s8 = {s7 + t_base + growth*tin7}
.param s9 = {s8 + t_base + growth*tin8}
.param s10 = {s9 + t_base + growth*tin9}
.param s11 = {s10 + t_base + growth*tin10}
.param s12 = {s11 + t_base + growth*tin11}
.param s13 = {s12 + t_base + growth*tin12}
.param s14 = {s13 + t_base + growth*tin13}
.param s15 = {s14 + t_base + growth*tin14}
.param s16 = {s15 + t_base + growth*tin15}
.param s17 = {s16 + t_base + growth*tin16}
.param s18 = {s17 + t_base + growth*tin17}
.param s19 = {s18 + t_base + growth*tin18}
.param s20 = {s19 + t_base + growth*tin19}
.param s21 = {s20 + t_base + growth*tin20}
.param s22 = {s21 + t_base + growth*tin21}
.param s23 = {s22 + t_base + growth*tin22}
.param s24 = {s23 + t_base + growth*tin23}
.param s25 = {s24 + t_base + growth*tin24}
.param s26 = {s25 + t_base + growth*tin25}
.param s27 = {s26 + t_base + growth*tin26}
.param t_end = {part == 1 ? s27 : s26}
.csparam vsupply = {vdd}
.csparam run_time = {t_end}
.csparam part_number = {part}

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
+ {s19+t_arm} 0 {s19+t_arm+t_edge} {vdd} {s19+t_arm+t_width} {vdd} {s19+t_arm+t_width+t_edge} 0
+ {s20+t_arm} 0 {s20+t_arm+t_edge} {vdd} {s20+t_arm+t_width} {vdd} {s20+t_arm+t_width+t_edge} 0
+ {s21+t_arm} 0 {s21+t_arm+t_edge} {vdd} {s21+t_arm+t_width} {vdd} {s21+t_arm+t_width+t_edge} 0
+ {s22+t_arm} 0 {s22+t_arm+t_edge} {vdd} {s22+t_arm+t_width} {vdd} {s22+t_arm+t_width+t_edge} 0
+ {s23+t_arm} 0 {s23+t_arm+t_edge} {vdd} {s23+t_arm+t_width} {vdd} {s23+t_arm+t_width+t_edge} 0
+ {s24+t_arm} 0 {s24+t_arm+t_edge} {vdd} {s24+t_arm+t_width} {vdd} {s24+t_arm+t_width+t_edge} 0
+ {s25+t_arm} 0 {s25+t_arm+t_edge} {vdd} {s25+t_arm+t_width} {vdd} {s25+t_arm+t_width+t_edge} 0
+ {s26+t_arm} 0 {s26+t_arm+t_edge} {vdd} {s26+t_arm+t_width} {vdd} {s26+t_arm+t_width+t_edge} 0)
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
+ {s19+t_arm+tin19} 0 {s19+t_arm+tin19+t_edge} {vdd} {s19+t_arm+tin19+t_width} {vdd} {s19+t_arm+tin19+t_width+t_edge} 0
+ {s20+t_arm+tin20} 0 {s20+t_arm+tin20+t_edge} {vdd} {s20+t_arm+tin20+t_width} {vdd} {s20+t_arm+tin20+t_width+t_edge} 0
+ {s21+t_arm+tin21} 0 {s21+t_arm+tin21+t_edge} {vdd} {s21+t_arm+tin21+t_width} {vdd} {s21+t_arm+tin21+t_width+t_edge} 0
+ {s22+t_arm+tin22} 0 {s22+t_arm+tin22+t_edge} {vdd} {s22+t_arm+tin22+t_width} {vdd} {s22+t_arm+tin22+t_width+t_edge} 0
+ {s23+t_arm+tin23} 0 {s23+t_arm+tin23+t_edge} {vdd} {s23+t_arm+tin23+t_width} {vdd} {s23+t_arm+tin23+t_width+t_edge} 0
+ {s24+t_arm+tin24} 0 {s24+t_arm+tin24+t_edge} {vdd} {s24+t_arm+tin24+t_width} {vdd} {s24+t_arm+tin24+t_width+t_edge} 0
+ {s25+t_arm+tin25} 0 {s25+t_arm+tin25+t_edge} {vdd} {s25+t_arm+tin25+t_width} {vdd} {s25+t_arm+tin25+t_width+t_edge} 0
+ {s26+t_arm+tin26} 0 {s26+t_arm+tin26+t_edge} {vdd} {s26+t_arm+tin26+t_width} {vdd} {s26+t_arm+tin26+t_width+t_edge} 0)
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
+ {s19} {vdd} {s19+t_edge} 0 {s20-t_clear} 0 {s20-t_clear+t_edge} {vdd}
+ {s20} {vdd} {s20+t_edge} 0 {s21-t_clear} 0 {s21-t_clear+t_edge} {vdd}
+ {s21} {vdd} {s21+t_edge} 0 {s22-t_clear} 0 {s22-t_clear+t_edge} {vdd}
+ {s22} {vdd} {s22+t_edge} 0 {s23-t_clear} 0 {s23-t_clear+t_edge} {vdd}
+ {s23} {vdd} {s23+t_edge} 0 {s24-t_clear} 0 {s24-t_clear+t_edge} {vdd}
+ {s24} {vdd} {s24+t_edge} 0 {s25-t_clear} 0 {s25-t_clear+t_edge} {vdd}
+ {s25} {vdd} {s25+t_edge} 0 {s26-t_clear} 0 {s26-t_clear+t_edge} {vdd}
+ {s26} {vdd} {s26+t_edge} 0 {s27-t_clear} 0 {s27-t_clear+t_edge} {vdd})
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
if failures = 0
  echo "trim_code = $&code"
  echo "ratio_code = $&ratio"
  echo "n_keep $&nkeep" > transfer_search.txt
  echo "trim_code $&code" >> transfer_search.txt
  echo "part $&part_number" > transfer_part.txt
  alter @vcal[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter @vcalf[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter vdone dc = $&vsupply
  option reltol=3e-4 trtol=1
  tran 20p $&run_time 0 1n
  set filetype=binary
  write transfer.raw
else
  echo "transfer: $&failures search trials without 20 edges of each running ring, no conversion run"
end
.endc

.end
