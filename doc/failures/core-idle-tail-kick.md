# Stopped ring lets the array units fall into triode

With the ring stopped, nothing feeds the tail node and the array units pull it to ground. At launch, the units come out of triode and their change of gate charge moved the shared gate line by 35 to 50 mV. With about 13 pF on that line and a master gm near 0.25 mS, the time constant is about 55 ns, longer than a conversion. The ring currents were 10 to 30% high during the first cycles, and the step measured 25 to 54 ps instead of about 100 ps.

A keeper now holds the tail while the launch input is low: a pfet switch in series with a diode-connected copy of one ring pull-up. The tail then idles close to its running level. The first keeper had a 4 um switch, which left the tail at 0.15 V at ss_cold, and the period at 63 uA came out 15% short. A 19 um switch keeps it at 0.43 V against 0.45 V running, and the gate line no longer moves at launch.

Note that the keeper passes the full ring current while the ring is stopped, so the idle supply current equals the running current.
