alpha_dac ratio, linearity, settling and power-down

.include ../build/xschem/alpha_dac.spice

.param tr=5n

vdd vdd 0 {vdd}
vss vss 0 0

xdac code5 code4 code3 code2 code1 code0 out pd bias vdd vss alpha_dac

* the bias block's 0.8 uA reference sink, which stops in power-down
ibias bias 0 dc 0.8u pwl(0 0.8u 14u 0.8u {14u+tr} 0)
vout out 0 0.5

* code 0 until 2 us, 63 until 8 us, 0 again, power-down from 14 us
vc5 code5 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vc4 code4 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vc3 code3 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vc2 code2 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vc1 code1 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vc0 code0 0 dc 0 pwl(0 0 2u 0 {2u+tr} {vdd} 8u {vdd} {8u+tr} 0)
vpd pd 0 dc 0 pwl(0 0 14u 0 {14u+tr} {vdd})

.control
save i(vout) v(vdd)

* static transfer, one operating point per code
* code 0 runs first and leaves vdd for the bit levels
setplot new
set store = $curplot
* ratios are to I_T, which the bias block sets at 50/40 of this reference
let ibias = 0.8u
let i_t = ibias * 50 / 40
let vhigh = 0
let iout = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 32
  foreach src vc5 vc4 vc3 vc2 vc1 vc0
    if rest >= bit
      alter $src dc = $&vhigh
      let rest = rest - bit
    else
      alter $src dc = 0
    end
    let bit = bit / 2
  end
  op
  set opplot = $curplot
  setplot $store
  let vhigh = {$opplot}.vdd
  let iout[code] = {$opplot}.vout#branch
  destroy $opplot
  let code = code + 1
end

let dac_ratio_c0 = iout[0] / i_t
let dac_ratio_c38 = iout[38] / i_t
let dac_ratio_c63 = iout[63] / i_t
let lsb = (iout[63] - iout[0]) / 63
let dnl = vector(63)
let k = 0
while k < 63
  let dnl[k] = (iout[k + 1] - iout[k]) / lsb - 1
  let k = k + 1
end
let dac_dnl_min_lsb = vecmin(dnl)
let dac_dnl_max_lsb = vecmax(dnl)
print dac_ratio_c0 dac_ratio_c38 dac_ratio_c63 dac_dnl_min_lsb dac_dnl_max_lsb

foreach src vc5 vc4 vc3 vc2 vc1 vc0
  alter $src dc = 0
end

* step response, settled within half an lsb of the final current
* a 2 ns step crawls at ss_cold once the gate line sits at vdd in power-down, 10 ns does not
tran 10n 18u
let half_lsb = 0.01 * {$store}.i_t
meas tran i_high find i(vout) at=7.9u
meas tran i_low find i(vout) at=13.9u
meas tran i_pd find i(vout) at=17.9u
let err_up = abs(i(vout) - i_high)
let err_down = abs(i(vout) - i_low)
meas tran t_up when err_up=half_lsb fall=last from=2u to=7.9u
meas tran t_down when err_down=half_lsb fall=last from=8u to=13.9u
let settle_up = t_up - 2u
let settle_down = t_down - 8u
let dac_settle_us = 1e6 * (settle_up + settle_down + abs(settle_up - settle_down)) / 2
let dac_settle_up_us = 1e6 * settle_up
let dac_settle_down_us = 1e6 * settle_down
let dac_pd_na = 1e9 * i_pd
print dac_settle_us dac_settle_up_us dac_settle_down_us dac_pd_na
.endc

.end
