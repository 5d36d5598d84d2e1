* SUPPLIES
* Decks with this include start from the operating point at full supply. The
* supply ramp and the reference's start-up are covered by convert and
* ref_startup. The IP's current is taken through vmeas.
vsupply vsource 0 {vdd}
rsupply vsource vsense 0.2
vmeas vdd vsense 0
vlogic vlogic_source 0 {vdd}
rlogic vlogic_source vlogic 0.2

* TRIM AND RATIO BITS, CAL, CAL_F AND DONE
* Set by the searches in .control with alter, in place of the trim logic.
* cal launches the slow ring and cal_f the fast ring during a trial, and
* both stay low afterwards.
vtrim4 trim4_logic 0 {vdd}
vtrim3 trim3_logic 0 0
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 0
vtrim0 trim0_logic 0 0
vratio4 ratio4_logic 0 {vdd}
vratio3 ratio3_logic 0 0
vratio2 ratio2_logic 0 0
vratio1 ratio1_logic 0 0
vratio0 ratio0_logic 0 0
vcal cal_logic 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
vcalf cal_f_logic 0 pulse(0 0 1n 100p 100p 1u 2u)
vdone done_base 0 0
* A step on top of vdone lets one transient raise done part-way through.
vdonestep done_logic done_base pwl(0 0 1 0)

* Kit buffers stand for the logic block's output drivers.
xbuf_cal cal_logic 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xbuf_cal_f cal_f_logic 0 0 vlogic vlogic cal_f sky130_fd_sc_hd__buf_2
xbuf_done done_logic 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_logic 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_logic 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_logic 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_logic 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_logic 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_2
xbuf_ratio4 ratio4_logic 0 0 vlogic vlogic ratio4 sky130_fd_sc_hd__buf_2
xbuf_ratio3 ratio3_logic 0 0 vlogic vlogic ratio3 sky130_fd_sc_hd__buf_2
xbuf_ratio2 ratio2_logic 0 0 vlogic vlogic ratio2 sky130_fd_sc_hd__buf_2
xbuf_ratio1 ratio1_logic 0 0 vlogic vlogic ratio1 sky130_fd_sc_hd__buf_2
xbuf_ratio0 ratio0_logic 0 0 vlogic vlogic ratio0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vdd 0 start stop clr cal cal_f done trim4 trim3 trim2 trim1 trim0
+ ratio4 ratio3 ratio2 ratio1 ratio0 fs ff code4 code3 code2 code1 code0 eoc err hopvernier

* RING OUTPUT LOADS
* fs and ff each drive one clock gate of the trim logic, open until done.
xsearching done 0 0 vlogic vlogic searching sky130_fd_sc_hd__inv_1
xgate_fs fs searching 0 0 vlogic vlogic fs_clock sky130_fd_sc_hd__dlclkp_1
xgate_ff ff searching 0 0 vlogic vlogic ff_clock sky130_fd_sc_hd__dlclkp_1

* DETECTOR OUTPUT LOADS
* Each output drives a kit buffer, as the read-out logic would.
xload_eoc eoc 0 0 vlogic vlogic eoc_read sky130_fd_sc_hd__buf_2
xload_err err 0 0 vlogic vlogic err_read sky130_fd_sc_hd__buf_2
xload_code4 code4 0 0 vlogic vlogic code4_read sky130_fd_sc_hd__buf_2
xload_code3 code3 0 0 vlogic vlogic code3_read sky130_fd_sc_hd__buf_2
xload_code2 code2 0 0 vlogic vlogic code2_read sky130_fd_sc_hd__buf_2
xload_code1 code1 0 0 vlogic vlogic code1_read sky130_fd_sc_hd__buf_2
xload_code0 code0 0 0 vlogic vlogic code0_read sky130_fd_sc_hd__buf_2
