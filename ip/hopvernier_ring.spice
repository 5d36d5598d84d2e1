.subckt hopvernier_ring vdd vss tail en vg out late
* The five stages share one tail node that the ring's array units sink. Each
* period draws a fixed charge from the tail, so the period follows the unit
* current. Separate starving devices were not used because their stored
* channel charge sets the edge instead of the mirror current.

* LAUNCH STAGE
xpa n1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ sets the node charge and edge rate
xpe n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds n1 high while idle
xna n1 n5 x1 vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xne x1 en tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ full gate drive, small series drop

* INVERTERS
* same switch sizes as the launch stage, so every node carries the same charge
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xn2 n2 n1 tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xn3 n3 n2 tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xn4 n4 n3 tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp5 n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xn5 n5 n4 tail vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* TAIL KEEPER
* While the ring is stopped, a replica of one pull-up carries the unit current,
* so the tail stays near its running level and the units stay in saturation.
xk1 k1 en vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xk2 tail tail k1 vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* OUTPUT BUFFERS
* n5 swings from the tail to vdd, so the first stage is a pull-up against a
* sink biased from the array gate line. Its rising edge follows n5 falling.
* The sink alone leaves o1 about 0.1 V above vss when n5 falls again at
* ss_cold, but a stopped ring holds o1 at vss, so the first fs edge after a
* launch came 40 to 70 ps late and the first period read short. xbd empties
* o1 while n5 is high, so every edge starts from vss.
xbp o1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ must beat the sink at the smallest tail swing
xbn o1 vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xbm about six unit currents, pulls the drawn o1 down within the high phase at ss_cold
xbm o1 vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd o1 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on n5, and weak against xbp where the tail is high
xip2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3 out o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATE TAP
* A tap on n2 was drawn for a deliberate ff delay in the detector, but
* sampling on it wraps every Tin above about 1.75 ns, so the detector only
* loads it with a dummy. Its pull-up stays as n2's load, equal to the load
* of n5. Its sinks drew about 100 uA at tt with both rings running, so they
* are drawn with every terminal on l1 and carry no current, which keeps the
* layout's columns. l1 then stays high once n2 has fallen, and late is static.
xlp l1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbp, n2's load only
xln l1 l1 l1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ former sink, no current
xlm l1 l1 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ former sink, no current
xlp2 l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp3 late l2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 late l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
