* SUPPLIES
* Decks with this include start from the operating point at full supply. The
* supply ramp and the reference's start-up are covered by convert and
* ref_startup. The IP's current is taken through vmeas.
vsupply vsource 0 {vdd}
rsupply vsource vsense 0.2
vmeas vdd vsense 0
vlogic vlogic_source 0 {vdd}
rlogic vlogic_source vlogic 0.2

* TRIM BITS, CAL AND DONE
* Set by the trim search in .control with alter, in place of the trim logic.
* cal launches the slow ring during a trial and stays low afterwards.
vtrim4 trim4_logic 0 {vdd}
vtrim3 trim3_logic 0 0
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 0
vtrim0 trim0_logic 0 0
vcal cal_logic 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
vdone done_logic 0 0

* Kit buffers stand for the logic block's output drivers.
xbuf_cal cal_logic 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xbuf_done done_logic 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_logic 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_logic 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_logic 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_logic 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_logic 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vdd 0 start stop clr cal done trim4 trim3 trim2 trim1 trim0
+ fs ff code4 code3 code2 code1 code0 eoc err hopvernier

* RING OUTPUT LOADS
* fs clocks the first stage of the trim logic's counter. ff gets the same
* flip-flop as a dummy, so that both rings see one load.
xload_fs fs 0 0 0 vlogic vlogic fs_count sky130_fd_sc_hd__dfxtp_1
xload_ff ff 0 0 0 vlogic vlogic ff_count sky130_fd_sc_hd__dfxtp_1

* DETECTOR OUTPUT LOADS
* Each output drives a kit buffer, as the read-out logic would.
xload_eoc eoc 0 0 vlogic vlogic eoc_read sky130_fd_sc_hd__buf_2
xload_err err 0 0 vlogic vlogic err_read sky130_fd_sc_hd__buf_2
xload_code4 code4 0 0 vlogic vlogic code4_read sky130_fd_sc_hd__buf_2
xload_code3 code3 0 0 vlogic vlogic code3_read sky130_fd_sc_hd__buf_2
xload_code2 code2 0 0 vlogic vlogic code2_read sky130_fd_sc_hd__buf_2
xload_code1 code1 0 0 vlogic vlogic code1_read sky130_fd_sc_hd__buf_2
xload_code0 code0 0 0 vlogic vlogic code0_read sky130_fd_sc_hd__buf_2
