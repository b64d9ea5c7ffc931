* logic pins of the whole-circuit benches: kit cell receivers and drivers around the
* co-simulated search logic, all on the switched rail vddd_sw

.subckt digital_io clk cal_req trip reset_n done_kept pd_req trial5 trial4 trial3 trial2 trial1 trial0
+ busy store kick mute sleep err vddd_sw

* bench-driven pins through 1 kOhm
rclk clk clk_pad 1k
rreq cal_req req_pad 1k

* receivers
xin_clk clk_in clk_pad vddd_sw 0 sg13g2_buf_1
xin_req req_in req_pad vddd_sw 0 sg13g2_buf_1
xin_trip trip_in trip vddd_sw 0 sg13g2_buf_1
xin_rst rst_in reset_n vddd_sw 0 sg13g2_buf_1
xin_done done_in done_kept vddd_sw 0 sg13g2_buf_1
xin_pdr pdr_in pd_req vddd_sw 0 sg13g2_buf_1

aadc [trip_in req_in pdr_in done_in rst_in clk_in] [dtrip dreq dpdr ddone drst dclk] receiver
.model receiver adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}

* search logic; d_cosim lists vector bits from the most significant
alogic [dtrip dreq dpdr ddone drst dclk] [derr dsleep dmute dkick dstore dbusy dt5 dt4 dt3 dt2 dt1 dt0] qtrim
.model qtrim d_cosim simulation="$ROOT/build/cosim/qtrim_cosim.so"

adac [derr dsleep dmute dkick dstore dbusy dt5 dt4 dt3 dt2 dt1 dt0]
+ [err_o sleep_o mute_o kick_o store_o busy_o t5_o t4_o t3_o t2_o t1_o t0_o] driver
.model driver dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* output buffers into aon
xout_t5 trial5 t5_o vddd_sw 0 sg13g2_buf_1
xout_t4 trial4 t4_o vddd_sw 0 sg13g2_buf_1
xout_t3 trial3 t3_o vddd_sw 0 sg13g2_buf_1
xout_t2 trial2 t2_o vddd_sw 0 sg13g2_buf_1
xout_t1 trial1 t1_o vddd_sw 0 sg13g2_buf_1
xout_t0 trial0 t0_o vddd_sw 0 sg13g2_buf_1
xout_busy busy busy_o vddd_sw 0 sg13g2_buf_1
xout_store store store_o vddd_sw 0 sg13g2_buf_1
xout_kick kick kick_o vddd_sw 0 sg13g2_buf_1
xout_mute mute mute_o vddd_sw 0 sg13g2_buf_1
xout_sleep sleep sleep_o vddd_sw 0 sg13g2_buf_1
xout_err err err_o vddd_sw 0 sg13g2_buf_1

* the routed logic's own cells on the rail, which take the charge of 1.3 pF on a 0 to 1.2 V ramp
* at tt (its netlist in the kit's cells), as in the aon bench
xrail vddd_sw 0 cparasitic c=1.3p

.ends digital_io
