hopvernier whole circuit at the range ends, STOP before START and a long hold

.include ip/hopvernier.spice

* SCHEDULE
* Each conversion has its own slot. clr falls as the slot begins, START rises
* t_arm later, and clr rises t_clear before the slot ends. START and STOP are
* 1 ns pulses, which the core's launch latches hold. Slots of codes up to 13
* are short, the rest long. The first slot begins after the window of the trim
* search's trials, so a trial sees clr high and START and STOP low.
.param t_edge = 100p
.param t_width = 1n
.param t_arm = 2n
.param t_clear = 3n
.param t_short = 40n
.param t_long = 54n
.param t_lead = 0.5n
.param tin1 = 0.02n
.param tin2 = 0.05n
.param tin3 = 0.25n
.param tin4 = 0.95n
.param tin5 = 1.0n
.param tin6 = 1.05n
.param tin7 = 1.25n
.param tin8 = 1.8n
.param tin9 = 1.9n
.param s1 = 12n
.param s2 = {s1 + t_short}
.param s3 = {s2 + t_short}
.param s4 = {s3 + t_short}
.param s5 = {s4 + t_short}
.param s6 = {s5 + t_short}
.param s7 = {s6 + t_short}
.param s8 = {s7 + t_short}
.param s9 = {s8 + t_long}
.param s10 = {s9 + t_long}
.param t_end = {s10 + t_short}

* HOLD CASE
* Its own transient: clr falls at hold_release, START rises hold_idle later,
* and the run ends hold_idle after the conversion's slot.
.param hold_release = 5n
.param hold_idle = 10u
.param tin_hold = 0.75n
.param hold_conversion = 50n
.csparam vsupply = {vdd}
.csparam edge_time = {t_edge}
.csparam pulse_width = {t_width}
.csparam release_time = {hold_release}
.csparam idle_time = {hold_idle}
.csparam hold_interval = {tin_hold}
.csparam conversion_time = {hold_conversion}
.csparam run_time = {t_end}
.csparam disturb_interval = 0.25n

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
+ {s10+t_arm+t_lead} 0 {s10+t_arm+t_lead+t_edge} {vdd} {s10+t_arm+t_lead+t_width} {vdd}
+ {s10+t_arm+t_lead+t_width+t_edge} 0)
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
+ {s10+t_arm} 0 {s10+t_arm+t_edge} {vdd} {s10+t_arm+t_width} {vdd} {s10+t_arm+t_width+t_edge} 0)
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
+ {s10} {vdd} {s10+t_edge} 0 {t_end-t_clear} 0 {t_end-t_clear+t_edge} {vdd})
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
* One transient at the chosen code with done high and cal low, then the hold
* case as a second transient. The conversions run at the search's trtol 1,
* reltol 3e-4 and a 1 ns bound, so the idle slots pass in few steps. The
* hold case is 20 us long and runs with a 10 ns bound. Its figures are the
* drift of the held code and of eoc, which need no fine step.
if failures = 0
  echo "trim_code = $&code"
  echo "ratio_code = $&ratio"
  echo "n_keep $&nkeep" > edges_search.txt
  echo "trim_code $&code" >> edges_search.txt
  alter @vcal[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter @vcalf[pulse] = [ 0 0 1n 100p 100p 1u 2u ]
  alter vdone dc = $&vsupply
  option reltol=3e-4 trtol=1
  tran 20p $&run_time 0 1n
  set filetype=binary
  write edges.raw

  let start_rise = release_time + idle_time
  let start_high = start_rise + edge_time
  let start_fall = start_rise + pulse_width
  let start_low = start_fall + edge_time
  let stop_rise = start_rise + hold_interval
  let stop_high = stop_rise + edge_time
  let stop_fall = stop_rise + pulse_width
  let stop_low = stop_fall + edge_time
  let release_low = release_time + edge_time
  let hold_end = start_rise + conversion_time + idle_time
  alter @vstart[pwl] = [ 0 0 $&start_rise 0 $&start_high $&vsupply $&start_fall $&vsupply $&start_low 0 ]
  alter @vstop[pwl] = [ 0 0 $&stop_rise 0 $&stop_high $&vsupply $&stop_fall $&vsupply $&stop_low 0 ]
  alter @vclear[pwl] = [ 0 $&vsupply $&release_time $&vsupply $&release_low 0 ]
  tran 10n $&hold_end 0 10n
  write edges_hold.raw

  * EDGES DURING THE TRIM
  * clr stays low throughout. Both rings run with done low, as in the step
  * search, while one START and one STOP pulse arrive. done then rises, and
  * the next conversion at 0.25 ns follows with no clr between.
  let ring_end = 50e-9
  let done_rise = 60e-9
  let done_high = done_rise + edge_time
  let late_start = 10e-9
  let late_stop = 20e-9
  let conv_start = 80e-9
  let conv_stop = conv_start + disturb_interval
  let disturb_end = 140e-9
  alter @vclear[pwl] = [ 0 0 1 0 ]
  alter vdone dc = 0
  alter @vdonestep[pwl] = [ 0 0 $&done_rise 0 $&done_high $&vsupply ]
  alter @vcal[pulse] = [ 0 $&vsupply 1n 100p 100p $&ring_end 2u ]
  alter @vcalf[pulse] = [ 0 $&vsupply 1n 100p 100p $&ring_end 2u ]
  let p1 = late_start + edge_time
  let p2 = late_start + pulse_width
  let p3 = p2 + edge_time
  let p4 = conv_start
  let p5 = conv_start + edge_time
  let p6 = conv_start + pulse_width
  let p7 = p6 + edge_time
  alter @vstart[pwl] = [ 0 0 $&late_start 0 $&p1 $&vsupply $&p2 $&vsupply $&p3 0 $&p4 0 $&p5 $&vsupply $&p6 $&vsupply $&p7 0 ]
  let p1 = late_stop + edge_time
  let p2 = late_stop + pulse_width
  let p3 = p2 + edge_time
  let p4 = conv_stop
  let p5 = conv_stop + edge_time
  let p6 = conv_stop + pulse_width
  let p7 = p6 + edge_time
  alter @vstop[pwl] = [ 0 0 $&late_stop 0 $&p1 $&vsupply $&p2 $&vsupply $&p3 0 $&p4 0 $&p5 $&vsupply $&p6 $&vsupply $&p7 0 ]
  tran 20p $&disturb_end 0 1n
  let read_time = 135e-9
  let c4 = -1
  let c3 = -1
  let c2 = -1
  let c1 = -1
  let c0 = -1
  let held = -1
  meas tran c4 find v(code4) at=$&read_time
  meas tran c3 find v(code3) at=$&read_time
  meas tran c2 find v(code2) at=$&read_time
  meas tran c1 find v(code1) at=$&read_time
  meas tran c0 find v(code0) at=$&read_time
  meas tran held find v(eoc) at=$&read_time
  if (c0 < -0.5) or (c1 < -0.5) or (c2 < -0.5) or (c3 < -0.5) or (c4 < -0.5) or (held < -0.5)
    echo "edges: the conversion after the disturbed trim gave no code to read"
  else
    let disturb_code = 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
    let disturb_eoc = held gt vhalf
    let err_disturb_lsb = disturb_code - disturb_interval/100e-12
    echo "disturb_code = $&disturb_code"
    echo "disturb_eoc = $&disturb_eoc"
    echo "err_disturb_lsb = $&err_disturb_lsb"
  end
else
  echo "edges: $&failures search trials without 20 edges of each running ring, no conversion run"
end
.endc

.end
