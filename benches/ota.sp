wlr_ota dc transfer at three tail currents
.include ../build/xschem/wlr_ota.spice

.param itail=1u

vdd vdd 0 {vdd}
vss vss 0 0
itail vdd tail {itail}

* differential input about mid supply
vcm cm vss {vdd/2}
vdiff diff vss 0
einp inp cm diff vss 0.5
einn inn cm diff vss -0.5

* output held at mid supply, i(vout) is the current delivered into out
vout out vss {vdd/2}

xota inp inn out tail vss vdd vdd vss wlr_ota

.control
save i(vout) v(tail) v(vdd) v(inp) v(inn)

alterparam itail=0.5u
reset
dc vdiff -0.8 0.8 2m
let g = deriv(i(vout))
meas dc g_half find g when i(vout)=0
let vl = 0.5e-3/g_half
set vl_half = "$&vl"

alterparam itail=2u
reset
dc vdiff -0.8 0.8 2m
let g = deriv(i(vout))
meas dc g_double find g when i(vout)=0
let vl = 2e-3/g_double
set vl_double = "$&vl"

alterparam itail=3u
reset
dc vdiff -0.8 0.8 2m
let g = deriv(i(vout))
meas dc g_triple find g when i(vout)=0
let vl = 3e-3/g_triple
set vl_triple = "$&vl"

alterparam itail=1u
reset
dc vdiff -0.8 0.8 2m
let g = deriv(i(vout))
meas dc offset find v(diff) when i(vout)=0
meas dc g_unit find g when i(vout)=0
meas dc i_max max i(vout)
meas dc i_min min i(vout)
meas dc v_tail find v(tail) when i(vout)=0
let ota_vl_mv = 1e-3/g_unit
let ota_offset_mv = 1e3*offset
let ota_isat_ratio = (i_max - i_min)/2e-6
let ota_tail_v = v_tail
print ota_vl_mv ota_offset_mv ota_isat_ratio ota_tail_v
echo "ota_vl_half_mv = $vl_half"
echo "ota_vl_double_mv = $vl_double"
echo "ota_vl_3u_mv = $vl_triple"
set offset_v = "$&offset"
set g_unit_v = "$&g_unit"

* output conductance at the offset point, output unloaded otherwise
alter vdiff dc = $offset_v
dc vout 0.3 0.9 5m
let gout = deriv(i(vout))
let vmid = 0.5*v(vdd)[0]
set vmid_v = "$&vmid"
meas dc g_out find gout at=$vmid_v
let ota_gain_db = 20*log10($g_unit_v/abs(g_out))
print ota_gain_db

* well-source junction over mid supply +- 0.3 V at the largest tail (2.4x)
alterparam itail=2.4u
reset
alter vdiff dc = 0
let lo = v(vdd)[0]/2 - 0.3
let hi = v(vdd)[0]/2 + 0.3
set lo_v = "$&lo"
set hi_v = "$&hi"
dc vcm $lo_v $hi_v 5m
let forward = v(tail) - v(inp)
meas dc fwd_cm max forward
set fwd_cm_v = "$&fwd_cm"
alter vcm dc = $vmid_v
dc vdiff -0.6 0.6 5m
let forward = v(tail) - (v(inp) + v(inn) - abs(v(inp) - v(inn)))/2
meas dc fwd_diff max forward
let ota_junction_mv = 1e3*(fwd_diff + $fwd_cm_v + abs(fwd_diff - $fwd_cm_v))/2
print ota_junction_mv
.endc
.end
