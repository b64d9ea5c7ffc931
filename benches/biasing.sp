bias mirrors, ratios, supply, power-down and wake

.include ../build/xschem/bias.spice

.param iref=1u
.param tr=5n

vdd vdd 0 {vdd}
vss vss 0 0

xbias iref pd det_pd tail_fi1 tail_fi2 bias_dac bias_hc bias_cmp vdd vss bias

* reference source with 50 Mohm output resistance on its own supply, off in power-down
vref vref 0 {vdd}
iiref vref iref_src dc {iref} pwl(0 0 5u 0 {5u+tr} {iref})
rref vref iref_src 50meg
viref iref_src iref 0

vpd pd 0 dc 0 pwl(0 {vdd} 5u {vdd} {5u+tr} 0)
vdetpd det_pd 0 0

vt1 tail_fi1 0 0.5
vt2 tail_fi2 0 0.5
vdac bias_dac 0 0.8
vhc bias_hc 0 0.8
vcmp bias_cmp 0 0.8

.control
save i(vdd) i(viref) i(vt1) i(vt2) i(vdac) i(vhc) i(vcmp)

op
let bias_iref_ua = 1e6 * i(viref)
let bias_tail1_ua = 1e6 * i(vt1)
let bias_tail2_ua = 1e6 * i(vt2)
let bias_dac_ua = -1e6 * i(vdac)
let bias_hc_ua = -1e6 * i(vhc)
let bias_cmp_ua = -1e6 * i(vcmp)
let bias_supply_ua = -1e6 * i(vdd) - bias_tail1_ua - bias_tail2_ua
let bias_tail_mismatch_pct = 100 * (bias_tail1_ua - bias_tail2_ua) / bias_tail1_ua
print bias_iref_ua bias_tail1_ua bias_tail2_ua bias_dac_ua bias_hc_ua bias_cmp_ua bias_supply_ua bias_tail_mismatch_pct

* power-down with iref off, then wake at 5 us
tran 2n 15u
meas tran i_pd find i(vdd) at=4.9u
meas tran i_pd_iref find i(viref) at=4.9u
meas tran tail_final find i(vt1) at=14.9u
let tail_err = abs(i(vt1) - tail_final) / tail_final
meas tran t_wake when tail_err=0.01 fall=last from=5u to=14.9u
let bias_pd_na = -1e9 * i_pd
let bias_pd_iref_na = 1e9 * i_pd_iref
let bias_wake_us = 1e6 * (t_wake - 5u)
print bias_pd_na bias_pd_iref_na bias_wake_us

alterparam iref=0.5u
reset
op
let bias_tail_ratio_half = i(vt1) / i(viref)
let bias_dac_ratio_half = -i(vdac) / i(viref)
print bias_tail_ratio_half bias_dac_ratio_half

alterparam iref=2u
reset
op
let bias_tail_ratio_double = i(vt1) / i(viref)
let bias_dac_ratio_double = -i(vdac) / i(viref)
print bias_tail_ratio_double bias_dac_ratio_double
.endc

.end
