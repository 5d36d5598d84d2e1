* CASCODE UNIT
* 36 um2 bottom device: sigma(I)/I about 0.4% at 6 uA, 0.1% on the 32:34 ratio
.subckt hopvernier_unit d g c s
xb mid g s s sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc d c mid s sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vdsat, holds the unit down to 0.35 V
.ends

* Every unit is its own instance so that each draws its own mismatch.
.subckt hopvernier_mirror_array vss iref vc bias slow fast
* MASTERS
xm1 iref iref vc vss hopvernier_unit
xm2 iref iref vc vss hopvernier_unit
xm3 iref iref vc vss hopvernier_unit
xm4 iref iref vc vss hopvernier_unit
xm5 iref iref vc vss hopvernier_unit
xm6 iref iref vc vss hopvernier_unit
xm7 iref iref vc vss hopvernier_unit
xm8 iref iref vc vss hopvernier_unit

* SLOW RING UNITS
* The ring period goes as about I^-0.85, so 34 to 32 units rather than 20 to 19
* give Tf/Ts = 0.95 at every corner.
xs1 slow iref vc vss hopvernier_unit
xs2 slow iref vc vss hopvernier_unit
xs3 slow iref vc vss hopvernier_unit
xs4 slow iref vc vss hopvernier_unit
xs5 slow iref vc vss hopvernier_unit
xs6 slow iref vc vss hopvernier_unit
xs7 slow iref vc vss hopvernier_unit
xs8 slow iref vc vss hopvernier_unit
xs9 slow iref vc vss hopvernier_unit
xs10 slow iref vc vss hopvernier_unit
xs11 slow iref vc vss hopvernier_unit
xs12 slow iref vc vss hopvernier_unit
xs13 slow iref vc vss hopvernier_unit
xs14 slow iref vc vss hopvernier_unit
xs15 slow iref vc vss hopvernier_unit
xs16 slow iref vc vss hopvernier_unit
xs17 slow iref vc vss hopvernier_unit
xs18 slow iref vc vss hopvernier_unit
xs19 slow iref vc vss hopvernier_unit
xs20 slow iref vc vss hopvernier_unit
xs21 slow iref vc vss hopvernier_unit
xs22 slow iref vc vss hopvernier_unit
xs23 slow iref vc vss hopvernier_unit
xs24 slow iref vc vss hopvernier_unit
xs25 slow iref vc vss hopvernier_unit
xs26 slow iref vc vss hopvernier_unit
xs27 slow iref vc vss hopvernier_unit
xs28 slow iref vc vss hopvernier_unit
xs29 slow iref vc vss hopvernier_unit
xs30 slow iref vc vss hopvernier_unit
xs31 slow iref vc vss hopvernier_unit
xs32 slow iref vc vss hopvernier_unit

* FAST RING UNITS
xf1 fast iref vc vss hopvernier_unit
xf2 fast iref vc vss hopvernier_unit
xf3 fast iref vc vss hopvernier_unit
xf4 fast iref vc vss hopvernier_unit
xf5 fast iref vc vss hopvernier_unit
xf6 fast iref vc vss hopvernier_unit
xf7 fast iref vc vss hopvernier_unit
xf8 fast iref vc vss hopvernier_unit
xf9 fast iref vc vss hopvernier_unit
xf10 fast iref vc vss hopvernier_unit
xf11 fast iref vc vss hopvernier_unit
xf12 fast iref vc vss hopvernier_unit
xf13 fast iref vc vss hopvernier_unit
xf14 fast iref vc vss hopvernier_unit
xf15 fast iref vc vss hopvernier_unit
xf16 fast iref vc vss hopvernier_unit
xf17 fast iref vc vss hopvernier_unit
xf18 fast iref vc vss hopvernier_unit
xf19 fast iref vc vss hopvernier_unit
xf20 fast iref vc vss hopvernier_unit
xf21 fast iref vc vss hopvernier_unit
xf22 fast iref vc vss hopvernier_unit
xf23 fast iref vc vss hopvernier_unit
xf24 fast iref vc vss hopvernier_unit
xf25 fast iref vc vss hopvernier_unit
xf26 fast iref vc vss hopvernier_unit
xf27 fast iref vc vss hopvernier_unit
xf28 fast iref vc vss hopvernier_unit
xf29 fast iref vc vss hopvernier_unit
xf30 fast iref vc vss hopvernier_unit
xf31 fast iref vc vss hopvernier_unit
xf32 fast iref vc vss hopvernier_unit
xf33 fast iref vc vss hopvernier_unit
xf34 fast iref vc vss hopvernier_unit

* CASCODE BIAS UNIT
* A plain device, not a cascode unit, because a unit's current depends on vc
* itself and the loop then has a state with vc and every unit off.
xb1 bias iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DUMMIES
* one ring of units around the active grid
xd1 vss vss vss vss hopvernier_unit
xd2 vss vss vss vss hopvernier_unit
xd3 vss vss vss vss hopvernier_unit
xd4 vss vss vss vss hopvernier_unit
xd5 vss vss vss vss hopvernier_unit
xd6 vss vss vss vss hopvernier_unit
xd7 vss vss vss vss hopvernier_unit
xd8 vss vss vss vss hopvernier_unit
xd9 vss vss vss vss hopvernier_unit
xd10 vss vss vss vss hopvernier_unit
xd11 vss vss vss vss hopvernier_unit
xd12 vss vss vss vss hopvernier_unit
xd13 vss vss vss vss hopvernier_unit
xd14 vss vss vss vss hopvernier_unit
xd15 vss vss vss vss hopvernier_unit
xd16 vss vss vss vss hopvernier_unit
xd17 vss vss vss vss hopvernier_unit
xd18 vss vss vss vss hopvernier_unit
xd19 vss vss vss vss hopvernier_unit
xd20 vss vss vss vss hopvernier_unit
xd21 vss vss vss vss hopvernier_unit
xd22 vss vss vss vss hopvernier_unit
xd23 vss vss vss vss hopvernier_unit
xd24 vss vss vss vss hopvernier_unit
xd25 vss vss vss vss hopvernier_unit
xd26 vss vss vss vss hopvernier_unit
xd27 vss vss vss vss hopvernier_unit
xd28 vss vss vss vss hopvernier_unit
xd29 vss vss vss vss hopvernier_unit
xd30 vss vss vss vss hopvernier_unit
xd31 vss vss vss vss hopvernier_unit
xd32 vss vss vss vss hopvernier_unit
xd33 vss vss vss vss hopvernier_unit
xd34 vss vss vss vss hopvernier_unit
xd35 vss vss vss vss hopvernier_unit
xd36 vss vss vss vss hopvernier_unit
xd37 vss vss vss vss hopvernier_unit
xd38 vss vss vss vss hopvernier_unit
xd39 vss vss vss vss hopvernier_unit
xd40 vss vss vss vss hopvernier_unit
xd41 vss vss vss vss hopvernier_unit
xd42 vss vss vss vss hopvernier_unit
xd43 vss vss vss vss hopvernier_unit
xd44 vss vss vss vss hopvernier_unit

.ends
