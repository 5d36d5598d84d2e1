hopvernier supply current of each block while converting, whole circuit at tt

.include ip/hopvernier_reference.spice
.include ip/hopvernier_core.spice
.include ip/hopvernier_detector.spice

* SCHEDULE AND INPUTS
.param start_held = 0
.include benches/convert_stimulus.inc

* SUPPLIES, TRIM LOGIC AND LOADS
.include benches/whole_circuit.inc

* DEVICE UNDER TEST
* The blocks sit at the deck's top level, wired as in ip/hopvernier.spice,
* because .probe measures pin currents of top-level instances only.
x_reference vdd 0 trim4 trim3 trim2 trim1 trim0 iref hopvernier_reference
x_core vdd 0 iref start stop clr eoc cal cal_f done ratio4 ratio3 ratio2 ratio1 ratio0 startl stopl fs ff fsd ffd hopvernier_core
x_detector vdd 0 clr done startl stopl fs ff fsd ffd code4 code3 code2 code1 code0 eoc err hopvernier_detector
cw_iref iref 0 20f
cw_start start 0 10f
cw_stop stop 0 10f
cw_startl startl 0 10f
cw_stopl stopl 0 10f
cw_eoc eoc 0 10f
cw_fs fs 0 5f
cw_ff ff 0 5f
cw_fsd fsd 0 5f
cw_ffd ffd 0 5f
.probe i(x_reference,1) i(x_core,1) i(x_detector,1)

.option klu trtol=1 reltol=3e-4
.csparam vsupply={vdd}

.control
save v(start) v(eoc) i(vmeas) x_reference:vdd#branch x_core:vdd#branch x_detector:vdd#branch
tran 200p 10.6u 10.15u 1n

* MEAN OVER THE FOUR CONVERSIONS
* from the first START edge to the last eoc edge of the stored window
let vhalf = vsupply/2
let first = -1
let last = -1
meas tran first when v(start)=$&vhalf rise=1
meas tran last when v(eoc)=$&vhalf rise=4
let reference = -1
let core = -1
let detector = -1
let total = 1
if (first > 0) and (last > first)
  meas tran reference avg x_reference:vdd#branch from=$&first to=$&last
  meas tran core avg x_core:vdd#branch from=$&first to=$&last
  meas tran detector avg x_detector:vdd#branch from=$&first to=$&last
  meas tran total avg i(vmeas) from=$&first to=$&last
end
if (first > 0) and (last > first) and (reference > 0) and (core > 0) and (detector > 0) and (total < 0)
  let reference_ua = reference*1e6
  let core_ua = core*1e6
  let detector_ua = detector*1e6
  let total_ua = -total*1e6
  echo "reference_ua = $&reference_ua"
  echo "core_ua = $&core_ua"
  echo "detector_ua = $&detector_ua"
  echo "total_ua = $&total_ua"
else
  echo "currents bench: no four conversions or a failed current measure, no figures printed"
end
.endc

.end
