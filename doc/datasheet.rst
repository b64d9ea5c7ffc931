sutqtrim datasheet
==================

sutqtrim is a second-order band-pass section for a 1 MHz intermediate frequency, on IHP SG13G2
at 1.2 V, whose Q is calibrated to 2.0 at power-on and kept through every power-down. It is
meant for the duty-cycled wake-up receiver of a low-power radio. Two well-input
follower-integrators (FI1, FI2) in cascade form the section, and a positive-feedback
transconductor (FB), made of two copies of the same cell with their tails tied, sets
alpha = I_alpha / I_T. With tau = C V_L / I_T the band-pass output bp = v1 - v2 follows

   bp / vin = tau s / (tau^2 s^2 + (2 - alpha) tau s + 1)

so Q = 1 / (2 - alpha) for ideal cells. The calibration follows Nonvolatile Correction of
Q-Offsets and Instabilities in Cochlear Filters (Sarpeshkar, Lyon and Mead, sections 2 and 3).
The search raises alpha until the section oscillates, finds the largest code that does not
oscillate (the edge), and backs off a fixed number of codes. Since the edge absorbs every
offset of the cells, the trimmed Q depends only on the back-off and on the ratio of the
transconductors, so it holds at every corner and at any I_T.

The IP contains the analog top (sos, bias, alpha_dac, hair_cell, comparator), the always-on
cell aon on vdd, and the search logic qtrim_ctrl with its kit pin cells on a switched rail,
vddd_sw, that aon turns off in power-down.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Source
     - Function
   * - wlr_ota
     - xschem/wlr_ota.sch
     - well-input wide-linear-range OTA, V_L about 430 mV, used for FI1, FI2 and FB
   * - sos
     - spice/sos.spice, layout/sos.tcl
     - FI1, FI2, FB, C1, C2, kick capacitor, input mute and mid-supply hold
   * - hair_cell
     - xschem/hair_cell.sch
     - gain stage, rectifying follower, mirrored rectifier current
   * - comparator
     - xschem/comparator.sch
     - rectifier current against k I_T on an integrating node, level output trip
   * - alpha_dac
     - xschem/alpha_dac.sch
     - I_alpha = I_T (1.00 + 0.02 code), gate-switched units, three unary MSB segments
   * - bias
     - xschem/bias.sch
     - mirrors of iref; in power-down every gate line is held at a rail
   * - aon
     - xschem/aon.sch
     - pin receivers, sleep latch, rail header, reset hold, isolation, retained register, code
       mux
   * - qtrim_ctrl
     - rtl/qtrim_ctrl.sv
     - search and back-off on vddd_sw, with the kit's clock gate

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin
     - in
     - vdd
     - signal input, common mode vdd/2, driven through 10 kOhm; muted while a search runs
   * - bp_p, bp_n
     - out
     - vdd
     - band-pass output bp = v(bp_p) - v(bp_n) (v1 and v2); the Q and f0 figures are run with
       each output loaded as in the cal bench by one input of a wlr_ota of the schematic, 53.6 fF
       at 1 MHz and tt (42.6 fF of the 40/0.4 um input device and the 11 fF well load CWA, cell
       at mid supply, design notes, Node budget); a heavier load lowers f0 and raises the
       trimmed Q, and an input drawn as in the core, its two wells counted at 18.6 fF each (0.6 V,
       tt) as the core's stand-in counts them, holds about 80 fF before its wiring
   * - iref
     - in
     - vdd
     - reference current, 1.0 uA at 27 C, proportional to absolute temperature, into the pin;
       it must run while cal_busy is high, and may stop once the IP is asleep
   * - clk
     - in
     - vddd_sw
     - 250 kHz clock; gated inside the logic whenever no search runs
   * - por_n
     - in
     - vdd (aon)
     - power-on reset, active low, asynchronous; loads the reset values of the retained register
   * - pd_req
     - in
     - vdd (aon)
     - power-down request, active high; a wake-up is pd_req falling
   * - cal_req
     - in
     - vddd_sw
     - a new search on a rising edge while pd_req is low, counted only after cal_req has been
       seen low since the logic's reset
   * - cal_busy, cal_done, cal_err
     - out
     - vdd (aon)
     - search running, a search has ended, the last search ended outside the accepted edges
   * - vdd
     - supply
     -
     - analog and always-on supply, 1.08 to 1.32 V
   * - vddd
     - supply
     -
     - logic supply at the level of vdd; aon switches it onto vddd_sw
   * - vss
     - ground
     -
     -

Between aon and qtrim_ctrl the IP carries vddd_sw, logic_reset_n, done_kept and logic_pd_req
towards the logic, and trial[5:0], busy, store, kick, mute, sleep and err back into aon. trip
runs from the comparator to the logic. None of these leaves the IP.

Operation
---------

At power-on, por_n clears the sleep latch and loads the retained register (code 22, done 0,
err 0). With done low, the logic starts a search as soon as its own reset is released. It
synchronises the release, waits for the bias, and runs six steps from the MSB, each of 9
cycles of the 250 kHz clock:

.. list-table:: Search step
   :header-rows: 1

   * - Cycles
     - Phase
     - What happens
   * - 1
     - quench
     - code 0 (alpha 1.00), kick low; any oscillation dies
   * - 1
     - stair
     - a code 8 below the trial (0 if the trial is below 8) reaches the DAC through the code
       mux, so most of the code step rings out while the section is still well damped
   * - 7
     - window
     - the trial code (result so far with the step's bit set) and the kick (an 8 mV ring at
       v2); trip is sampled in the last 4 cycles, and a trip clears the bit
   * - 3 (after the sixth step)
     - finish
     - quench, the final code edge - N_B, then a one-cycle store strobe that writes the
       retained register

The input is muted and the oscillation detector (hair_cell and comparator) powered only while
busy is high. A search whose edge lies outside the accepted range sets err and keeps the code
that the register held. done and err are written at the end of every search, the code only when
err is low.

pd_req raised outside a search makes the logic request sleep at once. aon then sets its sleep
latch, which raises pd for the analog blocks, turns off the rail header and holds the logic's
reset. A pd_req raised during a search takes effect when the search ends. When pd_req falls,
aon clears the latch without a clock, pd falls, and the DAC takes the retained code, so the
section settles in a few microseconds and no search runs. The logic's reset stays low until
vddd_sw is good again, and aon reads the logic's outputs as inactive until the logic has
released its own reset. A wake-up finds done high in the register, so the logic returns to idle.

iref must run while cal_busy is high. A reference stopped with pd_req in the middle of a search
leaves the later trials without bias, so they read as quiet and a wrong code is stored with no
error.

Registers
---------

The retained register sits in aon, on vdd, and keeps its value through power-down. Everything
in qtrim_ctrl is lost when vddd_sw is off and returns through its reset.

.. list-table:: Retained register
   :header-rows: 1

   * - Field
     - Bits
     - Reset (por_n)
     - Written
     - Read
   * - code
     - 6
     - 22
     - at the store strobe of a search without error
     - by the DAC through the mux while busy is low
   * - done
     - 1
     - 0
     - set at every store strobe
     - cal_done, and done_kept to the logic while awake
   * - err
     - 1
     - 0
     - at every store strobe
     - cal_err

.. list-table:: Search constants (rtl/qtrim_ctrl.sv)
   :header-rows: 1

   * - Name
     - Value
     - Meaning
   * - C_NOM
     - 22
     - reset code, alpha 1.44 before trim, one above the cal bench's trimmed code at tt (21,
       extracted core, CI run of 06bf1e4)
   * - N_B
     - 28
     - back-off in codes (alpha 0.56)
   * - STAIR
     - 8
     - the code in the cycle before the kick lies this far below the trial
   * - accepted edges
     - 28 to 58
     - outside, err is set; above 58 the trimmed I_alpha / I_T would pass 1.6, where a
       saturated oscillation no longer decays
   * - DAC
     - I_alpha = I_T (1.00 + 0.02 code)
     - 6 bits, binary LSBs, three unary MSB segments of 16 units

Timing
------

Times are in cycles of the 250 kHz clock (4 us) unless given in microseconds. Measured figures
are the worst over the corners in the run named under Results.

.. list-table::
   :header-rows: 1

   * - Interval
     - Design
     - Measured
   * - por_n released to cal_done
     - 2 cycles of reset synchroniser, 2 of settle, 6 steps of 9, quench, final code and store:
       60 cycles, 240 us
     - 240 us at every corner
   * - last search step to bp within 1 mV of its mean
     - mute falls two cycles after the store strobe, and the input then settles
     - 10.9 to 12.0 us (cal bench, extracted core, CI run of 06bf1e4)
   * - store strobe after the final code
     - 1 cycle
     - the retained register settles 8.5 to 12.9 ns after the strobe rises (aon bench)
   * - pd_req falling to pd falling
     - no clock edge (aon)
     - gates only
   * - pd_req falling to the gain at 1 MHz within 1 dB of its final value
     - bias restart about 1.5 us, filter settling
     - 5 to 7 us over the corners (wake bench, CI run of 06bf1e4)
   * - pd_req falling to the logic's reset released
     - aon holds the reset until vddd_sw is good, then the logic's two-flop synchroniser
     - 21 to 27 ns, with vddd_sw at 95% of vddd or more (aon bench), then 2 cycles
   * - pd_req rising to pd rising, outside a search
     - no clock edge (the logic's sleep request is combinational)
     - gates only
   * - pd_req rising during a search
     - pd rises when the search ends
     - pd stays below 23 mV through the search (wake bench, extracted core, CI run of 06bf1e4)

Operating point
---------------

.. list-table:: tt, 27 C, 1.2 V
   :header-rows: 1

   * - Quantity
     - Value
   * - iref
     - 1.0 uA at 27 C, PTAT, from the radio
   * - I_T of each follower-integrator
     - 1.0 uA (0.8 uA reference mirrored by 1.25)
   * - linear range V_L of wlr_ota
     - 436 mV at 1 uA (ota bench, schematic)
   * - node capacitance of v1 and v2
     - 515 fF each at 1 MHz, input wells counted, of which cap_cmim 10.6 fF on v1 and 127 fF
       on v2 (nodes bench, extracted core)
   * - f0 after trim
     - 733 kHz (cal bench, extracted core, wells counted)
   * - edge of oscillation
     - alpha 1.932 (sos_ring bench, extracted core), code 49 in the cal bench
   * - trimmed code at tt, alpha
     - 21, alpha 1.42 (cal bench, CI run of 06bf1e4)
   * - kick
     - 7.7 mV ring at v2 (kick bench)
   * - detector threshold
     - 20 to 25 mV peak at v2 at 1x I_T, scaled with I_T

Centre frequency
----------------

f0 = I_T / (2 pi C V_L) with C the whole node capacitance, so f0 follows the reference current,
the linear range of wlr_ota and the node. With the input wells counted the nodes hold 515 fF at
tt, about 98% of it devices, wiring and wells, and f0 lies well below the 1 MHz IF.

.. list-table:: f0 after trim (cal bench, extracted core, wells counted, CI run of 06bf1e4)
   :header-rows: 1

   * - Condition
     - f0
   * - tt, 1.2 V, 27 C
     - 733 kHz
   * - ss_cold, 1.08 V, -20 C
     - 612 kHz
   * - ff_hot, 1.32 V, 85 C
     - 840 kHz
   * - ten mismatch samples at tt
     - 697 to 761 kHz

At a fixed process the PTAT reference raises f0 with temperature more than V_L lowers it. In the
CI run of 06bf1e4 the retained bench (trim search on sos, bias and alpha_dac, PTAT reference,
extracted core) reads 665 kHz at -20 C and 1.08 V and 784 kHz at 85 C and 1.32 V at tt, 600 and
722 kHz at ss, and 731 and 828 kHz at ff, about as T^0.5. Against I_T the wake bench reads 388
and 1365 kHz at 0.5x and 2x at tt, against 733 kHz at 1x in the cal bench, close to proportional,
since V_L grows only slowly with the tail current.

Supply current
--------------

Both supplies are counted: vdd (analog blocks and aon) and vddd (the logic and its pin cells
behind the rail header). The awake figure adds the idle current of the routed logic (its netlist
from the OpenROAD flow, in the kit's cell transistors, clock gate closed and clock running),
which the whole-circuit decks leave out because the logic runs in Verilator there.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Source
   * - awake and idle after calibration, tt, code 21
     - 9.530 uA (vdd 9.421 uA, pin cells 0.013 uA, routed logic 0.096 uA)
     - cal bench, extracted core
   * - analog top at code 22 and at code 30 (top of the accepted range), tt
     - 9.44 and 9.76 uA, so the IP draws about 9.89 uA at code 30
     - active bench (``signoff sim signoff/sutqtrim.toml active --corner tt``)
   * - asleep, ff_hot, bench clock running
     - 165.2 nA (vdd 164.5 nA, vddd 0.69 nA)
     - wake bench, extracted core
   * - aon alone asleep, ff_hot
     - 16.9 nA from vdd, 0.69 nA through the off header
     - aon bench, schematic

The routed logic's idle current is mostly its clock tree ahead of the clock gate, which runs
while the IP is awake.

Output at sleep and wake
------------------------

While the IP sleeps, v1 and v2 are no longer driven and drift apart, so the next stage sees a
transient on bp at each sleep and at each wake. The figures are the worst over the corners of
the wake bench in the CI run of 06bf1e4 (extracted core), about bp's settled mean. The drift is
over the bench's first sleep, 42 us from the end of the search to the wake at 1x I_T; the step
and the settling time are at the wakes at 0.5x and 2x I_T, each after a 10 us sleep.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - At
   * - drift of bp over a 42 us sleep
     - 387 mV
     - ff_hot
   * - step of bp at a wake after a 10 us sleep
     - 429 mV
     - ff_hot, 0.5x I_T
   * - time after a wake until bp stays within 1 mV of its mean
     - 11.2 us
     - ss_cold

A longer sleep can give a larger step. At tt and ss_cold bp is still drifting at the end of the
42 us sleep (325 and 125 mV from its awake mean), and the wake at 1x after it steps bp by 326
and 125 mV (with the bench's 5 mV tone on the input), against 174 and 106 mV at the wakes after
10 us. At ff_hot bp swings out within about 2 us of the sleep and is back within 1 mV of zero
about 12 us later; with the sleep before the 0.5x wake stretched from 10 to 200 us, the step at
ff_hot was 433 mV (the wake bench's ff_hot deck of that run with its pd_req changed, extracted
core).

Results
-------

The figures below come from the signoff run of .ci/run on a clean clone of commit 06bf1e4
(``signoff run signoff/sutqtrim.toml``), at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and
ff_hot (1.32 V, 85 C), and over ten fixed-seed mismatch samples at tt where a row asks for it.
Every bench that holds sos simulates its extraction (extracted core); the other blocks are
simulated from their schematics. The table is written by ``python3 doc/rows.py`` from that run.
The worst figure is the one nearest its limit, and a negative margin is a miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - Bench
   * - q_cal_tt
     - 1.7 to 2.3
     - 2.123
     - tt
     - 0.177
     - cal
   * - q_cal
     - 1.7 to 2.3
     - 2.123
     - tt
     - 0.177
     - cal
   * - q_cal_mismatch
     - 1.7 to 2.3
     - 2.17
     - tt sample 3
     - 0.13
     - cal
   * - q_half_it
     - 1.65 to 2.35
     - 2.112
     - tt
     - 0.238
     - wake
   * - q_double_it
     - 1.65 to 2.35
     - 2.235
     - ff_hot
     - 0.115
     - wake
   * - cal_time
     - at most 300 us
     - 240
     - ss_cold
     - 60
     - cal
   * - wake_settle
     - at most 10 us
     - 7
     - ss_cold
     - 3
     - wake
   * - quiet_after_search
     - at most 50 us
     - 11.96
     - ss_cold
     - 38
     - cal
   * - i_active
     - at most 10 uA
     - 9.53
     - tt
     - 0.47
     - cal
   * - i_powerdown
     - at most 300 nA
     - 165.2
     - ff_hot
     - 135
     - wake
   * - fi_stability
     - at least 60 deg
     - 86.93
     - ff_hot
     - 26.9
     - loops
   * - detector_stability
     - at least 45 deg
     - 61.25
     - tt
     - 16.2
     - loops
   * - thd (stretch, 1 MHz tone)
     - at most 2 %
     - 0.1597
     - ff_hot
     - 1.84
     - thd
   * - noise (stretch)
     - at most 300 uV rms
     - 1896
     - ff_hot
     - -1.6e+03
     - noise
   * - model_agreement
     - at most 10 %
     - 4.299
     - ff_hot
     - 5.7
     - model
   * - logic_bench
     - at most 0
     - 0
     - tt
     - 0
     - logic
   * - logic_reset
     - at most 0
     - 0
     - tt
     - 0
     - logic
   * - flow_violations
     - at most 0
     - 0
     - tt
     - 0
     - flow
   * - flow_setup_slack
     - at least 0 ns
     - 1998
     - tt
     - 2e+03
     - flow
   * - flow_hold_slack
     - at least 0 ns
     - 0.15
     - tt
     - 0.15
     - flow
   * - dac_settle
     - at most 2 us
     - 0.9845
     - ss_cold
     - 1.02
     - dac
   * - dac_monotonic
     - at least -0.5 LSB
     - -0.03461
     - ff_hot
     - 0.465
     - dac
   * - bias_wake
     - at most 2 us
     - 1.478
     - ff_hot
     - 0.522
     - biasing
   * - edge_over_it
     - at most 0.03
     - 0.02256
     - ss_cold
     - 0.00744
     - sos_ring
   * - detector_quiet
     - at least 12 mV
     - 20
     - tt
     - 8
     - detector
   * - detector_ready
     - at most 16 us
     - 4.112
     - ss_cold
     - 11.9
     - detector
   * - detector_wake_quiet
     - at most 0.3 V
     - 0.0001683
     - ff_hot
     - 0.3
     - detector
   * - detector_clipped
     - at most 0
     - 0
     - tt
     - 0
     - clipped
   * - detector_release
     - at most 3 us
     - 2.66
     - ss_cold
     - 0.34
     - detector
   * - alpha_lsb
     - 0.019 to 0.021
     - 0.01993
     - ff_hot
     - 0.000933
     - model_alpha
   * - kick_ring
     - 5 to 12 mV
     - 7.322
     - ss_cold
     - 2.32
     - kick
   * - f0_tt
     - 1000 to 1080 kHz
     - 733
     - tt
     - -267
     - cal
   * - sos_node_match
     - at most 1 %
     - 0.09357
     - tt
     - 0.906
     - nodes
   * - sos_mim_share
     - at least 0.5
     - 0.02049
     - tt
     - -0.48
     - nodes
   * - pd_held_in_search
     - at most 0.1 V
     - 0.02258
     - ff_hot
     - 0.0774
     - wake
   * - q_retained_warming
     - 1.7 to 2.3
     - 2.085
     - tt
     - 0.215
     - retained
   * - q_retained_cooling
     - 1.7 to 2.3
     - 1.943
     - tt
     - 0.243
     - retained
   * - aon_store
     - at most 0
     - 0
     - tt
     - 0
     - aon
   * - aon_store_hold
     - at most 0
     - 0
     - tt
     - 0
     - aon
   * - aon_store_err
     - at most 0
     - 0
     - tt
     - 0
     - aon
   * - aon_sleep_retention
     - at most 0
     - 0
     - tt
     - 0
     - aon
   * - aon_por_state
     - at most 0
     - 0
     - tt
     - 0
     - aon
   * - aon_store_settle
     - at most 1 us
     - 0.01287
     - ss_cold
     - 0.987
     - aon
   * - aon_reset_rail
     - at least 0.9
     - 0.9507
     - ff_hot
     - 0.0507
     - aon
   * - aon_isolation
     - -0.1 to 0.1 V
     - 0.001581
     - ff_hot
     - 0.0984
     - aon
   * - aon_pass
     - at least 0.9
     - 0.9997
     - ff_hot
     - 0.0997
     - aon
   * - aon_por_in_sleep
     - -0.1 to 0.1 V
     - 0.006575
     - ff_hot
     - 0.0934
     - aon
   * - aon_leakage
     - at most 40 nA
     - 16.94
     - ff_hot
     - 23.1
     - aon
   * - aon_header_leakage
     - at most 5 nA
     - 0.6891
     - ff_hot
     - 4.31
     - aon

Every row once met is met. f0_tt (733 kHz at tt) and sos_mim_share (0.020) are missed and
stand in signoff/pending, and the noise stretch row is missed. Over the ten mismatch samples at
tt the trimmed Q lies between 1.89 and 2.17. The trimmed code is 21 at tt and ss_cold and 22 at
ff_hot, and calibration takes 60 clock cycles at every corner. The table below comes from the
earlier run of commit d214002, before the input wells were counted, and has not been refreshed.

.. list-table:: Whole circuit, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Q before trim (code 22) and after trim
     - 1.97, 2.00
     - 1.88, 1.93
     - 1.91, 2.02
   * - trimmed code
     - 22
     - 22
     - 23
   * - f0 after trim (kHz)
     - 950
     - 781
     - 1099
   * - Q at 0.5x and 2x I_T, retained code
     - 1.97, 2.04
     - 1.92, 1.97
     - 1.81, 2.15
   * - f0 at 0.5x and 2x I_T (kHz)
     - 506, 1751
     - 409, 1469
     - 585, 2002
   * - Q with the code found at the other end of the temperature and supply range (found
       cold, found hot)
     - 2.23, 2.04
     - 2.25, 2.04
     - 2.20, 2.18

Real-number model
-----------------

The model (model/qtrim_section.sv) integrates the section's two state equations with a fixed
step of 5 ns, with tanh transconductors that saturate FI1 at I_T and FB at I_alpha, V_L of each
cell at its own tail current, the edge of the extracted core and the kick measured on
transistors, and the hair cell and comparator as a threshold on the integrated rectified slope
of v2 with its release. The same rtl/qtrim_ctrl.sv drives it through a behavioural aon. The
model bench takes every parameter from block runs at the corner and prints it with the run that
gave it, and calibrates the whole circuit on transistors at the same corner.

.. list-table:: Model against the transistors (model bench, extracted core)
   :header-rows: 1

   * - Corner
     - Code, model and transistors
     - Q, model
     - Q, transistors
     - Difference
   * - tt
     - 23, 22
     - 1.903
     - 1.997
     - 4.69%
   * - ss_cold
     - 24, 22
     - 1.931
     - 1.932
     - 0.07%
   * - ff_hot
     - 23, 23
     - 1.832
     - 2.021
     - 9.36%

The table above is from the run of commit d214002. In the run of b34682c, with the wells counted, the model and the transistors differ by 3.07% at tt, 2.22% at ss_cold and 4.28% at ff_hot on calibrated Q. The model's Q at the same code falls short of the transistors' at ff_hot, where the mirror lag
of wlr_ota, which the model folds into one edge figure, grows with the faster corner.

Calibration yield
-----------------

``make yield`` runs the model over 1000 fixed-seed mismatch draws at tt (seed 1). The spreads
come from ten mismatch samples each of the sos_ring, ota, detector and model_alpha benches on the
extracted core (sigma of the edge 0.060 in alpha, of the linear range between FI1 and FI2 5.9%,
of the detector threshold 1.5 mV), and the nominal parameters from the model bench at tt. The
run on commit 4df567c, before the input wells were counted, the core was redrawn and the search
took its stair code, gave the figures below. It has not been run again on this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - Share of parts
     - Q over the calibrated parts
   * - calibrated Q within 1.7 to 2.3
     - 94.5%
     - 1.691 to 2.074 (sigma 0.066)
   * - Q within 1.65 to 2.35 at 0.5x I_T, retained code
     - 94.7%
     - 1.717 to 2.133
   * - Q within 1.65 to 2.35 at 2x I_T, retained code
     - 94.7%
     - 1.664 to 2.040
   * - every one of the three
     - 94.5%
     -

A search that ends with cal_err counts as a failure. 53 of the 1000 parts end with cal_err, and
2 calibrate below 1.7. The run keeps no edge of each draw, so the side on which the failing
edges left the accepted range (28 to 58) is not recorded. The edge of the extracted core at tt
(alpha 2.02, code about 51) sits 7 codes below the top of that range, against a spread of
about 3 codes, which makes the top the likely side.

Drawn core
----------

sos is drawn by layout/sos.tcl in Magic from the kit's device generators (``make layout``).
FI1 and FI2 form the lower row and FB1 and FB2 the upper one, flipped so that the input rows
face each other across one channel, which holds the v1 and v2 trunks and the capacitor column.
Each input device is split in two, in BAAB order between dummy wells, with the wells of one net
1 um apart and those of different nets 2 um apart. C1 is one cap_cmim unit of 2.6 um at the
centre of the column, C2 twelve such units around it, and the 1.23 um kick capacitor sits beside
C1. The core measures 74 by 100 um. signoff/sos.toml holds it alone with zero DRC errors, an LVS
match, the row sos_edge and the layout fault.

.. figure:: sos_layout.png

   The drawn core, from build/layout/sos.gds (``make doc/sos_layout.png``).

Magic extracts 80 fF of wiring on v1 and 61 fF on v2. The extraction gives no junction
capacitance for the input wells, so the script writes a stand-in, one instance of the kit's
well-to-substrate junction for each well, which every bench includes beside sos. The script
prints the wells of each input net:

.. list-table:: Input wells (layout/sos.tcl)
   :header-rows: 1

   * - Net
     - Wells
     - Area
     - Perimeter
     - Capacitance at 0.6 V, tt
   * - vin_m
     - 2
     - 84.7 um2
     - 62.4 um
     - 37 fF
   * - v1
     - 8
     - 338.8 um2
     - 249.6 um
     - 149 fF
   * - v2
     - 6
     - 254.1 um2
     - 187.2 um
     - 112 fF

With the wells counted the nodes bench reads 515.1 fF on v1 and 514.6 fF on v2 at tt (0.09%
apart), of which cap_cmim is 2.0% and 24.6%. The nodes are matched by the units of C2, since
v1 carries seven amplifier ports against four on v2.

Plots
-----

.. figure:: cal_tt.png

   Power-on calibration at tt: bp and the code at the DAC (whole circuit, extracted core). The
   ring in reset is Q before trim, the bursts are trial codes above the edge, and the last ring
   is Q after trim. Made by doc/plots.py from the cal run at tt of the signoff run above.

.. figure:: q_code.png

   Q against code of sos with bias and alpha_dac, from the ring-down of a 40 mV step (extracted
   core). Made by doc/plots.py from the qcode runs of ``make plots`` on commit d214002.

.. figure:: q_it.png

   Q at 0.5x, 1x and 2x I_T from the code calibrated at 1x and retained through power-down, at
   each corner, and the ten mismatch samples at tt (whole circuit, extracted core). Made by
   doc/plots.py from the signoff run above.

Limitations
-----------

The items below stand in signoff/pending, which CI prints.

- f0 at tt is about 730 kHz with the input wells counted, against the 1.00 to 1.08 MHz of the
  row f0_tt, so a 1 MHz IF sits on the upper skirt of the section. The well-input cell has a
  linear range of 436 mV, so at 1 uA a node may hold only 352 fF, while v1 carries about 505 fF
  of devices, wiring and wells before any cap_cmim. The design notes (Node budget) give the
  cell that reaches 1 MHz within the supply row, an output mirror gain of 3 at 0.5 uA, which
  changes every block that takes I_T.
- cap_cmim is 2.0% of v1 (row sos_mim_share, at least half), for the same reason.
- The wells are counted by a stand-in built from the kit's isolation-box junction, since the
  extraction gives none.
- The noise stretch row is missed (1.4 to 1.9 mV rms against 300 uV).
- Over a second draw of 40 mismatch samples at tt (``make mismatch``) three parts trim outside
  1.7 to 2.3 (1.666 to 2.305), because the found edge and with it the removed alpha follow the
  transconductance mismatch of wlr_ota's mirrors. Larger mirrors would move the edge with I_T
  beyond the row edge_over_it at ff_hot (design notes).

The routed logic's idle current, 96 nA at tt, is mostly its clock tree ahead of the clock gate.
The comparator's hold current is topped up at the fast corner by the leakage of an off pMOS, which
grows steeply with temperature. Above about 95 C at the fast corner trip would no longer release
(design notes), so the device must be re-sized for a wider temperature range.
