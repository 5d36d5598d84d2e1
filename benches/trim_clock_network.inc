* TRIM LOGIC ON THE RING CLOCKS
* fs and ff drive only the trim logic's two clock gates (dlclkp_1), here on
* the IP's supply so that the conversion power counts them. Each gate's
* enable is the logic's own, brought out of the co-simulation through the
* deck's DAC bridge, an ideal driver with 50 ps edges that stands for the
* logic's inverter; it changes only while both rings are stopped. Behind the
* gates, after done, no cell toggles: the flow's clock trees (clkbuf_16)
* and the 22 ring-clocked registers (dfbbp_1) stand here as the load they
* put on the gated clocks, first buffer inputs and route. Their leakage, well
* under 1 nW at tt by the kit's Liberty, is left out. Route capacitances are
* the flow's extraction at the slow corner.

* FS
xfs_gate fs searching 0 0 vdd vdd fs_clock sky130_fd_sc_hd__dlclkp_1
cfs_route fs 0 0.5f
* two clkbuf_16 inputs of 7.4 fF and 8.4 fF of route
cfs_clock fs_clock 0 23.2f

* FF
xff_gate ff searching 0 0 vdd vdd ff_clock sky130_fd_sc_hd__dlclkp_1
cff_route ff 0 5.3f
* one clkbuf_16 input and 2.1 fF of route
cff_clock ff_clock 0 9.5f
