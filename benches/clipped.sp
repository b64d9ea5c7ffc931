sutqtrim detector on a rail-clipped oscillation: analog top at fixed trial codes 56, 60 and 63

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

* input at mid supply through 10 kOhm, muted during the trials
vsig sig 0 pwl(0 0 1u {vdd/2})
rsig sig vin 10k

* search pins as the logic drives them, through the kit's output buffers
* mute rises at 10 us; settle at code 24 for two cycles of 4 us, then three trials of nine cycles:
* quench (code 0, kick low), trial code, kick from the third cycle to the end of the trial
* trial codes 56 (kick at 26 us), 60 (kick at 62 us), 63 (kick at 98 us), at least four codes
* above the highest edge of the corners and crossings (52), so each one clips at the rails
vpd pd_o 0 0
vmute mute_o 0 pwl(0 0 10u 0 {10u+edge} {vddd})
vkick kick_o 0 pwl(0 0
+ 26u 0 {26u+edge} {vddd} 54u {vddd} {54u+edge} 0
+ 62u 0 {62u+edge} {vddd} 90u {vddd} {90u+edge} 0
+ 98u 0 {98u+edge} {vddd})
vc5 c5_o 0 pwl(0 0
+ 22u 0 {22u+edge} {vddd} 54u {vddd} {54u+edge} 0
+ 58u 0 {58u+edge} {vddd} 90u {vddd} {90u+edge} 0
+ 94u 0 {94u+edge} {vddd})
vc4 c4_o 0 pwl(0 {vddd} 1u {vddd}
+ 18u {vddd} {18u+edge} 0 22u 0 {22u+edge} {vddd} 54u {vddd} {54u+edge} 0
+ 58u 0 {58u+edge} {vddd} 90u {vddd} {90u+edge} 0
+ 94u 0 {94u+edge} {vddd})
vc3 c3_o 0 pwl(0 {vddd} 1u {vddd}
+ 18u {vddd} {18u+edge} 0 22u 0 {22u+edge} {vddd} 54u {vddd} {54u+edge} 0
+ 58u 0 {58u+edge} {vddd} 90u {vddd} {90u+edge} 0
+ 94u 0 {94u+edge} {vddd})
vc2 c2_o 0 pwl(0 0
+ 58u 0 {58u+edge} {vddd} 90u {vddd} {90u+edge} 0
+ 94u 0 {94u+edge} {vddd})
vc1 c1_o 0 pwl(0 0 94u 0 {94u+edge} {vddd})
vc0 c0_o 0 pwl(0 0 94u 0 {94u+edge} {vddd})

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

* with the muted input held only by its divider, the well stand-in of fi1's input stopped the
* time step at ff_hot; 1 TOhm from every node to ground lets it run, as in the cal deck
.options method=gear reltol=1e-4 maxord=2 rshunt=1e12
.control
save v(trip) v(bp_n) v(vdd)
tran 10n 126u 0 20n uic

let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
let quiet_codes = 0
let k = 0
foreach code 56 60 63
  let kick = 26e-6 + 36e-6*k
  let open = kick + 12e-6
  let close = kick + 28e-6

  * trip must stay high over the whole armed window, wherever the clock samples it
  meas tran low_$code min v(trip) from=$&open to=$&close
  let trip_low_v = low_$code
  if trip_low_v < vhalf
    let quiet_codes = quiet_codes + 1
  end

  * first rise of trip after the kick, and the ring at v2 in the window
  let late = time + 1*(((v(trip) lt vhalf) + (time lt kick)) gt 0)
  let rise_us = 1e6*(vecmin(late) - kick)
  meas tran swing_$code pp v(bp_n) from=$&open to=$&close
  meas tran mean_$code avg v(bp_n) from=$&open to=$&close
  let level = mean_$code
  meas tran first_$code when v(bp_n)=$&level rise=2 from=$&open
  meas tran last_$code when v(bp_n)=$&level rise=6 from=$&open
  let period = (last_$code - first_$code)/4

  let clipped_trip_us_$code = rise_us
  let clipped_low_v_$code = trip_low_v
  let clipped_swing_mv_$code = 1e3*swing_$code
  let clipped_khz_$code = 1e-3/period
  print clipped_trip_us_$code clipped_low_v_$code clipped_swing_mv_$code clipped_khz_$code
  let k = k + 1
end
print quiet_codes
.endc
.end
