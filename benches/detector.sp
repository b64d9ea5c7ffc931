sutqtrim detector: hair_cell and comparator on a stepped tone at v2
.include ../build/xschem/hair_cell.spice
.include ../build/xschem/comparator.spice

* scale multiplies every bias current and the tone frequency, and divides every time
.param scale=1
.param ftone={1e6*scale}
.param tstart={20u/scale} step={32u/scale} tone={28u/scale} edge=10n
.param a1=8m a2=12m a3=16m a4=20m a5=25m a6=30m a7=40m a8=60m
.param tpd={tstart + 8*step}
.param pdon={tpd + 10u/scale} pdoff={tpd + 20u/scale}

* start-up runs: vstart 0 ramps the supply from zero, hold keeps pd high until 2 us,
* and ring is a tone that starts as pd falls
.param vstart={vdd} hold=0 ring=0 twake=2u

vdd vdd 0 pwl(0 {vstart} 1u {vdd})
vss vss 0 0
vhc vdd vdd_hc 0
vcmp vdd vdd_cmp 0

* bias currents proportional to absolute temperature, pulled to vdd in power-down as the bias block does
bhc bias_hc vss i = {0.25u*scale}*(temper + 273.15)/300.15*(1 - v(pd)/{vdd}) - 1u*(v(vdd) - v(bias_hc))*v(pd)/{vdd}
bcmp bias_cmp vss i = {0.1u*scale}*(temper + 273.15)/300.15*(1 - v(pd)/{vdd}) - 1u*(v(vdd) - v(bias_cmp))*v(pd)/{vdd}

* tone envelope: eight windows, then a 60 mV tone with power-down asserted in its middle
venv env vss pwl(0 0
+ {tstart} 0 {tstart+edge} {a1} {tstart+tone} {a1} {tstart+tone+edge} 0
+ {tstart+step} 0 {tstart+step+edge} {a2} {tstart+step+tone} {a2} {tstart+step+tone+edge} 0
+ {tstart+2*step} 0 {tstart+2*step+edge} {a3} {tstart+2*step+tone} {a3} {tstart+2*step+tone+edge} 0
+ {tstart+3*step} 0 {tstart+3*step+edge} {a4} {tstart+3*step+tone} {a4} {tstart+3*step+tone+edge} 0
+ {tstart+4*step} 0 {tstart+4*step+edge} {a5} {tstart+4*step+tone} {a5} {tstart+4*step+tone+edge} 0
+ {tstart+5*step} 0 {tstart+5*step+edge} {a6} {tstart+5*step+tone} {a6} {tstart+5*step+tone+edge} 0
+ {tstart+6*step} 0 {tstart+6*step+edge} {a7} {tstart+6*step+tone} {a7} {tstart+6*step+tone+edge} 0
+ {tstart+7*step} 0 {tstart+7*step+edge} {a8} {tstart+7*step+tone} {a8} {tstart+7*step+tone+edge} 0
+ {tpd} 0 {tpd+edge} 60m {tpd+30u/scale} 60m {tpd+30u/scale+edge} 0)

* v2 stand-in: mid supply plus 5 mV of offset, through 10 kOhm, with the node's own load
vring ringenv vss pwl(0 0 {twake} 0 {twake+edge} {ring})
btone src vss v = v(vdd)/2 + 5m + (v(env) + v(ringenv))*sin(2*pi*{ftone}*time)
rsrc src in 10k
cin in vss 30f

* power-down from a logic buffer
vpd pdsrc pdwake pwl(0 0 {pdon} 0 {pdon+1n} {vdd} {pdoff} {vdd} {pdoff+1n} 0)
vhold pdwake vss pwl(0 0 1u {hold} {twake} {hold} {twake+1n} 0)
rpd pdsrc pd 1k

xhc in ihr pd bias_hc vdd_hc vss hair_cell
xcmp ihr trip pd bias_cmp vdd_cmp vss comparator

.control
save v(trip) v(vdd) i(vhc) i(vcmp)
set amps = ( 8 12 16 20 25 30 40 60 )
let run = 0

foreach scale 1 0.5 2
  let run = run + 1
  alterparam scale = $scale
  reset
  let s = $scale
  let tstart = 20e-6/s
  let step = 32e-6/s
  let tone = 28e-6/s
  let tpd = tstart + 8*step
  let tend = tpd + 40e-6/s
  * only the first run measures the power-down after the last window
  if run > 1
    let tend = tpd
  end
  let tmax = 10e-9/s
  tran 2n $&tend 0 $&tmax
  let vhalf = 0.5*v(vdd)[0]

  * smallest amplitude tripping in 16 us, largest not tripping in 28 us
  let threshold = -1
  let notrip = 0
  let k = 0
  foreach amp $amps
    let ts = tstart + k*step
    let t16 = ts + 16e-6/s
    let t28 = ts + tone
    let id = 10*run + k
    meas tran hi16_$&id max v(trip) from=$&ts to=$&t16
    meas tran hi28_$&id max v(trip) from=$&ts to=$&t28
    let hi16 = hi16_$&id
    let hi28 = hi28_$&id
    if hi16 > vhalf
      if threshold < 0
        let threshold = $amp
      end
    end
    if hi28 < vhalf
      let notrip = $amp
    end
    let k = k + 1
  end

  if run = 1
    let ts30 = tstart + 5*step
    meas tran trip30 when v(trip)=$&vhalf rise=1 from=$&ts30
    let det_trip30_us = 1e6*(trip30 - ts30)
    set trip30 = "$&det_trip30_us"
    let ts40 = tstart + 6*step
    let te40 = ts40 + tone
    meas tran trip40 when v(trip)=$&vhalf rise=1 from=$&ts40
    meas tran release40 when v(trip)=$&vhalf fall=1 from=$&te40
    let det_trip_us = 1e6*(trip40 - ts40)
    let det_release_us = 1e6*(release40 - te40)
    let te60 = tstart + 7*step + tone
    meas tran release60 when v(trip)=$&vhalf fall=1 from=$&te60
    let det_release60_us = 1e6*(release60 - te60)

    * power-down in the middle of a 60 mV tone
    let pdon = tpd + 10e-6
    let pdoff = tpd + 20e-6
    let pdset = pdon + 1e-6
    let pdlate = pdon + 2e-6
    meas tran pdtrip max v(trip) from=$&pdset to=$&pdoff
    meas tran ipd avg i(vhc) from=$&pdlate to=$&pdoff
    meas tran ipdc avg i(vcmp) from=$&pdlate to=$&pdoff
    meas tran wake when v(trip)=$&vhalf rise=1 from=$&pdoff
    meas tran ihc avg i(vhc) from=10u to=20u
    meas tran icmp avg i(vcmp) from=10u to=20u
    let det_pd_trip_v = pdtrip
    let det_ipd_na = 1e9*(ipd + ipdc)
    let det_wake_trip_us = 1e6*(wake - pdoff)
    let det_ihc_ua = 1e6*ihc
    let det_icmp_ua = 1e6*icmp
    let det_notrip_mv = notrip
    print det_trip_us det_trip30_us det_release_us det_release60_us det_notrip_mv
    print det_pd_trip_v det_ipd_na det_wake_trip_us det_ihc_ua det_icmp_ua
    if threshold > 0
      let det_threshold_mv = threshold
      print det_threshold_mv
    else
      echo "error: no tested amplitude tripped at 1x"
    end
  end
  if run = 2
    let det_notrip_half_mv = notrip
    print det_notrip_half_mv
    if threshold > 0
      let det_threshold_half_mv = threshold
      print det_threshold_half_mv
    else
      echo "error: no tested amplitude tripped at 0.5x"
    end
  end
  if run = 3
    let det_notrip_double_mv = notrip
    print det_notrip_double_mv
    if threshold > 0
      let det_threshold_double_mv = threshold
      print det_threshold_double_mv
    else
      echo "error: no tested amplitude tripped at 2x"
    end
  end
end

* start-up from power-on with every node at zero, pd falling at 2 us:
* a 30 mV ring from pd falling must trip, and no ring must leave trip low
* det_ready_us is the delay that power-up adds to the decision, since the trip time of a
* threshold-level ring alone reaches 15 us at some corners
let vset = v(vdd)[0]
alterparam scale = 1
alterparam vstart = 0
alterparam hold = $&vset
alterparam a1 = 0
alterparam ring = 30m
reset
tran 2n 50u 0 10n uic
let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran ready when v(trip)=$&vhalf rise=1 from=2u
let det_ready_trip_us = 1e6*(ready - 2e-6)
let det_ready_us = det_ready_trip_us - $trip30
print det_ready_trip_us det_ready_us

alterparam ring = 0
reset
tran 2n 50u 0 10n uic
meas tran wakemax max v(trip) from=2u to=50u
let det_wake_trip_v = wakemax
print det_wake_trip_v
.endc
.end
