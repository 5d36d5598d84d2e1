hopvernier step: trimmed slow period and vernier step, both rings running
.include ip/hopvernier_reference.spice
.include ip/hopvernier_core.spice

.csparam vsupply={vdd}

* SUPPLY
vsup vdd 0 {vdd}

* TRIM BITS
* The search drives these with alter. Each trial starts from a fresh operating
* point, so the array gate line is settled when the rings are launched.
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

xref vdd 0 trim4 trim3 trim2 trim1 trim0 iref hopvernier_reference

* LAUNCH
* cal launches the slow ring as the trim logic does, and STOP launches the
* fast ring through its latch at the same moment, so every trial gives the
* latency the trim counter sees and both periods.
vcal calsrc 0 pulse(0 {vdd} 3n 100p 100p 1u 2u)
rcal calsrc cal 50
vstop stopsrc 0 pulse(0 {vdd} 3n 100p 100p 1u 2u)
rstop stopsrc stop 50
vstart startsrc 0 0
rstart startsrc start 50
vdone donesrc 0 {vdd}
rdone donesrc done 50
* clr pulses once to reset the launch latches, whose keepers have two states
vclear clrsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rclear clrsrc clr 50
veoc eocsrc 0 0
reoc eocsrc eoc 50

xcore vdd 0 iref start stop clr eoc cal done startl stopl fs ff fsd ffd hopvernier_core

* DETECTOR INPUT STAND-IN
.include benches/core_loads.inc

.option reltol=1e-4

.control
save v(fs) v(ff) v(cal)
let vhalf = vsupply/2
let window = 320e-9
let nkeep = 161
let tsmap = vector(32)*0 - 1
let tfmap = vector(32)*0 - 1
let latency = vector(32)*0 - 1
let failures = 0

* SAR SEARCH
* The trim logic's rule: MSB first from 10000, a trial bit is kept while the
* count of fs rises in the 16-cycle window, floor((window - latency)/Ts) + 1,
* is at most N_KEEP of hopvernier_trim. The final code is measured too,
* because it may be one that no trial ran (code 0).
let code = 0
let weight = 16
let pass = 0
while pass < 6
  if pass < 5
    let trial = code + weight
  else
    let trial = code
  end
  let measured = tsmap[trial]
  if measured < 0
    let b4 = floor(trial/16)
    let rest = trial - 16*b4
    let b3 = floor(rest/8)
    let rest = rest - 8*b3
    let b2 = floor(rest/4)
    let rest = rest - 4*b2
    let b1 = floor(rest/2)
    let b0 = rest - 2*b1
    let v4 = b4*vsupply
    let v3 = b3*vsupply
    let v2 = b2*vsupply
    let v1 = b1*vsupply
    let v0 = b0*vsupply
    alter vtrim4 dc = $&v4
    alter vtrim3 dc = $&v3
    alter vtrim2 dc = $&v2
    alter vtrim1 dc = $&v1
    alter vtrim0 dc = $&v0
    tran 10p 18n

    * two periods of each ring after the launch cycle, and the latency
    let slowspan = -1
    let fastspan = -1
    let first = -1
    meas tran slowspan trig v(fs) val=$&vhalf rise=2 targ v(fs) val=$&vhalf rise=4
    meas tran fastspan trig v(ff) val=$&vhalf rise=2 targ v(ff) val=$&vhalf rise=4
    meas tran first trig v(cal) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=1
    if (slowspan > 0) and (fastspan > 0) and (first > 0)
      let tsmap[trial] = slowspan/2
      let tfmap[trial] = fastspan/2
      let latency[trial] = first
    else
      let failures = failures + 1
      let tsmap[trial] = 1
      let tfmap[trial] = 1
      let latency[trial] = window
    end
  end
  if pass < 5
    let slow = tsmap[trial]
    let lag = latency[trial]
    let count = floor((window - lag)/slow) + 1
    if count <= nkeep
      let code = trial
    end
    let weight = weight/2
  end
  let pass = pass + 1
end

* FIGURES
let period = tsmap[code]
let fast = tfmap[code]
let lag = latency[code]
let count = floor((window - lag)/period) + 1
if failures = 0
  let period_ns = period*1e9
  let step_ps = (period - fast)*1e12
  let latency_ns = lag*1e9
  let untrimmed_ts_ns = tsmap[16]*1e9
  let untrimmed_step_ps = (tsmap[16] - tfmap[16])*1e12
  echo "trim_code = $&code"
  echo "trim_count = $&count"
  echo "period_ns = $&period_ns"
  echo "step_ps = $&step_ps"
  echo "latency_ns = $&latency_ns"
  echo "untrimmed_ts_ns = $&untrimmed_ts_ns"
  echo "untrimmed_step_ps = $&untrimmed_step_ps"
else
  echo "step bench: $&failures trials without two periods of each ring, no figures printed"
end
.endc

.end
