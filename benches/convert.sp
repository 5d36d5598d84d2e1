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

* The KLU solver with trtol 1, reltol 3e-4 and a 1 ns bound, the cheapest
* setting of the tolerance record (make tolerance-record) that held both
* rings' periods within 0.02% of reltol 1e-5 at tt and ss_cold. At reltol
* 1e-3 they erred by 0.028 to 0.032%. With trtol at its default of 7 the two
* rings err by different amounts (doc/failures/convert-ring-tolerance.md),
* which moves the step search by codes.
.option klu trtol=1 reltol=3e-4

.control
save v(start) v(stop) v(eoc) v(fs) v(ff) v(fs_clock) v(ff_clock) v(done) v(trim_err) i(vmeas)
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
