hopvernier step: period search and step search, then the trimmed step
.include ip/hopvernier_reference.spice
.include ip/hopvernier_core.spice

.csparam vsupply={vdd}
* pulling = 1 also runs both rings for 440 ns and each ring alone at the
* final codes (ring_pulling, launch_drift). record = 1 adds the slow ring
* alone over the whole 320 ns window (make search-record).
.param pulling = 0
.param record = 0
.csparam pulling_run = {pulling}
.csparam record_run = {record}

* SUPPLY
vsup vdd 0 {vdd}

* TRIM AND RATIO BITS
* The searches drive these with alter. Each trial starts from a fresh
* operating point, so the array gate line is settled when the rings launch.
vtrim4 t4 0 {vdd}
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
vratio4 r4 0 {vdd}
vratio3 r3 0 0
vratio2 r2 0 0
vratio1 r1 0 0
vratio0 r0 0 0
rratio4 r4 ratio4 1k
rratio3 r3 ratio3 1k
rratio2 r2 ratio2 1k
rratio1 r1 ratio1 1k
rratio0 r0 ratio0 1k

xref vdd 0 trim4 trim3 trim2 trim1 trim0 iref hopvernier_reference

* LAUNCH
* cal and cal_f launch the rings as the trim logic does, one or both at the
* same moment. START and STOP stay low and done high.
vcal calsrc 0 pulse(0 {vdd} 3n 100p 100p 1u 2u)
rcal calsrc cal 50
vcalf calfsrc 0 pulse(0 0 3n 100p 100p 1u 2u)
rcalf calfsrc cal_f 50
vstop stopsrc 0 0
rstop stopsrc stop 50
vstart startsrc 0 0
rstart startsrc start 50
vdone donesrc 0 {vdd}
rdone donesrc done 50
vclear clrsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rclear clrsrc clr 50
veoc eocsrc 0 0
reoc eocsrc eoc 50

xcore vdd 0 iref start stop clr eoc cal cal_f done ratio4 ratio3 ratio2 ratio1 ratio0
+ startl stopl fs ff fsd ffd hopvernier_core

* DETECTOR INPUT STAND-IN
.include benches/core_loads.inc

.option klu reltol=3e-4 trtol=1

.control
save v(fs) v(ff) v(cal)
let launch_time = 3e-9
let resetfast = -1
let alonespan = -1
let fastalone = -1
let bothspan = -1
let bothfast = -1
let steadyslow = -1
let steadyfast = -1
let edge = -1
let level = -1
let k = 0
let gaps = vector(20)*0
let samples = vector(400)*0 - 1
let beat_at = vector(9)*0 - 1
let found = 0
let logic_beats = -1
let window_count = -1
.include benches/trim_search.inc

* PULLING AND LAUNCH DRIFT
* Both rings launched together at the final codes for 440 ns, which holds
* the logic's nine beats, then each ring alone. All three runs take the 10 ps
* bound, because the bound alone moves one ring's period by 0.5 to 2.4 ps a
* cycle. The drift is the step over cycles 1 to 19 less the step over
* cycles 20 to 180. The gap ts(k) - tf(k) at rises 2 to 20 is fitted with
* a line, and its largest residual is printed. The first rise is left out
* because the launch moves it in each ring alone, which the detector's
* offset takes up. The 8-beat count is
* read from the edges by the logic's sampler rule: fs sampled at each rise
* of ff, a beat where a rise of the sample follows three equal samples,
* and the count is the ff rises from the first beat to the ninth.
if pulling_run > 0
  option reltol=1e-4 trtol=7
  alter @vcalf[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
  tran 10p 440n 0 10p
  meas tran bothspan trig v(fs) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=20
  meas tran bothfast trig v(ff) val=$&vhalf rise=1 targ v(ff) val=$&vhalf rise=20
  meas tran steadyslow trig v(fs) val=$&vhalf rise=20 targ v(fs) val=$&vhalf rise=180
  meas tran steadyfast trig v(ff) val=$&vhalf rise=20 targ v(ff) val=$&vhalf rise=180
  let k = 1
  while k <= 20
    let edge = -1
    let level = -1
    meas tran edge when v(fs)=$&vhalf rise=$&k
    meas tran level when v(ff)=$&vhalf rise=$&k
    if (edge > 0) and (level > 0)
      let gaps[k - 1] = edge - level
    else
      let failures = failures + 1
    end
    let k = k + 1
  end
  let k = 1
  while (k <= 400) and (found < 9)
    let edge = -1
    let level = -1
    meas tran edge when v(ff)=$&vhalf rise=$&k
    if edge > 0
      meas tran level find v(fs) at=$&edge
      let samples[k - 1] = level gt vhalf
      if k >= 4
        if (samples[k - 1] = 1) and (samples[k - 2] = 0) and (samples[k - 3] = 0) and (samples[k - 4] = 0)
          let beat_at[found] = k
          let found = found + 1
        end
      end
    else
      let k = 400
    end
    let k = k + 1
  end
  if found = 9
    let logic_beats = beat_at[8] - beat_at[0]
  end

  alter @vcalf[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
  tran 10p 50n 0 10p
  meas tran alonespan trig v(fs) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=20
  alter @vcal[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
  alter @vcalf[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
  tran 10p 50n 0 10p
  meas tran fastalone trig v(ff) val=$&vhalf rise=1 targ v(ff) val=$&vhalf rise=20
  if (alonespan < 0) or (fastalone < 0) or (bothspan < 0) or (bothfast < 0) or (steadyslow < 0) or (steadyfast < 0) or (logic_beats < 0)
    let failures = failures + 1
  end
end

* WHOLE WINDOW
* The slow ring alone at the final trim code over the logic's 320 ns window,
* at the 10 ps bound: its real count against the search's prediction.
if record_run > 0
  alter @vcal[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
  alter @vcalf[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
  tran 10p 330n 0 10p
  let k = 1
  while k <= 400
    let edge = -1
    meas tran edge when v(fs)=$&vhalf rise=$&k
    if (edge > 0) and (edge <= launch_time + window)
      let window_count = k
    else
      let k = 400
    end
    let k = k + 1
  end
end

* UNTRIMMED STEP
* The fast ring alone at the reset codes, trim and ratio 16, against the
* period search's first trial, both over the short trial's rises and at the
* search's tolerance
option reltol=3e-4 trtol=1
alter vtrim4 dc = $&vsupply
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vratio4 dc = $&vsupply
alter vratio3 dc = 0
alter vratio2 dc = 0
alter vratio1 dc = 0
alter vratio0 dc = 0
alter @vcal[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
alter @vcalf[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
tran 100p $&short_run 0 1n
meas tran resetfast trig v(ff) val=$&vhalf rise=$&short_from targ v(ff) val=$&vhalf rise=$&short_to

if (resetfast < 0) or (shortmap[16] < 0)
  let failures = failures + 1
end
if (slowspan < 0) or (fastspan < 0) or (fastspan >= slowspan) or (countmap[code] < 0)
  let failures = failures + 1
end
if failures = 0
  let count = countmap[code]
  let period_ns = slowspan/cycles*1e9
  let step_ps = (slowspan - fastspan)/cycles*1e12
  let step_ratio = slowspan/(slowspan - fastspan)
  let beat_count = floor(8*slowsettled/(slowsettled - fastsettled) + 0.5)
  let untrimmed_ts_ns = shortmap[16]*1e9
  let untrimmed_step_ps = (shortmap[16] - resetfast/(short_to - short_from))*1e12
  echo "trim_code = $&code"
  echo "trim_count = $&count"
  echo "ratio_code = $&ratio"
  echo "beat_count = $&beat_count"
  echo "search_beats_16 = $&beats16"
  echo "search_confirm_ratio = $&confirm_ratio"
  echo "search_beats_confirm = $&beats_confirm"
  echo "search_err = $&search_err"
  echo "settled_trials = $&settled_trials"
  echo "period_ns = $&period_ns"
  echo "step_ps = $&step_ps"
  echo "step_ratio = $&step_ratio"
  echo "untrimmed_ts_ns = $&untrimmed_ts_ns"
  echo "untrimmed_step_ps = $&untrimmed_step_ps"
  if pulling_run > 0
    let pulling_ps = (bothspan - alonespan)/cycles*1e12
    let fast_pulling_ps = (bothfast - fastalone)/cycles*1e12
    let step_pulling_ps = pulling_ps - fast_pulling_ps
    let step_both_ps = (bothspan - bothfast)/cycles*1e12
    let step_steady_ps = (steadyslow - steadyfast)/160*1e12
    let drift_ps = step_both_ps - step_steady_ps
    let period_drift_ps = (bothspan/cycles - steadyslow/160)*1e12
    let x = vector(19) + 2
    let y = gaps[1,19]
    let xm = mean(x)
    let ym = mean(y)
    let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
    let residual = y - ym - slope*(x - xm)
    let gap_residual_ps = vecmax(abs(residual))*1e12
    echo "pulling_ps = $&pulling_ps"
    echo "fast_pulling_ps = $&fast_pulling_ps"
    echo "step_pulling_ps = $&step_pulling_ps"
    echo "step_both_ps = $&step_both_ps"
    echo "step_steady_ps = $&step_steady_ps"
    echo "drift_ps = $&drift_ps"
    echo "period_drift_ps = $&period_drift_ps"
    echo "gap_residual_ps = $&gap_residual_ps"
    echo "logic_beat_count = $&logic_beats"
  end
  if record_run > 0
    echo "window_count = $&window_count"
  end
else
  echo "step bench: $&failures trials without the edges each running ring needs, no figures printed"
end
.endc

.end
