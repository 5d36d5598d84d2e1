hopvernier tolerance: ring periods of both rings at one simulator setting
.include ip/hopvernier_reference.spice
.include ip/hopvernier_core.spice

.csparam vsupply={vdd}
* setting picks the tolerance of the one transient, see SETTINGS below.
* trim and ratio are the codes that convert reached: tt 12 and 16, ss_cold
* 25 and 16.
.param setting = 1
.param trim = 12
.param ratio = 16
.csparam chosen = {setting}

* SUPPLY
vsup vdd 0 {vdd}

* TRIM AND RATIO BITS
vtrim4 t4 0 {vdd*floor(trim/16)}
vtrim3 t3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 t2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 t1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 t0 0 {vdd*(trim - 2*floor(trim/2))}
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
vratio4 r4 0 {vdd*floor(ratio/16)}
vratio3 r3 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
vratio2 r2 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vratio1 r1 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vratio0 r0 0 {vdd*(ratio - 2*floor(ratio/2))}
rratio4 r4 ratio4 1k
rratio3 r3 ratio3 1k
rratio2 r2 ratio2 1k
rratio1 r1 ratio1 1k
rratio0 r0 ratio0 1k

xref vdd 0 trim4 trim3 trim2 trim1 trim0 iref hopvernier_reference

* LAUNCH
* cal and cal_f rise together, as in the step search of the trim logic
vcal calsrc 0 pulse(0 {vdd} 3n 100p 100p 1u 2u)
rcal calsrc cal 50
vcalf calfsrc 0 pulse(0 {vdd} 3n 100p 100p 1u 2u)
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

.option klu

.control
save v(fs) v(ff)
set numdgt = 10
let vhalf = vsupply/2

* SETTINGS
* trtol, reltol, print step and bound of each setting. A bound of zero
* leaves ngspice's default, the print step here.
compose trtols values 7 1 1 7 7 7 7 1 1 7 7 1 1 7 1 1 7 1
compose reltols values 1e-5 1e-3 2e-3 1e-4 1e-4 1e-4 1e-3 1e-3 2e-3 1e-6 1e-5 1e-4 1e-4 1e-4 5e-4 3e-4 3e-5 2e-4
compose steps values 10p 200p 200p 40p 10p 20p 100p 40p 40p 10p 2p 20p 40p 20p 20p 20p 20p 20p
compose bounds values 10p 1n 1n 40p 10p 1n 0 40p 40p 10p 2p 1n 40p 20p 1n 1n 1n 1n
if (chosen < 1) or (chosen > length(trtols))
  echo "tolerance: no setting $&chosen"
  quit 1
end
let index = chosen - 1
let trtol_used = trtols[index]
let reltol_used = reltols[index]
let step_used = steps[index]
let bound_used = bounds[index]

* The options are set before the one transient, because ngspice 45 keeps a
* run's tolerance through stop and resume.
option trtol=$&trtol_used reltol=$&reltol_used
if bound_used > 0
  tran $&step_used 120n 0 $&bound_used
else
  tran $&step_used 120n
end
rusage time
rusage tranpoints

* PERIODS
* Cycles 1 to 19 are the ones a conversion uses, cycles 20 to 50 the rings
* after their start-up.
meas tran slow_early trig v(fs) val=$&vhalf rise=1 targ v(fs) val=$&vhalf rise=20
meas tran fast_early trig v(ff) val=$&vhalf rise=1 targ v(ff) val=$&vhalf rise=20
meas tran slow_late trig v(fs) val=$&vhalf rise=20 targ v(fs) val=$&vhalf rise=51
meas tran fast_late trig v(ff) val=$&vhalf rise=20 targ v(ff) val=$&vhalf rise=51

let points = length(time)
let largest_step_ps = vecmax(time[1,points - 1] - time[0,points - 2])*1e12
let slow_early_ps = slow_early/19*1e12
let fast_early_ps = fast_early/19*1e12
let step_early_ps = (slow_early - fast_early)/19*1e12
let slow_late_ps = slow_late/31*1e12
let fast_late_ps = fast_late/31*1e12
let step_late_ps = (slow_late - fast_late)/31*1e12
let setting = chosen
let bound_ps = bound_used*1e12
print setting trtol_used reltol_used bound_ps largest_step_ps points
print slow_early_ps fast_early_ps step_early_ps
print slow_late_ps fast_late_ps step_late_ps
.endc

.end
