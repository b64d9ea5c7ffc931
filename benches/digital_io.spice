* logic pins of the whole-circuit benches: kit cell receivers and drivers around the
* co-simulated search logic, so the analog blocks see real edges and real loads

.subckt digital_io clk por_n pd_req cal_req trip code5 code4 code3 code2 code1 code0 kick mute pd
+ cal_busy cal_done cal_err vddd

* bench-driven pins through 1 kOhm into the kit's buffers
rclk clk clk_pad 1k
rpor por_n por_pad 1k
rpdr pd_req pdr_pad 1k
rreq cal_req req_pad 1k
xin_clk clk_in clk_pad vddd 0 sg13g2_buf_1
xin_por por_in por_pad vddd 0 sg13g2_buf_1
xin_pdr pdr_in pdr_pad vddd 0 sg13g2_buf_1
xin_req req_in req_pad vddd 0 sg13g2_buf_1
xin_trip trip_in trip vddd 0 sg13g2_buf_1

aadc [trip_in req_in pdr_in por_in clk_in] [dtrip dreq dpdr dpor dclk] receiver
.model receiver adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}

* search logic; d_cosim lists vector bits from the most significant
alogic [dtrip dreq dpdr dpor dclk] [derr ddone dbusy dpd dmute dkick dc5 dc4 dc3 dc2 dc1 dc0] qtrim
.model qtrim d_cosim simulation="$ROOT/build/cosim/qtrim_cosim.so"

adac [derr ddone dbusy dpd dmute dkick dc5 dc4 dc3 dc2 dc1 dc0]
+ [err_o done_o busy_o pd_o mute_o kick_o c5_o c4_o c3_o c2_o c1_o c0_o] driver
.model driver dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* output buffers of the logic
xout_c5 code5 c5_o vddd 0 sg13g2_buf_2
xout_c4 code4 c4_o vddd 0 sg13g2_buf_2
xout_c3 code3 c3_o vddd 0 sg13g2_buf_2
xout_c2 code2 c2_o vddd 0 sg13g2_buf_2
xout_c1 code1 c1_o vddd 0 sg13g2_buf_2
xout_c0 code0 c0_o vddd 0 sg13g2_buf_2
xout_kick kick kick_o vddd 0 sg13g2_buf_2
xout_mute mute mute_o vddd 0 sg13g2_buf_2
xout_pd pd pd_o vddd 0 sg13g2_buf_2
xout_busy cal_busy busy_o vddd 0 sg13g2_buf_1
xout_done cal_done done_o vddd 0 sg13g2_buf_1
xout_err cal_err err_o vddd 0 sg13g2_buf_1

.ends digital_io
