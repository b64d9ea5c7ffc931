sutqtrim active supply current of the analog top at the trimmed-range codes 22 and 30

.include ../build/xschem/wlr_ota.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/alpha_dac.spice
.include ../build/xschem/hair_cell.spice
.include ../build/xschem/comparator.spice
.include ../spice/sos.spice
.include ../build/layout/sos_wells.spice
.include ../spice/sutqtrim_afe.spice

.param vddd=1.2
.param edge=10n

* supplies ramp up in 1 us from zero, as in the calibration bench
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* reference current, PTAT and 1 uA at 27 C, 100 MOhm source on its own supply
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
biref ref_supply iref_src i = 1u*(temper + 273.15)/300.15
rsource iref_src 0 100meg
vref_meter iref_src iref 0

* input at mid supply through 10 kOhm
vsig sig 0 pwl(0 0 1u {vdd/2})
rsig sig vin 10k

* awake and idle: pd, mute and kick low; code 22 (the code found at tt) until 20 us, then
* code 30, the top of the range that an accepted edge can leave
vpd pd_o 0 0
vmute mute_o 0 0
vkick kick_o 0 0
vc5 c5_o 0 0
vc4 c4_o 0 pwl(0 {vddd} 1u {vddd})
vc3 c3_o 0 pwl(0 0 20u 0 {20u+edge} {vddd})
vc2 c2_o 0 pwl(0 {vddd} 1u {vddd})
vc1 c1_o 0 pwl(0 {vddd} 1u {vddd})
vc0 c0_o 0 0

xout_c5 code5 c5_o vddd 0 sg13g2_buf_2
xout_c4 code4 c4_o vddd 0 sg13g2_buf_2
xout_c3 code3 c3_o vddd 0 sg13g2_buf_2
xout_c2 code2 c2_o vddd 0 sg13g2_buf_2
xout_c1 code1 c1_o vddd 0 sg13g2_buf_2
xout_c0 code0 c0_o vddd 0 sg13g2_buf_2
xout_kick kick kick_o vddd 0 sg13g2_buf_2
xout_mute mute mute_o vddd 0 sg13g2_buf_2
xout_pd pd pd_o vddd 0 sg13g2_buf_2

xdut vin bp_p bp_n iref code5 code4 code3 code2 code1 code0 kick mute pd trip vdd 0 sutqtrim_afe

* trip into the logic's receiver
xin_trip trip_in trip vddd 0 sg13g2_buf_1

* next stage on bp_p and bp_n, on its own supply
vnext_supply next_supply 0 pwl(0 0 1u {vdd})
xnext bp_p bp_n next_out next_tail 0 next_supply next_supply 0 wlr_ota
inext next_supply next_tail 1u
vnext next_out 0 {vdd/2}

* 1 TOhm from every node to ground, since the wells' stand-in can stop the time step on a
* weakly held node
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12
.control
save i(vdd)
tran 10n 40u 0 20n uic

* vdd alone, over the last 8 us at each code; the pin cells on vddd belong to the logic
meas tran vdd_c22 avg i(vdd) from = 12u to = 20u
meas tran vdd_c30 avg i(vdd) from = 32u to = 40u
let i_code22_ua = -vdd_c22 * 1e6
let i_code30_ua = -vdd_c30 * 1e6
let i_code_top_extra_ua = i_code30_ua - i_code22_ua
print i_code22_ua i_code30_ua i_code_top_extra_ua
.endc
.end
