sutqtrim wake-up from the retained code, at 1x, 0.5x and 2x I_T

.include ../build/xschem/wlr_ota.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/alpha_dac.spice
.include ../build/xschem/hair_cell.spice
.include ../build/xschem/comparator.spice
.include ../spice/sos.spice
.include ../spice/sutqtrim_afe.spice
.include digital_io.spice

.param vddd=1.2
.param step=40m
.param tone=5m

* supplies ramp up in 1 us from zero, since the run starts from power-on without an operating point
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PTAT reference from its own supply, stopped by the bench in power-down and scaled to 0.5x
* and 2x for the later wakes
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
biref ref_supply iref_src i = 1u*(temper + 273.15)/300.15 * v(iref_scale)
vscale iref_scale 0 pwl(0 1 260u 1 261u 0 350u 0 351u 1 400u 1 401u 0 420u 0 421u 0.5 480u 0.5 481u 0 500u 0 501u 2)
rsource iref_src 0 100meg
vref_meter iref_src iref 0

* input: a 5 mV tone at 1 MHz over the first wake, then a 40 mV step after each later wake
bsig sig 0 v = vdd/2*min(time/1u, 1) + (time > 345u && time < 400u ? tone*sin(2*pi*1e6*(time - 345u)) : 0)
+ + (time > 430u && time < 500u ? step : 0) + (time > 510u ? step : 0)
rsig sig vin 10k

* logic pins: calibrate from 10 us, sleep 260 to 350 us, then 400 to 420 us and 480 to 500 us
vclk clk 0 pulse(0 {vddd} 2u 10n 10n 1.99u 4u)
vpor por_n 0 pwl(0 0 10u 0 10.1u {vddd})
vpdr pd_req 0 pwl(0 0 260u 0 260.01u {vddd} 350u {vddd} 350.01u 0 400u 0 400.01u {vddd} 420u {vddd} 420.01u 0
+ 480u 0 480.01u {vddd} 500u {vddd} 500.01u 0)
vreq cal_req 0 0

xdut vin bp_p bp_n iref code5 code4 code3 code2 code1 code0 kick mute pd trip vdd 0 sutqtrim_afe
xio clk por_n pd_req cal_req trip code5 code4 code3 code2 code1 code0 kick mute pd
+ cal_busy cal_done cal_err vddd digital_io

* next stage on bp_p and bp_n, on its own supply
vnext_supply next_supply 0 pwl(0 0 1u {vdd})
xnext bp_p bp_n next_out next_tail 0 next_supply next_supply 0 wlr_ota
inext next_supply next_tail 1u
vnext next_out 0 {vdd/2}

.options method=gear reltol=1e-4 maxord=2
.control
save v(bp_p) v(bp_n) v(cal_done) i(vdd) i(vddd)
tran 10n 550u 0 20n uic

let bp = v(bp_p) - v(bp_n)
set wr_singlescale
wrdata wake.txt bp

* both supplies asleep, with the bench clock running; vddd feeds only the logic's pin
* buffers here, so the locked figure i_pd_na waits for the routed logic in cell transistors
meas tran analog_sleep avg i(vdd) from = 300u to = 345u
meas tran logic_sleep avg i(vddd) from = 300u to = 345u
let i_pd_analog_na = -analog_sleep * 1e9
let i_pd_logic_pins_na = -logic_sleep * 1e9
print i_pd_analog_na i_pd_logic_pins_na
.endc
.end
