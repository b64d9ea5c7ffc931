sutqtrim alpha per code: alpha_dac against the follower-integrator tails of the bias block

.include ../build/xschem/bias.spice
.include ../build/xschem/alpha_dac.spice

* tails held near the common source level of wlr_ota in the section
.param vtail=0.32

vdd vdd 0 {vdd}
vss vss 0 0

* reference current, PTAT and 1 uA at 27 C, as in the whole circuit
biref vdd iref_src i = 1u*(temper + 273.15)/300.15
rsource iref_src 0 100meg
vref_meter iref_src iref 0

vpd pd 0 0
vdetpd det_pd 0 0
xbias iref pd det_pd tail_fi1 tail_fi2 bias_dac bias_hc bias_cmp vdd vss bias
xdac code5 code4 code3 code2 code1 code0 tail_fb pd bias_dac vdd vss alpha_dac

vfi1 tail_fi1 0 {vtail}
vfi2 tail_fi2 0 {vtail}
vfb tail_fb 0 {vtail}
vhc bias_hc 0 {vdd - 0.4}
vcmp bias_cmp 0 {vdd - 0.4}

vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

.control
save vfi1#branch vfi2#branch vfb#branch vdd

* alpha is I_alpha over the mean of the two tails, since the section's edge lies at
* I_alpha = I_T1 + I_T2 whatever their ratio
setplot new
set store = $curplot
let alpha = vector(64)
let ratio = vector(64)
let vhigh = 0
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
  let alpha[code] = 2*{$opplot}.vfb#branch/({$opplot}.vfi1#branch + {$opplot}.vfi2#branch)
  let ratio[code] = {$opplot}.vfi2#branch/{$opplot}.vfi1#branch
  let tail_ua = 1e6*({$opplot}.vfi1#branch + {$opplot}.vfi2#branch)/2
  destroy $opplot
  let code = code + 1
end

* straight line through every code, and the largest departure from it
let codes = vector(64)
let mean_code = mean(codes)
let mean_alpha = mean(alpha)
let alpha_lsb = mean((codes - mean_code)*(alpha - mean_alpha))/mean((codes - mean_code)^2)
let alpha_pedestal = mean_alpha - alpha_lsb*mean_code
let alpha_inl = vecmax(abs(alpha - alpha_pedestal - alpha_lsb*codes))
let tail_ratio = ratio[0]
print alpha_pedestal alpha_lsb alpha_inl tail_ratio tail_ua
.endc

.end
