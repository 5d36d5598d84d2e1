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
* start and stop rise together, so both rings run over the same window
vstart startsrc 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
rstart startsrc start 50
vstop stopsrc 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
rstop stopsrc stop 50
vdone donesrc 0 {vdd}
rdone donesrc done 50
vcal calsrc 0 0
rcal calsrc cal 50
* clr pulses once to reset the launch latches, whose keepers have two states
vclear clrsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rclear clrsrc clr 50
veoc eocsrc 0 0
reoc eocsrc eoc 50

xcore vdd 0 iref start stop clr eoc cal done startl stopl fs ff fsd ffd hopvernier_core

* DETECTOR INPUT STAND-IN
* two minimum inverters on each output, as the detector's clock and data gates
xfs1p fsl1 fs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs1n fsl1 fs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs2p fsl2 fs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs2n fsl2 fs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff1p ffl1 ff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xff1n ffl1 ff 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff2p ffl2 ff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xff2n ffl2 ff 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwfs fs 0 10f
cwff ff 0 10f

.control
save v(fs) v(ff)
let vhalf = vsupply/2
let target = 2e-9
let tsmap = vector(33)*0 - 1
let tfmap = vector(33)*0 - 1
let failures = 0

* SEARCH
* Ts falls as the code rises. A trial bit is kept while Ts stays at or above
* 2.00 ns, then the code and the next one up are compared.
let code = 0
let weight = 16
let pass = 0
while pass < 7
  if pass < 5
    let trial = code + weight
  else
    let trial = code + pass - 5
  end
  let simulate = 1
  if trial > 31
    let simulate = 0
  end
  if simulate > 0
    let measured = tsmap[trial]
    if measured > 0
      let simulate = 0
    end
  end
  if simulate > 0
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
    tran 10p 30n

    * PERIODS
    * rises 3 to 7 skip the launch cycle and stay inside 30 ns for Ts up to 3.5 ns
    let slowspan = 0
    let fastspan = 0
    meas tran slowspan trig v(fs) val=$&vhalf rise=3 targ v(fs) val=$&vhalf rise=7
    meas tran fastspan trig v(ff) val=$&vhalf rise=3 targ v(ff) val=$&vhalf rise=7
    let tsmap[trial] = slowspan/4
    let tfmap[trial] = fastspan/4
    if slowspan <= 0
      let failures = failures + 1
    end
    if fastspan <= 0
      let failures = failures + 1
    end
  end
  if pass < 5
    let measured = tsmap[trial]
    if measured >= target
      let code = trial
    end
    let weight = weight/2
  end
  let pass = pass + 1
end

* NEAREST CODE
let final = code
let tslow = tsmap[code]
let offset = abs(tslow - target)
if code < 31
  let tsup = tsmap[code + 1]
  if abs(tsup - target) < offset
    let final = code + 1
  end
end
let period = tsmap[final]
let fast = tfmap[final]
let untrimmed_slow = tsmap[16]
let untrimmed_fast = tfmap[16]
if period <= 0
  let failures = failures + 1
end
if fast <= 0
  let failures = failures + 1
end

* FIGURES
if failures = 0
  let period_ns = period*1e9
  let step_ps = (period - fast)*1e12
  let untrimmed_ts_ns = untrimmed_slow*1e9
  let untrimmed_step_ps = (untrimmed_slow - untrimmed_fast)*1e12
  echo "trim_code = $&final"
  echo "period_ns = $&period_ns"
  echo "step_ps = $&step_ps"
  echo "untrimmed_ts_ns = $&untrimmed_ts_ns"
  echo "untrimmed_step_ps = $&untrimmed_step_ps"
else
  echo "step bench: $&failures period measurements failed, no figures printed"
end
.endc

.end
