sutqtrim wake-up from the retained code, at 1x, 0.5x and 2x I_T

.include ../build/xschem/wlr_ota.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/alpha_dac.spice
.include ../build/xschem/hair_cell.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/aon.spice
.include ../spice/sos.spice
.include ../build/layout/sos_wells.spice
.include ../spice/sutqtrim_afe.spice
.include ../spice/sutqtrim.spice
.include digital_io.spice

.param vddd=1.2
.param step=40m
.param tone=5m

* supplies ramp up in 1 us from zero, since the run starts from power-on without an operating point
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PTAT reference from its own supply, scaled to 0.5x and 2x for the later wakes; the bench
* stops it only with the controller's pd, since a reference stopped with pd_req during a
* search would store a wrong code
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
biref ref_supply iref_src i = 1u*(temper + 273.15)/300.15 * v(iref_scale) * max(0, min(1, 1 - v(xdut.pd)/{vddd}))
vscale iref_scale 0 pwl(0 1 345u 1 345.1u 0.5 390u 0.5 390.1u 2)
rsource iref_src 0 100meg
vref_meter iref_src iref 0

* input: a 5 mV tone at 1 MHz over the first wake, then a 40 mV step after each later wake
bsig sig 0 v = vdd/2*min(time/1u, 1) + (time > 295u && time < 340u ? tone*sin(2*pi*1e6*(time - 295u)) : 0)
+ + (time > 365u && time < 390u ? step : 0) + (time > 405u ? step : 0)
rsig sig vin 10k

* logic pins: calibrate from 10 us with pd_req raised in the middle of the search, so the
* sleep starts where the search ends; wakes at 300, 350 and 395 us
vclk clk 0 pulse(0 {vddd} 2u 10n 10n 1.99u 4u)
vpor por_n 0 pwl(0 0 10u 0 10.1u {vddd})
vpdr pd_req 0 pwl(0 0 150u 0 150.01u {vddd} 300u {vddd} 300.01u 0 340u 0 340.01u {vddd} 350u {vddd} 350.01u 0
+ 385u 0 385.01u {vddd} 395u {vddd} 395.01u 0)
vreq cal_req 0 0

* por_n and pd_req into aon through 1 kOhm, the status pins loaded as by the radio's own logic
rpor por_n por_pad 1k
rpdr pd_req pdr_pad 1k
xdut vin bp_p bp_n iref por_pad pdr_pad cal_busy cal_done cal_err vddd vddd_sw logic_reset_n done_kept logic_pd_req
+ trial5 trial4 trial3 trial2 trial1 trial0 busy store kick_in mute_in sleep err trip vdd 0 sutqtrim
xio clk cal_req trip logic_reset_n done_kept logic_pd_req trial5 trial4 trial3 trial2 trial1 trial0
+ busy store kick_in mute_in sleep err vddd_sw digital_io
xload_busy cal_busy 0 cparasitic c=20f
xload_done cal_done 0 cparasitic c=20f
xload_err cal_err 0 cparasitic c=20f

* next stage on bp_p and bp_n, on its own supply
vnext_supply next_supply 0 pwl(0 0 1u {vdd})
xnext bp_p bp_n next_out next_tail 0 next_supply next_supply 0 wlr_ota
inext next_supply next_tail 1u
vnext next_out 0 {vdd/2}

* with the muted input held only by its divider, the well stand-in of fi1's input stopped the
* time step at ff_hot; 1 TOhm from every node to ground lets it run, as in the cal deck
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12
.control
save v(bp_p) v(bp_n) v(cal_done) v(cal_err) v(xdut.pd) i(vdd) i(vddd)
* ngspice lowers trtol to 1 beside the XSPICE devices, and that is kept here: with the cal
* deck's trtol of 7 the sleep latch set in the search at ff_hot while pd_req held its clear off
tran 10n 425u 0 20n uic

let bp = v(bp_p) - v(bp_n)
set wr_singlescale
wrdata wake.txt bp v(cal_done) v(cal_err) v(xdut.pd)

* the search must hold pd low although pd_req rose in its middle
meas tran done_at when v(cal_done) = 0.5 rise = 1
let search_end = done_at - 1u
meas tran pd_in_search_v max v(xdut.pd) from = 150.1u to = $&search_end
print pd_in_search_v

* both supplies asleep over six whole clock periods, with the bench clock running; behind
* the header, the logic and its pin cells draw only what the header lets through
meas tran vdd_sleep avg i(vdd) from = 276u to = 300u
meas tran vddd_sleep avg i(vddd) from = 276u to = 300u
let i_pd_vdd_na = -vdd_sleep * 1e9
let i_pd_vddd_na = -vddd_sleep * 1e9
let i_pd_na = i_pd_vdd_na + i_pd_vddd_na
print i_pd_vdd_na i_pd_vddd_na i_pd_na
.endc
.end
