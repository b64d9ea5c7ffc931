sutqtrim aon: retained register, sleep latch, reset hold, isolation and leakage

.include ../build/xschem/aon.spice
.include ../build/xschem/alpha_dac.spice

.param e=1n

* supplies ramp up in 1 us from zero, since the run starts from power-on without an operating point
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* power-on release at 6 us, sleeps from 176 and 270 us, wake at 236 us, por in the second sleep
vpor por_src 0 pwl(0 0 6u 0 {6u+e} {vddd} 280u {vddd} {280u+e} 0 282u 0 {282u+e} {vddd})
vpdr pdr_src 0 pwl(0 0 176u 0 {176u+e} {vddd} 236u {vddd} {236u+e} 0 270u 0 {270u+e} {vddd})
rpor por_src por_n 1k
rpdr pdr_src pd_req 1k
xwire_por por_n 0 cparasitic c=20f
xwire_pdr pd_req 0 cparasitic c=20f

xdut por_n pd_req vddd vddd_sw logic_reset_n done_kept logic_pd_req trial5 trial4 trial3 trial2 trial1 trial0
+ busy store kick_in mute_in sleep err code5 code4 code3 code2 code1 code0 kick mute pd cal_busy cal_done cal_err
+ vdd 0 aon

* the routed logic's own cells on the rail, which take the charge of 1.3 pF on a 0 to 1.2 V ramp
* at tt (its netlist in the kit's cells); without them the rail droops by 40% at ff_hot
xrail vddd_sw 0 cparasitic c=1.3p

* the logic's receivers of aon's outputs
xin_rst rst_in logic_reset_n vddd_sw 0 sg13g2_buf_1
xin_done done_in done_kept vddd_sw 0 sg13g2_buf_1
xin_pdr pdr_in logic_pd_req vddd_sw 0 sg13g2_buf_1

* the logic's output cells; bus order from bit 5
xout_t5 trial5 t5_drive vddd_sw 0 sg13g2_buf_1
xout_t4 trial4 t4_drive vddd_sw 0 sg13g2_buf_1
xout_t3 trial3 t3_drive vddd_sw 0 sg13g2_buf_1
xout_t2 trial2 t2_drive vddd_sw 0 sg13g2_buf_1
xout_t1 trial1 t1_drive vddd_sw 0 sg13g2_buf_1
xout_t0 trial0 t0_drive vddd_sw 0 sg13g2_buf_1
xout_busy busy busy_gate vddd_sw 0 sg13g2_buf_1
xout_store store store_gate vddd_sw 0 sg13g2_buf_1
xout_kick kick_in kick_gate vddd_sw 0 sg13g2_buf_1
xout_mute mute_in mute_gate vddd_sw 0 sg13g2_buf_1
xout_sleep sleep sleep_gate vddd_sw 0 sg13g2_buf_1
xout_err err err_drive vddd_sw 0 sg13g2_buf_1

* from 235 to 246 us the five control outputs are forced high for as long as the logic's reset
* receiver reads low, as flops that power up set and stay so until the reset is released
vquiet quiet 0 pwl(0 {vddd} 235u {vddd} {235u+e} 0 246u 0 {246u+e} {vddd})
xforce forced rst_in quiet vddd_sw 0 sg13g2_nor2_1
xor_busy busy_gate busy_drive forced vddd_sw 0 sg13g2_or2_1
xor_store store_gate store_drive forced vddd_sw 0 sg13g2_or2_1
xor_kick kick_gate kick_drive forced vddd_sw 0 sg13g2_or2_1
xor_mute mute_gate mute_drive forced vddd_sw 0 sg13g2_or2_1
xor_sleep sleep_gate sleep_drive forced vddd_sw 0 sg13g2_or2_1

* logic outputs, one 4 us clock period a step: per store a decoy code, the final code, the store
* strobe, a hold cycle, and busy low for the read; the first store runs with busy low so that the
* write shows at the mux output, the sixth and seventh change the code as the strobe falls, and
* the eighth is a failed search whose err and code stay on the pins into the sleep
vt5 t5_drive 0 pwl(0 0 16u 0 {16u+e} {vddd} 28u {vddd} {28u+e} 0 36u 0 {36u+e} {vddd}
+ 48u {vddd} {48u+e} 0 52u 0 {52u+e} {vddd} 56u {vddd} {56u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 116u 0 {116u+e} {vddd}
+ 124u {vddd} {124u+e} 0 132u 0 {132u+e} {vddd} 136u {vddd} {136u+e} 0 144u 0 {144u+e} {vddd}
+ 148u {vddd} {148u+e} 0 156u 0 {156u+e} {vddd} 180u {vddd} {180u+e} 0 252u 0 {252u+e} {vddd}
+ 264u {vddd} {264u+e} 0)
vt4 t4_drive 0 pwl(0 0 12u 0 {12u+e} {vddd} 16u {vddd} {16u+e} 0 32u 0 {32u+e} {vddd}
+ 36u {vddd} {36u+e} 0 56u 0 {56u+e} {vddd} 68u {vddd} {68u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 112u 0 {112u+e} {vddd}
+ 116u {vddd} {116u+e} 0 124u 0 {124u+e} {vddd} 128u {vddd} {128u+e} 0 136u 0 {136u+e} {vddd}
+ 144u {vddd} {144u+e} 0 152u 0 {152u+e} {vddd} 156u {vddd} {156u+e} 0 248u 0 {248u+e} {vddd}
+ 252u {vddd} {252u+e} 0)
vt3 t3_drive 0 pwl(0 0 16u 0 {16u+e} {vddd} 28u {vddd} {28u+e} 0 36u 0 {36u+e} {vddd}
+ 48u {vddd} {48u+e} 0 52u 0 {52u+e} {vddd} 56u {vddd} {56u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 116u 0 {116u+e} {vddd}
+ 124u {vddd} {124u+e} 0 132u 0 {132u+e} {vddd} 136u {vddd} {136u+e} 0 144u 0 {144u+e} {vddd}
+ 148u {vddd} {148u+e} 0 156u 0 {156u+e} {vddd} 180u {vddd} {180u+e} 0 252u 0 {252u+e} {vddd}
+ 264u {vddd} {264u+e} 0)
vt2 t2_drive 0 pwl(0 0 12u 0 {12u+e} {vddd} 16u {vddd} {16u+e} 0 32u 0 {32u+e} {vddd}
+ 36u {vddd} {36u+e} 0 56u 0 {56u+e} {vddd} 68u {vddd} {68u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 112u 0 {112u+e} {vddd}
+ 116u {vddd} {116u+e} 0 124u 0 {124u+e} {vddd} 128u {vddd} {128u+e} 0 136u 0 {136u+e} {vddd}
+ 144u {vddd} {144u+e} 0 152u 0 {152u+e} {vddd} 156u {vddd} {156u+e} 0 248u 0 {248u+e} {vddd}
+ 252u {vddd} {252u+e} 0)
vt1 t1_drive 0 pwl(0 0 12u 0 {12u+e} {vddd} 16u {vddd} {16u+e} 0 36u 0 {36u+e} {vddd}
+ 48u {vddd} {48u+e} 0 52u 0 {52u+e} {vddd} 56u {vddd} {56u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 116u 0 {116u+e} {vddd}
+ 124u {vddd} {124u+e} 0 132u 0 {132u+e} {vddd} 136u {vddd} {136u+e} 0 144u 0 {144u+e} {vddd}
+ 148u {vddd} {148u+e} 0 156u 0 {156u+e} {vddd} 180u {vddd} {180u+e} 0 252u 0 {252u+e} {vddd}
+ 264u {vddd} {264u+e} 0)
vt0 t0_drive 0 pwl(0 0 16u 0 {16u+e} {vddd} 28u {vddd} {28u+e} 0 32u 0 {32u+e} {vddd}
+ 36u {vddd} {36u+e} 0 56u 0 {56u+e} {vddd} 68u {vddd} {68u+e} 0 76u 0 {76u+e} {vddd}
+ 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd} 96u {vddd} {96u+e} 0 112u 0 {112u+e} {vddd}
+ 116u {vddd} {116u+e} 0 124u 0 {124u+e} {vddd} 128u {vddd} {128u+e} 0 136u 0 {136u+e} {vddd}
+ 144u {vddd} {144u+e} 0 152u 0 {152u+e} {vddd} 156u {vddd} {156u+e} 0 248u 0 {248u+e} {vddd}
+ 252u {vddd} {252u+e} 0)
vbusy busy_drive 0 pwl(0 0 32u 0 {32u+e} {vddd} 48u {vddd} {48u+e} 0 52u 0 {52u+e} {vddd}
+ 68u {vddd} {68u+e} 0 72u 0 {72u+e} {vddd} 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd}
+ 108u {vddd} {108u+e} 0 112u 0 {112u+e} {vddd} 128u {vddd} {128u+e} 0 132u 0 {132u+e} {vddd}
+ 148u {vddd} {148u+e} 0 152u 0 {152u+e} {vddd} 168u {vddd} {168u+e} 0 248u 0 {248u+e} {vddd}
+ 264u {vddd} {264u+e} 0)
vstore store_drive 0 pwl(0 0 20u 0 {20u+e} {vddd} 24u {vddd} {24u+e} 0 40u 0 {40u+e} {vddd}
+ 44u {vddd} {44u+e} 0 60u 0 {60u+e} {vddd} 64u {vddd} {64u+e} 0 80u 0 {80u+e} {vddd}
+ 84u {vddd} {84u+e} 0 100u 0 {100u+e} {vddd} 104u {vddd} {104u+e} 0 120u 0 {120u+e} {vddd}
+ 124u {vddd} {124u+e} 0 140u 0 {140u+e} {vddd} 144u {vddd} {144u+e} 0 160u 0 {160u+e} {vddd}
+ 164u {vddd} {164u+e} 0 256u 0 {256u+e} {vddd} 260u {vddd} {260u+e} 0)
vkick kick_drive 0 pwl(0 0 36u 0 {36u+e} {vddd} 40u {vddd} {40u+e} 0)
vmute mute_drive 0 pwl(0 0 32u 0 {32u+e} {vddd} 48u {vddd} {48u+e} 0 52u 0 {52u+e} {vddd}
+ 68u {vddd} {68u+e} 0 72u 0 {72u+e} {vddd} 88u {vddd} {88u+e} 0 92u 0 {92u+e} {vddd}
+ 108u {vddd} {108u+e} 0 112u 0 {112u+e} {vddd} 128u {vddd} {128u+e} 0 132u 0 {132u+e} {vddd}
+ 148u {vddd} {148u+e} 0 152u 0 {152u+e} {vddd} 168u {vddd} {168u+e} 0 248u 0 {248u+e} {vddd}
+ 264u {vddd} {264u+e} 0)
vsleep sleep_drive 0 pwl(0 0 176.1u 0 {176.1u+e} {vddd} 178u {vddd} {178u+e} 0
+ 270.1u 0 {270.1u+e} {vddd} 272u {vddd} {272u+e} 0)
verr err_drive 0 pwl(0 0 156u 0 {156u+e} {vddd} 180u {vddd} {180u+e} 0)

* analog loads: alpha_dac on its own supply so that its current stays out of aon's figures,
* the wires of the analog top, and the other gates on kick, mute and pd at about 15 fF/um2
vdd_dac vdd_dac 0 pwl(0 0 1u {vdd})
xdac code5 code4 code3 code2 code1 code0 dac_out pd dac_bias vdd_dac 0 alpha_dac
idac_bias dac_bias 0 0.8u
vdac_out dac_out 0 0.5
xwire_c5 code5 0 cparasitic c=5f
xwire_c4 code4 0 cparasitic c=5f
xwire_c3 code3 0 cparasitic c=5f
xwire_c2 code2 0 cparasitic c=5f
xwire_c1 code1 0 cparasitic c=5f
xwire_c0 code0 0 cparasitic c=5f
xload_kick kick 0 cparasitic c=20f
xload_mute mute 0 cparasitic c=40f
xload_pd pd 0 cparasitic c=40f
xload_busy cal_busy 0 cparasitic c=20f
xload_done cal_done 0 cparasitic c=20f
xload_err cal_err 0 cparasitic c=20f

.control
save v(vdd) v(vddd) v(vddd_sw) v(logic_reset_n) v(xdut.reset_hold) v(pd) v(store) v(busy)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cal_done) v(cal_err) v(cal_busy)
+ v(kick) v(mute) v(xdut.store_iso) v(xdut.sleep_iso) i(vdd) i(vddd)
tran 10n 292u 0 20n uic

let vh = v(vdd)[length(v(vdd)) - 1]
let vdh = v(vddd)[length(v(vddd)) - 1]

* reads with busy low: code, done and err as one word, code in the upper six bits
* groups: 0 power-on and por in sleep, 1 store, 2 store with the code changing as the strobe falls,
* 3 store with err and 4 after the sleep, whose code must equal the read before
compose read_at values 10u 31.9u 51.9u 71.9u 91.9u 111.9u 131.9u 151.9u 171.9u 247.9u 267.9u 291.9u
compose word values 88 166 170 86 254 2 170 86 87 87 170 88
compose group values 0 1 1 1 1 1 2 2 3 4 1 0
let por_wrong_bits = 0
let store_wrong_bits = 0
let hold_wrong_bits = 0
let err_wrong_bits = 0
let sleep_wrong_bits = 0
let high = 0.9*vh
let low = 0.1*vh
let k = 0
while k < length(read_at)
  let t = read_at[k]
  let w = word[k]
  let g = group[k]
  let j = 7
  foreach signal code5 code4 code3 code2 code1 code0 cal_done cal_err
    let id = 10*k + j
    meas tran level$&id find v($signal) at=$&t
    let level = level$&id
    let bit = floor(w/2^j) - 2*floor(w/2^(j + 1))
    if g >= 3 & j >= 2
      let bit = kept$&j
    end
    let good = (bit eq 1 and level gt high) or (bit eq 0 and level lt low)
    if good = 0
      echo "wrong: $signal at $&t s reads $&level V"
      if g = 0
        let por_wrong_bits = por_wrong_bits + 1
      end
      if g = 1
        let store_wrong_bits = store_wrong_bits + 1
      end
      if g = 2
        let hold_wrong_bits = hold_wrong_bits + 1
      end
      if g = 3
        let err_wrong_bits = err_wrong_bits + 1
      end
      if g = 4
        let sleep_wrong_bits = sleep_wrong_bits + 1
      end
    end
    let kept$&j = level gt 0.5*vh
    let j = j - 1
  end
  let k = k + 1
end
print por_wrong_bits store_wrong_bits hold_wrong_bits err_wrong_bits sleep_wrong_bits

* write time of the first store, busy low: store rising to the last code bit within 10% of its rail
let half = vdh/2
meas tran store_rise when v(store)=$&half rise=1 from=19u to=21u
let settle = store_rise
let j = 5
foreach signal code5 code4 code3 code2 code1 code0
  if j = 5 | j = 3 | j = 0
    meas tran settle$&j when v($signal)=$&high cross=last from=$&store_rise to=24u
  else
    meas tran settle$&j when v($signal)=$&low cross=last from=$&store_rise to=24u
  end
  let settled = settle$&j
  if settled > settle
    let settle = settled
  end
  let j = j - 1
end
let store_settle_us = 1e6*(settle - store_rise)
print store_settle_us

* the same lines pass once the reset is released: kick for a cycle and mute with busy
meas tran kick_low find v(kick) at=38u
meas tran mute_low find v(mute) at=46u
let pass_fraction = kick_low/vh
if mute_low < kick_low
  let pass_fraction = mute_low/vh
end
print pass_fraction

* droop of the switched rail through the header while the logic's outputs switch
meas tran rail_low min v(vddd_sw) from=12u to=172u
let rail_min_fraction = rail_low/vdh
print rail_min_fraction

* leakage over the last 20 us of the first sleep
meas tran pd_sleep min v(pd) from=216u to=236u
meas tran vdd_sleep avg i(vdd) from=216u to=236u
meas tran vddd_sleep avg i(vddd) from=216u to=236u
if pd_sleep > 0.9*vh
  let leak_vdd_na = -1e9*vdd_sleep
  let leak_vddd_na = -1e9*vddd_sleep
  let leak_na = leak_vdd_na + leak_vddd_na
  print leak_vdd_na leak_vddd_na leak_na
else
  echo "error: pd is not high through the first sleep"
end

* wake: the reset is released only once the rail is up, and the forced outputs stay isolated until
* aon starts the release; they fall a few gate delays after it, which the logic's own reset would
* have done long before, so the window ends as reset_hold falls through 90% of vdd
let half = vh/2
meas tran reset_release when v(logic_reset_n)=$&half rise=1 from=236u
meas tran rail_at_release find v(vddd_sw) at=$&reset_release
meas tran iso_open when v(xdut.reset_hold)=$&high fall=1 from=236u
let reset_rail_fraction = rail_at_release/vdh
let reset_delay_us = 1e6*(reset_release - 236u)
print reset_rail_fraction reset_delay_us
meas tran busy_forced max v(busy) from=236u to=$&iso_open
let iso_max_v = 0
let id = 0
foreach signal cal_busy kick mute xdut.store_iso xdut.sleep_iso
  meas tran iso$&id max v($signal) from=236u to=$&iso_open
  let iso_level = iso$&id
  if iso_level > iso_max_v
    let iso_max_v = iso_level
  end
  let id = id + 1
end
if busy_forced > 0.5*vdh
  print iso_max_v
else
  echo "error: the forced outputs did not rise before the reset was released"
end

* por in the second sleep clears the sleep latch
meas tran pd_before max v(pd) from=278u to=280u
meas tran pd_after_por max v(pd) from=281u to=292u
if pd_before > 0.9*vh
  let por_pd_v = pd_after_por
  print por_pd_v
else
  echo "error: pd is not high before por in the second sleep"
end
.endc
.end
