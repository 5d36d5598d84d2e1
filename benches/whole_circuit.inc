* SUPPLIES
* The current of the IP, the trim logic's cells included, is taken through
* vmeas. The read-out loads on the detector's outputs run from their own
* source and stay out of the conversion power.
vsupply vsource 0 pwl(0 0 {t_ramp} {vdd})
rsupply vsource vsense 0.2
vmeas vdd vsense 0
vlogic vlogic_source 0 pwl(0 0 {t_ramp} {vdd})
rlogic vlogic_source vlogic 0.2

* TRIM LOGIC IN ICARUS
* The clock is offset by 3.7 ns so that its edges never coincide with a
* stimulus corner; a shared breakpoint stalled the time step at the first try.
vclock clock_source 0 pulse(0 {vdd} 3.7n 100p 100p 9.9n 20n)
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
a_in [clock_source reset_source fs ff] [d_clock d_reset d_fs d_ff] to_logic
a_trim [d_clock d_reset d_fs d_ff]
+ [d_cal d_cal_f d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_trim_err d_searching] trim_logic
a_out [d_cal d_cal_f d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_trim_err d_searching]
+ [cal_logic cal_f_logic done_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic trim_err_logic searching] to_volts
* One threshold, because a band between in_low and in_high passes an unknown
* state, and Verilog counts 0 to x and x to 1 as two rising edges.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* No delay parameter here: with one, ngspice steps back behind the Icarus time
* after a rejected step and the shim stops with a time reversal error.
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hopvernier_trim_cosim.vvp"]

* Kit buffers stand for the logic block's output drivers.
xbuf_cal cal_logic 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbuf_cal_f cal_f_logic 0 0 vdd vdd cal_f sky130_fd_sc_hd__buf_2
xbuf_done done_logic 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_logic 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_logic 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_logic 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_logic 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_logic 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_ratio4 ratio4_logic 0 0 vdd vdd ratio4 sky130_fd_sc_hd__buf_2
xbuf_ratio3 ratio3_logic 0 0 vdd vdd ratio3 sky130_fd_sc_hd__buf_2
xbuf_ratio2 ratio2_logic 0 0 vdd vdd ratio2 sky130_fd_sc_hd__buf_2
xbuf_ratio1 ratio1_logic 0 0 vdd vdd ratio1 sky130_fd_sc_hd__buf_2
xbuf_ratio0 ratio0_logic 0 0 vdd vdd ratio0 sky130_fd_sc_hd__buf_2
xbuf_trim_err trim_err_logic 0 0 vdd vdd trim_err sky130_fd_sc_hd__buf_2

* RING OUTPUT LOADS
.include benches/trim_clock_network.inc

* The detector's outputs drive a kit buffer each, as the read-out logic would.
xload_eoc eoc 0 0 vlogic vlogic eoc_read sky130_fd_sc_hd__buf_2
xload_err err 0 0 vlogic vlogic err_read sky130_fd_sc_hd__buf_2
xload_code4 code4 0 0 vlogic vlogic code4_read sky130_fd_sc_hd__buf_2
xload_code3 code3 0 0 vlogic vlogic code3_read sky130_fd_sc_hd__buf_2
xload_code2 code2 0 0 vlogic vlogic code2_read sky130_fd_sc_hd__buf_2
xload_code1 code1 0 0 vlogic vlogic code1_read sky130_fd_sc_hd__buf_2
xload_code0 code0 0 0 vlogic vlogic code0_read sky130_fd_sc_hd__buf_2
