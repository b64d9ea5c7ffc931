sutqtrim power-on calibration, whole circuit with the search logic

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
.param tone=0

* supplies ramp up in 1 us from zero, since the run starts from power-on without an operating point
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* reference current, PTAT and 1 uA at 27 C, from a source of 100 MOhm output resistance
* fed from its own supply, so the supply rows count only what the IP draws; as in the
* radio it stops only with the controller's pd
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
biref ref_supply iref_src i = 1u*(temper + 273.15)/300.15 * max(0, min(1, 1 - v(xdut.pd)/{vddd}))
rsource iref_src 0 100meg
vref_meter iref_src iref 0

* input: vdd/2 through 10 kOhm, a 40 mV step in reset and back after the search;
* tone adds a sine at 1 MHz for the mute check (signoff sim ... cal --at tone=3e-3)
vsig sig 0 pwl(0 0 1u {vdd/2} 5u {vdd/2} 5.01u {vdd/2 + step} 320u {vdd/2 + step} 320.01u {vdd/2})
vtone sig_tone sig sin(0 {tone} 1meg)
rsig sig_tone vin 10k

* logic pins: 250 kHz clock, reset released at 30 us
vclk clk 0 pulse(0 {vddd} 2u 10n 10n 1.99u 4u)
vpor por_n 0 pwl(0 0 30u 0 30.1u {vddd})
vpdr pd_req 0 0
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

* on the extracted core one mismatch sample stopped with the time step collapsing in the
* search; 1 TOhm from every node to ground lets it run, and adds about 1 nA in all
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12
.control
save v(bp_p) v(bp_n) v(cal_done) v(cal_err) v(xdut.pd) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vdd) i(vddd) i(vnext)
* trtol stays at the 1 that ngspice sets beside XSPICE devices: at 7 the time step collapsed
* in the wells' stand-in on one mismatch sample
tran 10n 345u 0 20n uic

let bp = v(bp_p) - v(bp_n)
let code_now = 32*(v(xdut.code5) gt 0.5) + 16*(v(xdut.code4) gt 0.5) + 8*(v(xdut.code3) gt 0.5) + 4*(v(xdut.code2) gt 0.5) + 2*(v(xdut.code1) gt 0.5) + (v(xdut.code0) gt 0.5)
set wr_singlescale
wrdata cal.txt bp v(cal_done) code_now v(cal_err)

* logic levels are read at 0.5 V, inside the swing at every corner
meas tran done_at when v(cal_done) = 0.5 rise = 1
let cal_time_us = (done_at - 30.05u) * 1e6
print cal_time_us

let level = 0.5
meas tran bit5 find v(xdut.code5) at = 318u
meas tran bit4 find v(xdut.code4) at = 318u
meas tran bit3 find v(xdut.code3) at = 318u
meas tran bit2 find v(xdut.code2) at = 318u
meas tran bit1 find v(xdut.code1) at = 318u
meas tran bit0 find v(xdut.code0) at = 318u
meas tran err_level find v(cal_err) at = 318u
let code = 32*(bit5 gt level) + 16*(bit4 gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
let cal_err = err_level gt level
print code cal_err

* both supplies over a quiet stretch after calibration; vddd feeds the logic's pin cells
* through the header, and the co-simulated logic draws nothing, so the command adds the
* routed logic's own idle current
meas tran vdd_current avg i(vdd) from = 286u to = 318u
meas tran vddd_current avg i(vddd) from = 286u to = 318u
let i_vdd_ua = -vdd_current * 1e6
let i_vddd_pins_ua = -vddd_current * 1e6
print i_vdd_ua i_vddd_pins_ua
.endc
.end
