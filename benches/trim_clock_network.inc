* TRIM LOGIC ON THE RING CLOCKS
* The cells of the trim logic that fs and ff drive, on the IP's supply so that
* the conversion power counts them, as the flow built and routed them:
* eight clkbuf_16, 22 ring-clocked registers (dfbbp_1, as flow/ring_flops.v
* maps them) and one clkinvlp_2 load cell. After done the registers are held
* in clear, D low. Each leaf has one register drawn and the others copied:
* an F source draws the drawn register's supply current once per copy, and
* a capacitor stands for the copies' clock pins (1.792 fF each in the kit's
* Liberty at tt). Route capacitances are the flow's extraction at the slow
* corner. The register that samples fs on ff is drawn on its own, since its
* D pin switches.
.param c_clk_pin = 1.792f

* FS: two trees, one to count[0]'s clock pin and one to sample[0]'s D pin
cfs_route fs 0 3.64f
xfs_regs_root fs 0 0 vdd vdd fs_regs sky130_fd_sc_hd__clkbuf_16
cfs_regs fs_regs 0 4.89f
xfs_regs_0 fs_regs 0 0 vdd vdd fs_regs_0 sky130_fd_sc_hd__clkbuf_16
cfs_regs_0 fs_regs_0 0 1.22f
xfs_regs_leaf fs_regs_0 0 0 vdd vdd fs_regs_leaf sky130_fd_sc_hd__clkbuf_16
cfs_regs_leaf fs_regs_leaf 0 2.39f
xcount0 fs_regs_leaf 0 0 vdd 0 0 vdd vdd fs_count0_q fs_count0_qn sky130_fd_sc_hd__dfbbp_1
xfs_root fs 0 0 vdd vdd fs_0 sky130_fd_sc_hd__clkbuf_16
cfs_0 fs_0 0 1.84f
xfs_leaf fs_0 0 0 vdd vdd fs_leaf sky130_fd_sc_hd__clkbuf_16
cfs_leaf fs_leaf 0 2.28f

* FF: one root and two leaves
cff_route ff 0 7.55f
xff_root ff 0 0 vdd vdd ff_0 sky130_fd_sc_hd__clkbuf_16
cff_0 ff_0 0 3.26f
xff_leaf0 ff_0 0 0 vdd vdd ff_leaf0 sky130_fd_sc_hd__clkbuf_16
cff_leaf0 ff_leaf0 0 10.69f
xff_leaf1 ff_0 0 0 vdd vdd ff_leaf1 sky130_fd_sc_hd__clkbuf_16
cff_leaf1 ff_leaf1 0 12.82f

* leaf 0: sample[0] with D from fs, eight registers (one drawn, seven copied)
* and the load cell
xsample0 ff_leaf0 fs_leaf 0 vdd 0 0 vdd vdd ff_sample0_q ff_sample0_qn sky130_fd_sc_hd__dfbbp_1
vcopy0 vdd vdd_copy0 0
xreg0 ff_leaf0 0 0 vdd 0 0 vdd_copy0 vdd_copy0 ff_reg0_q ff_reg0_qn sky130_fd_sc_hd__dfbbp_1
fcopy0 vdd 0 vcopy0 7
ccopy0 ff_leaf0 0 {7*c_clk_pin}
xclkload ff_leaf0 0 0 vdd vdd ff_clkload sky130_fd_sc_hd__clkinvlp_2

* leaf 1: twelve registers (one drawn, eleven copied)
vcopy1 vdd vdd_copy1 0
xreg1 ff_leaf1 0 0 vdd 0 0 vdd_copy1 vdd_copy1 ff_reg1_q ff_reg1_qn sky130_fd_sc_hd__dfbbp_1
fcopy1 vdd 0 vcopy1 11
ccopy1 ff_leaf1 0 {11*c_clk_pin}
