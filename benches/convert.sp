hopvernier whole circuit: supply ramp, start-up trim, four conversions

.include ip/hopvernier.spice

* SCHEDULE AND INPUTS
* start_held = 1 holds START high through the trim (make trim-start-held)
.param start_held = 0
.include benches/convert_stimulus.inc

* SUPPLIES, TRIM LOGIC AND LOADS
.include benches/whole_circuit.inc

* DEVICE UNDER TEST
xdut vdd 0 start stop clr cal cal_f done trim4 trim3 trim2 trim1 trim0
+ ratio4 ratio3 ratio2 ratio1 ratio0 fs ff code4 code3 code2 code1 code0 eoc err hopvernier

* The KLU solver, reltol at its default and trtol at 1. With trtol at its
* default of 7 the two rings' simulated periods err by different amounts
* (the fast ring 0.35% short, the slow ring 0.04% long, on the drawn core
* at tt), which moves the step by 7 ps and the step search by four codes.
* In the same step-bench runs trtol 1 held both within 0.02% of a 10 ps
* bound, and a 1 ns bound lets the idle time between trials pass in few
* steps.
.option klu trtol=1

.control
save v(start) v(stop) v(eoc) v(fs) v(ff) v(done) v(trim_err) i(vmeas)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(ratio4) v(ratio3) v(ratio2) v(ratio1) v(ratio0)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
* Only the conversions are stored. The trim runs before them, and its
* result is read from the trim pins at the start of the stored window.
tran 200p 10.6u 10.15u 1n
set filetype=binary
write convert.raw
.endc

.end
