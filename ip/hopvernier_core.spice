.include hopvernier_mirror_array.spice
.include hopvernier_ring.spice

* INPUT BUFFER
* Small first stage to load the 50 ohm line lightly, second stage at twice
* the width to drive the launch gate.
.subckt hopvernier_inbuf vdd vss a y
xp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 ab a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y ab vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ab ab vss 2f $ estimated wire load
.ends

* LAUNCH GATE
* y = (a and b) or c, an AOI21 and an inverter sized for the ring's launch devices.
* Stack devices at twice the single ones so that each path has the drive of
* one minimum inverter of four times the width.
.subckt hopvernier_ao21 vdd vss a b c y
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc yb c m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna yb a k vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb k b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc yb c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo y yb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives about 50 fF of launch gates
xno y yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_yb yb vss 2f $ estimated wire load
cw_y y vss 5f $ estimated wire load
.ends

.subckt hopvernier_core vdd vss iref start stop cal done fs ff
* INPUTS
xbstart vdd vss start start_b hopvernier_inbuf
xbstop vdd vss stop stop_b hopvernier_inbuf
xbcal vdd vss cal cal_b hopvernier_inbuf
xbdone vdd vss done done_b hopvernier_inbuf

* LAUNCH
* The fast gate is the slow gate with its OR input grounded, so START and STOP
* see the same delay.
xls vdd vss start_b done_b cal_b en_s hopvernier_ao21
xlf vdd vss stop_b done_b vss en_f hopvernier_ao21

* CASCODE BIAS
xpb bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc vc bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc vc vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts the unit's bottom device about 0.3 V above Vdsat

* MIRROR ARRAY
xarray vss iref vc bias tail_s tail_f hopvernier_mirror_array

* RINGS
xrs vdd vss tail_s en_s iref fs hopvernier_ring
xrf vdd vss tail_f en_f iref ff hopvernier_ring

cw_bias bias vss 2f $ estimated wire load
cw_en_s en_s vss 10f $ estimated wire load
cw_en_f en_f vss 10f $ estimated wire load
cw_done_b done_b vss 10f $ estimated wire load
.ends
