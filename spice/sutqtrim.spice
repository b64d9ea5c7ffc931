* sutqtrim: analog top and the always-on cell; the search logic sits outside, on vddd_sw

.subckt sutqtrim vin bp_p bp_n iref por_n pd_req cal_busy cal_done cal_err
+ vddd vddd_sw logic_reset_n done_kept logic_pd_req trial5 trial4 trial3 trial2 trial1 trial0
+ busy store kick_in mute_in sleep err trip vdd vss

xafe vin bp_p bp_n iref code5 code4 code3 code2 code1 code0 kick mute pd trip vdd vss sutqtrim_afe

xaon por_n pd_req vddd vddd_sw logic_reset_n done_kept logic_pd_req trial5 trial4 trial3 trial2 trial1 trial0
+ busy store kick_in mute_in sleep err code5 code4 code3 code2 code1 code0 kick mute pd cal_busy cal_done cal_err
+ vdd vss aon

* code, kick and mute lines from aon to the analog top
xwire_c5 code5 vss cparasitic c=5f
xwire_c4 code4 vss cparasitic c=5f
xwire_c3 code3 vss cparasitic c=5f
xwire_c2 code2 vss cparasitic c=5f
xwire_c1 code1 vss cparasitic c=5f
xwire_c0 code0 vss cparasitic c=5f
xwire_kick kick vss cparasitic c=5f
xwire_mute mute vss cparasitic c=5f
xwire_pd pd vss cparasitic c=10f

.ends sutqtrim
