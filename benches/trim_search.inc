* Start-up searches of hopvernier_trim in .control, shared by the step bench
* and the whole-circuit decks. The including deck has the sources vtrim4 to
* vtrim0, vratio4 to vratio0, vcal and vcalf, sets launch_time and includes
* this before its first transient: a vector made after a transient belongs
* to that transient's plot and is gone after the next one, so every name
* used across trials is made here. It leaves the trim and ratio sources at
* the final codes, cal high and cal_f low, and slowspan and fastspan as the
* final codes' spans of 19 periods with both rings running.
let vhalf = vsupply/2
let on = vsupply
* N_KEEP, N_BEAT and the step search's confirm margin of hopvernier_trim
let window = 320e-9
let nkeep = 161
let nbeat = 159
let margin = 3
* Rises of the period search's predictions and of the step search's count,
* and the run lengths that hold them. The final codes' spans are taken
* over cycles 1 to 19, the cycles a conversion uses.
let short_from = 2
let short_to = 10
let short_run = 35e-9
let period_from = 12
let period_to = 30
let period_run = 70e-9
let period_long = 140e-9
let step_from = 1
let step_to = 20
let step_run = 50e-9
let cycles = 19
let failures = 0

let slowmap = vector(32)*0 - 1
let shortmap = vector(32)*0 - 1
let short_count = -1
let decided = 0
let settled_trials = 0
let countmap = vector(32)*0 - 1
let beats16 = -1
let beats_confirm = -1
let confirm_ratio = -1
let code = 0
let weight = 16
let trial = 0
let ratio = 16
let pass = 0
let candidate = 0
let below = 0
let threshold = 0
let beats = 0
let span = -1
let fastspan = -1
let first = -1
let slowspan = -1
let slowsettled = -1
let fastsettled = -1
let spans_ok = 0
let search_err = 0
let edge_a = -1
let edge_b = -1
let rest = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let v4 = 0
let v3 = 0
let v2 = 0
let v1 = 0
let v0 = 0

* PERIOD SEARCH
* MSB first from 10000 with the fast ring stopped. A bit is kept while the
* count of fs rises in the 16-cycle window is at most N_KEEP. Each trial
* first runs the ring for short_run and predicts the count from rises
* short_from to short_to, after the launch's short first period. The slow
* ring alone still slows by about 0.3% after that while the bias lines
* settle, which moves the count by less than one. A trial whose short count
* lies within 2 of N_KEEP is therefore run again for period_run, and its
* count comes from rises period_from to period_to, over which the ring has
* settled: period_to + floor((window - t(period_to))/Ts), t from the rise
* of cal. Every trial from here on runs at trtol 1, reltol 3e-4 and a 1 ns
* bound, the cheapest setting of the tolerance record (make
* tolerance-record) that held both rings' periods within 0.02% of reltol
* 1e-5 at tt and ss_cold. trtol 7 with reltol 1e-3 put the period 0.25 to
* 0.39% long, which moves the count by more than the margin of a decision.
option reltol=3e-4 trtol=1
alter @vcalf[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
while weight >= 1
  let trial = code + weight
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
  tran 100p $&short_run 0 1n
  let span = -1
  let edge_b = -1
  let decided = 0
  meas tran span trig v(fs) val=$&vhalf rise=$&short_from targ v(fs) val=$&vhalf rise=$&short_to
  meas tran edge_b trig v(cal) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=$&short_to
  if (span > 0) and (edge_b > 0)
    let shortmap[trial] = span/(short_to - short_from)
    let short_count = short_to + floor((window - edge_b)/shortmap[trial])
    if (short_count < nkeep - 2) or (short_count > nkeep + 3)
      let slowmap[trial] = shortmap[trial]
      let countmap[trial] = short_count
      let decided = 1
    end
  end
  if decided = 0
    tran 100p $&period_run 0 1n
    let span = -1
    let edge_b = -1
    meas tran span trig v(fs) val=$&vhalf rise=$&period_from targ v(fs) val=$&vhalf rise=$&period_to
    meas tran edge_b trig v(cal) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=$&period_to
    * a ring too slow for period_to edges in the run gets a run twice as long
    if (span < 0) or (edge_b < 0)
      tran 100p $&period_long 0 1n
      let span = -1
      let edge_b = -1
      meas tran span trig v(fs) val=$&vhalf rise=$&period_from targ v(fs) val=$&vhalf rise=$&period_to
      meas tran edge_b trig v(cal) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=$&period_to
    end
    if (span > 0) and (edge_b > 0)
      let slowmap[trial] = span/(period_to - period_from)
      let countmap[trial] = period_to + floor((window - edge_b)/slowmap[trial])
      let decided = 1
      let settled_trials = settled_trials + 1
    end
  end
  if decided = 1
    if countmap[trial] <= nkeep
      let code = trial
    end
  else
    let failures = failures + 1
  end
  let weight = weight/2
end
let b4 = floor(code/16)
let rest = code - 16*b4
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

* STEP SEARCH
* Both rings launch together, as in the logic's trials. The 8-beat count is
* 8 Ts/(Ts - Tf) rounded, from both rings' spans between rises step_from
* and step_to (slowsettled and fastsettled, which with rises 1 to 20 equal
* slowspan and fastspan). Cycles 1 to 19 predict the logic's count over
* cycles 5 to 165, because the two rings' periods now settle alike after
* the launch and the count is their ratio. The trial at ratio 16 gives the
* code from the design slope of 2.4 counts a code, and the trial at that
* code keeps it or moves it by one. A
* confirming count outside nbeat - 2 to nbeat + 4 would make the logic rerun
* both trials, which in a simulation gives the same counts again, so the
* search ends there with search_err set, as trim_err would be. Every trial
* also keeps both rings' spans over cycles 1 to 19, the cycles a
* conversion uses, and the final code's trial gives slowspan and fastspan.
alter @vcal[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
alter @vcalf[pulse] = [ 0 $&on $&launch_time 100p 100p 1u 2u ]
let fastspan = -1
let slowspan = -1
while pass < 3
  let b4 = floor(ratio/16)
  let rest = ratio - 16*b4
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
  alter vratio4 dc = $&v4
  alter vratio3 dc = $&v3
  alter vratio2 dc = $&v2
  alter vratio1 dc = $&v1
  alter vratio0 dc = $&v0
  tran 100p $&step_run 0 1n
  let slowspan = -1
  let fastspan = -1
  let slowsettled = -1
  let fastsettled = -1
  meas tran slowspan trig v(fs) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=20
  meas tran fastspan trig v(ff) val=$&vhalf rise=1 targ v(ff) val=$&vhalf rise=20
  meas tran slowsettled trig v(fs) val=$&vhalf rise=$&step_from targ v(fs) val=$&vhalf rise=$&step_to
  meas tran fastsettled trig v(ff) val=$&vhalf rise=$&step_from targ v(ff) val=$&vhalf rise=$&step_to
  let spans_ok = (slowspan gt 0) and (fastspan gt 0) and (slowsettled gt 0) and (fastsettled gt 0)
  if pass = 2
    * the moved code's own spans, for the figures
    if spans_ok = 0
      let failures = failures + 1
    end
    let pass = 3
  else
    if (spans_ok > 0) and (fastsettled < slowsettled)
      let beats = floor(8*slowsettled/(slowsettled - fastsettled) + 0.5)
      if pass = 0
        let beats16 = beats
        * the largest code whose count, predicted from this one along
        * 1/count with the design slope, still keeps, as the logic's table
        let ratio = 0
        let candidate = 1
        while candidate < 32
          let below = 5*nbeat - 12*(candidate - 16)
          let threshold = floor((5*nbeat*nbeat + below - 1)/below)
          if beats >= threshold
            let ratio = candidate
          end
          let candidate = candidate + 1
        end
        let pass = 1
      else
        let confirm_ratio = ratio
        let beats_confirm = beats
        let pass = 3
        if (beats < nbeat - 2) or (beats > nbeat + 4)
          let search_err = 1
        else
          if (beats < nbeat) and (ratio > 0)
            let ratio = ratio - 1
            let pass = 2
          end
          if (beats >= nbeat + margin) and (ratio < 31)
            let ratio = ratio + 1
            let pass = 2
          end
        end
      end
    else
      let failures = failures + 1
      let pass = 3
    end
  end
end
if (code = 0) or (code = 31) or (ratio = 0) or (ratio = 31)
  let search_err = 1
end
alter @vcalf[pulse] = [ 0 0 $&launch_time 100p 100p 1u 2u ]
