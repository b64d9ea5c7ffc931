Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise.

wlr_ota and sos
---------------

Linear range of 430 mV
   The well-input pair of wlr_ota gives V_L of 432 mV at tt against the 160 mV of the plan. The
   well of an sg13_lv_pmos couples to the channel with only 1 - kappa of about 0.13, so the
   pair's range is about 2 U_T / (1 - kappa). The range was kept, since it helps linearity, and
   C1 and C2 were sized for 370 fF a node. A 160 mV range would need an output mirror gain of
   2.5 and about 1.5 uA more for each microampere of tail.

Five-transistor well-input OTA
   In follower use the output of a five-transistor OTA sits at its own well level, above the
   common source node (0.23 to 0.39 V), so the mirror load cannot work. The cell uses the
   symmetric load of the wide-linear-range amplifier, two diode loads with output mirrors, at
   the cost of one more tail current in every OTA.

Wide pMOS fingers
   In the kit's models, pMOS fingers wider than about 15 um lose current per micrometre (half at
   20 um, and the threshold rises by 150 mV at 40 um). Every finger is kept at 10 um or less.

Mirror gain of the OTA
   Weak-inversion nMOS mirrors changed their current by 23% between 0.2 and 0.6 V of drain
   voltage, even at L = 5 um, which gave a mirror gain of 1.24 and a DC gain of 8. nMOS
   cascodes with their gates on the tail node raised the gain to 37 dB.

Section oscillating at alpha = 1.5
   Mirrors of 50 um2 lagged 18 degrees at 1 MHz, and the edge moves down by twice the lag. The
   mirrors were cut to 6/2 um (nMOS) and 1/2 um (pMOS), which leaves 5.4 degrees of lag and the
   edge at alpha = 1.87. The cost is 2.5% sigma of G mismatch. The lag still grows with current,
   because the mirrors are in moderate inversion, so the edge is 1.90 at 0.5x I_T and 1.82 at
   2x I_T.

Edge of oscillation moving with I_T
   With the mirrors of 6/2 um (nMOS) and 1/2 um (pMOS), the edge in the sos_ring bench fell
   from alpha 1.895 at 0.5x I_T to 1.866 at 1x and 1.818 at 2x (tt), a spread of 0.077 at tt,
   0.139 at ss_cold and 0.098 at ff_hot. The nMOS mirrors ran in moderate inversion and the
   pMOS mirror in strong inversion, so their poles grew more slowly than f0 and the lag grew
   with current. In weak inversion a mirror's pole is I/(n U_T C_m) while f0 follows the same
   current, so the lag n U_T C_m / (V_L C) does not depend on I_T. Three sizings were tried,
   each with the pMOS mirror at 12/0.5 um in two fingers (inversion coefficient 0.13 to 0.30 at
   1 uA) and C1 and C2 re-sized for its larger output capacitance (42.8 and 122.1 fF, about
   383 fF a node, f0 1.00 MHz at tt):

   - nMOS 6/0.5 um: spread 0.021, 0.023 and 0.007 (tt, ss_cold, ff_hot), but the ten mismatch
     samples gave a calibrated Q of 1.678 to 2.099 with N_B = 29, below the 1.7 limit.
   - nMOS 12/1 um in two fingers, four times the area: the mismatch set gave 1.793 to 1.967
     with N_B = 29, and the spread 0.008, 0.012 and 0.048. At ff_hot the diode of the mirror
     sits near 50 mV at 0.25 uA, below 3 U_T, so its own drain term raises its conductance at
     low current, and the larger gate capacitance turns that into a lag that falls at 0.5x
     I_T. With N_B = 28, Q at 2x I_T and ff_hot was 2.310, 0.04 inside the 2.35 limit.
   - nMOS 9/0.75 um in two fingers, between the two: spread 0.016, 0.019 and 0.022, and with
     N_B = 28 a calibrated Q of 2.041 at tt, 1.939 to 2.130 over the corners and 1.809 to 2.132
     over the mismatch set, and 1.919 to 2.268 at 0.5x and 2x I_T. These sizes are kept.

   The cell now has V_L of 436 mV at tt (421 to 470 mV over the corners), 33 dB of gain, 4 to
   14 mV of systematic offset from P2's drain-induced barrier lowering at L = 0.5 um, and its
   pMOS mirror leaks more asleep, so the analog share in power-down at ff_hot rose from 125 to
   149 nA (wake bench).

Droop of the held input
   With FI1's input left floating on its own well while muted, the well leaked 0.24 nA at 85 C
   and the held input fell from 0.66 V to 0.24 V within the search. While muted, the input is now
   tied to a mid-supply divider of two long pMOS gated by mute, which holds 0.658 V at ff_hot
   and 0.540 V at ss_cold and draws 7 to 60 nA only while muted.

Well-source junction at ss_cold
   At ss_cold, 2.4 uA and 0.24 V of input, the well-source junction of an input device is
   forward biased by 141 mV. The gates are already at vss, so the bias cannot be lowered. The
   well current there is 2 fA, and the bias was accepted.

hair_cell and comparator
------------------------

Follower loop on a plain five-transistor amplifier
   The detector loop had 30 degrees of phase margin at 25 nA of rectifier current. Slowing the
   amplifier for 45 degrees left it unable to cross the rectifiers' dead zone of about 0.5 V, so
   I_hr stayed near zero from 8 to 30 mV of input, the failing case of R2 again. A class-AB level
   shift between the rectifier gates (a replica pair of an nMOS follower and a pMOS diode) removes
   the dead zone at about 3 nA of standing current, and the follower amplifier is a symmetric
   one with well inputs. A single nMOS level shift had left 0.35 V of dead zone at ss_cold.

DC servo of the gain stage at ff_hot
   The servo's nMOS mirror leaked 5.7 nA at Vgs = 0, more than the servo current, so the
   feedback node sat at 0.43 V and the gain fell to 1. The mirror is now 0.3/20 um and the tail
   0.3/40 um. A first servo corner near 500 kHz was moved to about 100 kHz with a 1.3 nA tail and
   a larger Cg.

Start-up of the gain stage
   From power-on the servo node x starts at 0 V, and the 1.3 nA servo took 14 us at tt and
   38 us at ss_cold to bring the gain stage off its rail, so the first trial (code 32) could
   read quiet and a part whose edge lies near code 30 would store a code that is too high.
   Charging C_hr at power-up also went through the rectified-current mirror, and trip rose
   0.65 us after pd fell with no ring at all (1.0 us at ss). For about 3 us after pd falls, a
   reset timed by 15 nA into 75 fF now closes the gain stage's output onto x, so the amplifier
   settles x in unity feedback with its whole tail current, and the reset holds the
   rectified-current mirror off. Power-up then adds 1.1 to 6.9 us to the decision at every
   corner and crossing, and trip stays below 0.2 mV with no ring (detector bench,
   det_ready_us and det_wake_trip_v, schematic).

Leakage of the start-up reset
   With the reset logic on vdd, the pull-up on the mirror diode let the charging rectifier
   leak, and the detector drew 20.8 nA in power-down at ff_hot against 13.9 nA before. A series
   switch left 18.1 nA, because the first inverter's off nMOS leaked about 2.7 nA with vdd
   across it. Both inverters on the inverted pd gave 14.2 nA, but the loop bench's operating
   point then failed at tt and ss_cold. The first inverter now runs from the inverted pd, the
   second from vdd with a 0.3/10 um pull-down, and rst is held low in power-down, so the mirror
   pull-up is off there by itself. The detector bench reads 15.4 nA at ff_hot, and the loop
   bench converges at every corner.

Trip chattering on a clipped ring
   On a rail-clipped ring the rectifier charges the comparator's node in one pulse a cycle,
   and ihr sagged from 1.196 V to 0.861 V between pulses at tt, so trip fell for 0.11 us in
   every 1.23 us cycle at tt and ff_hot, and three of the codes 48, 56 and 63 read as quiet
   under a strict window test (clipped bench). A hold current into ihr while tripped mends it.
   At 10 nA (half of I_th) the release reached 3.03 us at ss_cold against 3 us, so it is about
   6 nA (a third of I_th), which gives a release of 2.52 us at ss_cold, and no code from 48 to
   63 drops trip inside the window at any corner. The clipped ring runs at 698 to 987 kHz, not
   the 0.4 MHz that a reading of the plan had feared.

Start-up figure of the detector
   The time from pd falling to trip on a 30 mV ring was 17.6 us at ss and 85 C against the
   16 us before the first kick, but the same ring needs 14.6 us to trip on a running detector
   there, because the threshold is 30 mV at that crossing. The row det_ready_us takes the delay
   that power-up adds (3.0 us at that point), and the raw time is printed beside it as
   det_ready_trip_us.

Clipped-ring bench at the new edge
   After the mirror change of wlr_ota the edge moved from code 43 to near 48 (up to 52 at the
   crossings), and the clipped bench, whose first code was 48, counted one quiet code at every
   crossing. That code did not oscillate at all (a 1.3 mV ring at ss, 85 C and 1.08 V), so trip
   rightly stayed low. The bench now drives codes 56, 60 and 63, at least four codes above the
   highest edge, which clip at the rails at every corner and crossing, and counts none.

Comparator threshold of 60 mV at ff_hot
   The sink diode ran at Vgs = 84 mV, below 4 kT/q, and the power-down nMOS on ihr leaked 3.4 nA,
   which nearly doubled I_th. The sink units are 0.15/20 um, power-down acts at the output NOR,
   and the clear device on ihr is long. A 2.4 us release at ss_cold was cut by taking the
   integrating capacitor from 50 to 35 fF.

Long mirrors in the follower amplifier
   Mirrors of 0.5/4 um were meant to halve the power-down leakage but slowed the tracking, and
   the threshold rose to 40 mV at ff_hot. They were reverted, and power-down turns the output
   mirror off with its own pull-up instead.

Trip chattering at ff_hot with the wells counted
   With the input wells counted the clipped ring runs at 631 kHz at ff_hot (550 kHz at tt and
   457 kHz at ss_cold). The hold of 0.3/5 um carried 37% of I_th there, ihr sagged from 1.315 V
   to 1.015 V between pulses, below the 1.08 V at which trip falls, and all three codes read as
   quiet (clipped bench). The time for which trip outlasts the gap between pulses is the release
   in another form, so a larger hold or Cint at every corner would also have taken the release
   at ss_cold past 3 us. The hold has to grow at ff_hot alone.

   An off pMOS of 6/0.13 um (Mhl, gate on vdd) now feeds th beside Mhs. Its leakage adds 7 nA to
   the hold at ff_hot, which takes the hold from 37 to 66% of I_th, and less than 0.15 nA at
   every other corner and at the crossings ss_hot and ff_cold_low. Mhw still gates it, so it
   acts only while tripped. Mhs and Mcs keep their sizes. The leakage rises steeply with
   temperature, and at the fast corner the hold reaches 77% of I_th at 95 C and 92% at 105 C, so
   Mhl must be sized again if the range is taken above 85 C.

   Narrow hold devices were tried first. A pMOS 0.15 um wide moves further with the process than
   the 1 um wide bias diode, so at the same W/L it gives 13, 24 and 43% of I_th at ss_cold, tt
   and ff_hot where one 1 um wide gives 30, 29 and 26%. That spread follows the process, not the
   temperature, and at ff_cold_low the hold reached 91% of I_th, so trip stayed high for 46 us
   after the ring stopped and det_notrip_mv read 0 mV. A weaker Mcs lowers the point where trip
   falls, by 15 mV at ss_cold and 25 mV at ff_hot for half the W/L, but the 20 mV ring at tt then
   tripped late in its 28 us window.

   The attempts are listed below. Hold is given at ss_cold, tt and ff_hot. Spare time is the
   height of the lowest ihr in the window above the point where trip falls, divided by the slope
   of the sag, for code 56 at ff_hot.

   .. list-table::
      :header-rows: 1

      * - Change
        - Hold (% of I_th)
        - Spare time
        - Other result
      * - 0.3/5 um hold as before
        - 27, 32, 37
        - -0.22 us
        - trip falls every cycle
      * - Hold 0.15/1.8 um
        - 17, 32, 59
        - 0.09 us
        - release 2.32 us at ss_cold
      * - Hold 0.15/1.5 um
        - 20, 38, 69
        - 0.31 us
        - release 2.37 us at ss_cold
      * - Hold 0.15/1.8 um, Cint 5.2 um square
        - 17, 32, 59
        - 0.16 us
        - not run further
      * - Hold 0.15/1.8 um, Mcs 0.5/2 um
        - 17, 32, 59
        - 0.31 us
        - release 2.44 us at ss_cold
      * - Two holds of 0.15/3.6 um, Mcs 0.5/2 um
        - 21, 37, 64
        - 0.46 us
        - det_notrip_mv 16 mV at tt
      * - Two holds of 0.15/3.6 um, Mcs 1/2 um
        - 21, 37, 64
        - 0.37 us
        - hold 91% and release 46 us at ff_cold_low
      * - Leak 4/0.13 um
        - 27, 32, 57
        - 0.12 us
        - release 2.61 us at ss_cold
      * - Leak 5/0.13 um, Mcs 0.7/1.4 um
        - 27, 32, 62
        - 0.35 us
        - det_notrip_mv 16 mV at tt
      * - Leak 6/0.13 um
        - 27, 32, 66
        - 0.36 us
        - kept

   With Mhl codes 56, 60 and 63 hold trip high over the whole window at every corner, and trip no
   longer dips at tt (its lowest level in the window was 0.87 V for code 56). The detector rows
   before and after the change are given below. The release at ss_cold grows by 0.14 us although
   Mhl leaks nothing there, because its drain on th adds to the node while Mhw is on. The detector
   draws 15.6 nA in power-down at ff_hot against 15.4 nA before. At the crossing ff_hot_low no
   code reads as quiet, and the release is 2.10 us there and 2.29 us at ff_cold_low (2.13 us
   before).

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold
        - tt
        - ff_hot
      * - quiet_codes
        - 0, now 0
        - 0, now 0
        - 3, now 0
      * - det_release_us
        - 2.52, now 2.66
        - 1.87, now 1.97
        - 1.33, now 2.05
      * - det_ready_us
        - 4.10, now 4.11
        - 2.02, now 2.02
        - 4.03, now 4.05
      * - det_notrip_mv
        - 20, now 20
        - 20, now 20
        - 20, now 20
      * - det_wake_trip_v
        - 0.15 mV, now 0.15 mV
        - 0.14 mV, now 0.14 mV
        - 0.17 mV, now 0.17 mV

alpha_dac and bias
------------------

Weak-inversion nMOS mirrors of the bias
   With the iref diode at Vgs = 0.2 V, sinks held at 0.8 V gave 1.27 to 1.42 times iref, because
   the drain-induced barrier lowering of the lv nMOS in subthreshold is strong (37% between 0.2
   and 0.8 V of drain voltage even at L = 4 um). The nMOS mirror runs in strong inversion at
   0.5/16 um, with the diode near 0.63 V, and the sinks are within 1 to 3%. The 0.25x and 0.1x
   sinks are ratioed by length, since units at that density would need a twentieth of a width.

Leaky gate switches of the DAC
   Off switches of minimum length leaked from gate nets at vdd into the gate line and gave a DNL
   of -0.23 LSB at ff_hot. The switches are 0.5 um long, and the DNL is now -0.03 LSB.

Slow simulation with the DAC asleep
   With the gate line at vdd in power-down and nothing drawing from it, a transient with a 2 ns
   step crawled at ss_cold. Steps of 10 ns run normally, and the benches use them.

Pedestal and back-off
   The oscillation edge of the section sits at alpha = 1.87 (failure above), not 2. With the
   planned pedestal of 1.24 the edge fell at code 32, so a low edge from mismatch would saturate
   the back-off at code 0, and with N_B = 26 the damping of 0.91 per unit of alpha left Q at 2.42
   at 2x I_T and ff_hot. The pedestal is 1.00 (edge near code 43) and C_NOM is 24 (alpha 1.48
   before trim). With N_B = 28 the whole circuit gave Q = 1.92 at tt, but 2.357 at 2x I_T and
   ff_hot against 2.35, since the mirror lag of wlr_ota grows with current and moves the edge
   from 1.87 to 1.82. N_B = 29 keeps both ends inside (1.65 to 2.35 is just wide enough for the
   spread of 1.38 between 0.5x and 2x I_T), and edges from 29 to 59 are accepted, which keeps
   the trimmed I_alpha/I_T at 1.6 or less. The margin at 0.5x and 2x I_T is thin, and the fix
   belongs in the mirrors of wlr_ota.

   With the weak-inversion mirrors (entry above) the edge lies at codes 47 to 51 at tt, and
   N_B = 29 gave Q = 1.939 at tt. N_B = 28 centres it at 2.04 (code 22), the accepted edges are
   28 to 58, and C_NOM is 22, the trimmed code at tt. Centring Q costs a trimmed I_alpha/I_T of
   1.44 in place of 1.30, which puts the analog supply at 10.0 uA at tt.

Whole circuit
-------------

Quiet time after the search ends
   With the store strobe and one more busy cycle after it, mute now falls 8 us after cal_done
   rises, and reconnecting the input leaves bp outside 1 mV until about 10.4 us (2.0 us before),
   in the cal bench at tt on the schematic. The limit is 50 us, so the schedule was kept.

Operating point at ss_cold
   The operating point of the whole circuit with the co-simulated logic did not converge at
   ss_cold ("too many analog/event-driven solution alternations" at the trip receiver). The
   whole-circuit benches start from power-on instead, with every supply ramped from zero in 1 us
   and no operating point (uic), which is also the sequence the power-on calibration sees.

Supply current over the limit
   The first whole-circuit run drew 12.9 uA at tt. It counted the bench's reference current and
   the next-stage load, which are now fed from their own bench supplies, and the detector ran
   outside the search. The hair cell and the comparator are now powered down whenever mute is
   low, since they have no use outside a search, which leaves 9.7 uA at tt for the analog blocks.

Supply current awake
   With the trimmed code the analog blocks drew 10.06 uA at tt, where the plan aims at 9.5 uA
   for the whole IP. The detector's bias sinks stopped only with pd, so the hair cell drew
   0.87 uA and the comparator 0.20 uA while mute was low. Three changes were tried.

   Gating both sinks with the detector's power-down cut the draw to 8.96 uA, but q_half_it fell
   to 1.63 at ff_hot. With its bias gone the hair cell's servo node x sinks below v2, and the
   pseudo-resistor between them then carries about 11 nA from v2 at ff_hot, whose conductance
   damps the section by a fifth at 0.5x I_T. The hair cell keeps its bias, and only the
   comparator's sink is gated (0.20 uA).

   The tail and DAC references were cut from 1 uA each to 0.8 uA: 40 reference units in the
   DAC in place of 50, and a tail diode of four fingers against five in each tail. A first
   version ratioed the tail reference by width (0.375 um against the DAC's 0.4 um) and a 3:4
   diode. Its DAC-to-tail ratio moved by 0.55% between 1x and 2x I_T at ff_hot, and q_double_it
   rose from 2.268 to 2.329. The tail and DAC sinks are now the same 0.4/16 um device, which
   gives back the drift of the 1:1 mirrors (0.3%) and q_double_it of 2.268. The analog draw is
   9.46 uA at tt (cal bench, schematic), with bias_wake at most 1.00 us and dac_settle at most
   0.98 us.

Logic reset in co-simulation
   Verilator sees no falling edge on a por_n that is low from time zero, so the asynchronous
   reset never acted and the search state stayed at zero. The gated clock also runs while reset
   is asserted, so a clock edge resets the state, which holds in silicon as well.

Power-down leakage of wlr_ota
   In power-down each wlr_ota drew about 70 nA at ff_hot. Its tail is off, but the lv nMOS
   cascode and mirror below the output mirror leak tens of nanoamperes at Vgs = 0 and 85 C, and
   the diode-connected P1 fed that leakage and P2 copied it, so the four cells of the section
   took 310 nA against an analog share of 100 nA. Holding the mirror gate at vdd alone did not
   help, since the pull-up then fed the same leakage. The diode connection of P1 now runs
   through a pMOS switch that opens in power-down while a pull-up holds the mirror gate at vdd,
   so the only path left is the off current of two pMOS (0.1 nA each). The section then draws
   23 nA asleep at ff_hot, and wlr_ota and sos gained the ports pd and en (en is the complement
   of pd).

Supply symbols in the drawn schematics
   xschem's vdd and gnd symbols write .GLOBAL vdd and .GLOBAL vss into the cell's netlist,
   which would join the separate bench supplies of the whole-circuit decks (the reference source
   and the next stage). Supplies are drawn as labels on rails, and no cell netlist has a .GLOBAL
   line.

Calibrated Q over a second mismatch draw
   ``make mismatch`` runs the cal bench at tt over 40 mismatch samples of signoff's seed 2,
   other than CI's ten. On commit c0d0f14 (extracted core, wells counted) 36 samples calibrated
   within 1.7 to 2.3 and three did not: sample 20038 found its edge at code 33 and stored code 5
   (Q 1.609), 20036 at 36 (Q 1.637) and 20007 at 37 (Q 1.678). Sample 20012 stopped at 106 us
   with the time step collapsing in the outer diode of the wells' stand-in. Over the 39 that
   ran, Q was 1.609 to 2.295 (sigma 0.145) and the found edge lay at codes 33 to 56 (sigma 4.8
   codes). The trimmed Q follows the edge's current ratio (correlation 0.89), so the parts that
   miss low are those whose feedback pair is strong against FI1: the back-off of 28 codes
   removes more alpha from them.

   The edge's spread is the transconductance mismatch of the cells and of the tails. G of one
   wlr_ota at 1 uA spreads by 3.8% (100 samples of the schematic's DC transfer, in ngspice
   decks run by hand), by 3.9% with only its weak-inversion nMOS mirrors mismatched, 1.7% with
   only the pMOS mirror, and 0.1% with only the input pair or the cascodes. alpha's step per
   code spread by 1.9% over 20 samples of the model_alpha bench (schematic). With one group of
   devices mismatched at a time it spread by 1.47% from the DAC reference and tail sinks of the
   bias block (0.4/16 um each), 0.72% from the pMOS tail mirrors and 0.38% from the DAC's units.

   Three changes were tried.

   - nMOS mirrors of 18/1.5 um (four times the area) and a pMOS mirror of 12/1 um (twice). G
     spread by 2.0% and the offset by 11.5 mV (20.4 mV before), V_L fell to 407 mV and f0 of the
     cal bench at tt rose from 733 to 771 kHz (code 13, Q 1.981, ``signoff sim`` at tt on the
     extracted core, with the sinks of the third change). But the edge of sos_ring moved
     with I_T by 0.106 at ff_hot against the 0.03 of edge_over_it (1.927, 1.869 and 1.822 at
     0.5x, 1x and 2x, extracted core), and by 0.021 and 0.017 at tt and ss_cold. Two effects add
     up. The inversion charge of a longer channel makes the mirror's lag grow with f0 as the
     square of its length, and at ff_hot the mirror diode sits at 35 to 77 mV, below 3 U_T, so
     its own drain term raises its conductance at low current. The change was left out.
   - Short nMOS mirrors of 0.75 um with more width: 13.5 um in three fingers (1.5 times the
     area) and 18 um in four and in eight fingers (twice). Narrow fingers raise the diode's
     Vgs at ff_hot and 0.25 uA (46 mV in eight fingers against 40 mV in four), but the wider
     device stays below the present 60 mV. On the schematic at ff_hot edge_over_it read 0.028,
     0.044 and 0.034, against 0.012 for the present cell, and the extracted core adds about
     0.005. None was kept. The lag of a weak-inversion mirror at f0 is 2 pi f0 n U_T C_m / I,
     so at a given f0 and current the square of the mirrors' mismatch times their lag is fixed,
     and the diode at ff_hot caps the area near today's.
   - DAC reference and tail sinks of four times the area. A single 0.8/32 um sink moved the
     tail current from 0.833 to 0.947 uA at ss_cold (1.024 to 1.063 uA at tt), because the
     threshold of a long lv nMOS depends on its width and length. Each sink is now two parallel
     series pairs of the 0.4/16 um device, which keep the tails at 1.024, 0.837 and 1.237 uA
     (tt, ss_cold, ff_hot). alpha's step spreads by 1.1% over the same 20 samples, bias_wake
     rose from 1.00 to 1.48 us at ff_hot, and the wake bench's worst gain settling from 6 to
     7 us (at ss_cold). The nominal part now finds code 21 at tt (Q 2.123) against 20 (Q 2.051),
     one code of the edge's quantization. This change is kept. ``make mismatch`` on commit
     06bf1e4 then gave 40 runs, Q 1.666 to 2.305 (sigma 0.138), with 20036 (1.666), 20038
     (1.669) and 20025 (2.305) outside the limits, and CI's ten samples gave 1.892 to 2.170.

   The row stands in signoff/pending with these figures. Within the 10 uA supply row the
   mirrors cannot grow, so a further cut of the spread needs more current in the cells.

Time step of a mismatch sample at trtol 7
   Sample 20012 of ``make mismatch`` stopped with the time step collapsing in a well diode of
   the stand-in, in the cal deck, which kept ngspice's trtol at 7 beside the co-simulated logic.
   With the trtol of 1 that ngspice sets beside XSPICE devices the same deck ran through in 7.6
   minutes (code 19, Q 2.040), and the cal run at tt took 8 min 25 s against 8 min 17 s. The
   cal deck now keeps a trtol of 1.

aon
---

Droop of the switched rail
   With only the pin cells on vddd_sw, six trial outputs rising together pulled the rail from
   1.32 to 0.77 V at ff_hot through the rail switch, and in a store whose trial code flipped as
   the strobe fell one bit took the new code. The routed logic's own cells hold 1.3 pF on the
   rail (the charge of its netlist on a 0 to 1.2 V ramp at tt), which the aon bench now places
   on vddd_sw. The rail then stays above 90% of vddd and every store reads back correctly. The
   write still ends two gate delays after the strobe, so the register depends on that
   capacitance, or on the logic's hold cycle, for its hold margin.

Time step at the power-on ramp
   At ss_cold the aon bench stopped with a time step too small on por_n 0.3 us into the supply
   ramp, with its 1 kOhm source and no other load. A 20 fF pin wire on por_n and pd_req and a
   largest step of 20 ns let it run. Largest steps of 50 and 100 ns failed in the same place,
   with gear or trap integration.

Reset released on a rising rail
   The rail detector of the reset hold, a pMOS of 0.6/0.5 um on vddd_sw against an nMOS of
   0.15/4 um, trips while vddd_sw is still well below vdd, and it can't trip above vdd less a
   pMOS threshold. logic_reset_n rose 6 to 13 ns after pd_req fell, with vddd_sw at 89% of
   vddd at tt and 79% at ff_hot. A cap_cmim of 8/8 um (about 100 fF) on reset_hold now slows
   the detector's pull-down, so the release comes 21 ns (tt) and 27 ns (ff_hot) after pd_req
   falls, with the rail at 98% and 95% of vddd. The isolation opens with the release, so it
   is delayed by the same time.

Real-number model
-----------------

Linear range of the feedback pair
   With one linear range for every transconductor and the edge of sos_ring as the only
   correction, the model's Q at alpha 1.5 is 1/(1.963 - 1.5) = 2.16, where sos_ring reads 2.43
   at tt. Each cell of the feedback pair runs at I_alpha/2, and the linear range of wlr_ota falls
   with its tail current (416 mV at 0.5 uA, 436 mV at 1 uA), so the pair's transconductance
   grows faster than I_alpha. The model now takes V_L of every cell at its own tail current from
   the ota bench. It reads 2.29 at alpha 1.5 and 2.03 at code 22 (whole circuit 2.042) at tt.

Alpha against the ideal tail
   The dac bench gives I_alpha against an ideal I_T of 1.25 times its reference (alpha 1.009 at
   code 0 at tt), which would put alpha at code 22 0.013 high, about 3% of Q. The model
   takes alpha from benches/model_alpha.sp, where the DAC and the tails share the bias block and
   alpha is I_alpha over the mean of the two tail currents, since the edge lies at
   I_alpha = I_T1 + I_T2 whatever their ratio.

Edge with the detector running
   With the edge of sos_ring alone, the model found code 21 at tt and 22 at ff_hot against 22
   and 24 from the whole circuit, 4.4% and 9.4% apart in Q. In a search the hair cell runs and
   loads v2, which raises the edge by 0.028 at tt and 0.029 at ff_hot (benches/model_edge.sp).
   The model now uses that edge while mute is high and the sos_ring edge otherwise, and agrees
   within 0.7% at tt and 5.8% at ff_hot. At ss_cold it now finds code 23 against 21 from the
   transistors (8.4%), where the sos_ring edge alone had matched (0.3%). The cause of that
   difference is not known yet.

Drawn core (sos)
----------------

Wiring of the first floorplan
   The first floorplan stacked the four amplifiers with every port on its own metal4 spine and
   a metal3 hop to the trunks, with the v1 and v2 trunks side by side, and Magic extracted
   263 fF of wiring on v1 and 185 fF on v2, 58 fF of it between the two. The inputs and the
   output now leave the amplifier on their own metal3 lines straight to the trunks, the input
   wells are reached by one via on each side of their rings in place of metal2 along the ring,
   a vss line runs between the inp and inn lines, and the vin_m trunk no longer lies beside v1.
   The extraction gives 116 fF on v1 and 76 fF on v2, 3 fF of it between them.

Node capacitance of the extracted core
   The budget of 383 fF a node left 43 fF of C1 and 5 fF of wire load on v1, and the drawn
   wiring of v1 alone is 116 fF, so the nodes cannot come down to 383 fF. C1 is one unit of
   3.57 um (21.8 fF), and C2 was set in units of the same size against the schematic at tt. Six
   units put the edge of the sos_ring bench at alpha 1.915 against 1.963 on the schematic. Five
   units matched that edge (1.964), but the calibration then found code 19 against 22 and a Q
   of 1.938 against 2.042, so a matched edge in sos_ring alone does not carry over to the whole
   circuit at the lower f0 (the cause was not traced further, and the mirror lag, a smaller
   share of the longer period, is the likely one). With four units the calibration finds code
   22 and a Q of 1.996 at 950 kHz (cal bench, tt, extracted core), and the sos_ring bench gives
   an edge of 2.019 and q_ring of 2.34 at alpha 1.5 and 908 kHz, against 2.43 and 970 kHz on
   the schematic.

Guard rings of the kit's Magic generator
   With the bottom gate contact left out, the generator pulls the guard ring in, and pSD then
   encloses the pFET gates by 0.22 um against 0.30 um (pSD.i, and pSD.j on the nMOS side).
   Wide devices keep both gate contacts and reach their sources and drains with metal3 lines
   over the device. Devices narrower than 4 um are drawn without the generator's ring, with
   their own tap ring, their contacts reached on metal1 beside the gate, and metal1 added on
   the unused gate contact for the minimum area (M1.d).

Kick capacitor below the generator's smallest size
   The generator draws no cap_cmim under 2 um, so the 1.23 um kick capacitor is drawn in the
   script. Magic writes a Vmim cut only where the MIM contact is at least 1.14 um wide, and with
   a smaller contact the top plate was left open (LVS).

Well capacitance that extraction leaves out
   Magic's extraction for the kit has no nwell junction capacitance, so the extracted core
   carries none for the input wells, which the wlr_ota schematic puts at 11 fF each (43 um2).
   Each input device is now split over two wells with their rings, about 85 um2 in all, so in
   silicon v1 carries roughly 87 fF and v2 roughly 65 fF more than the extracted netlist. This
   lowers f0 further and moves the ratio of the nodes by about 22 fF, which the edge of the
   extracted core does not show.

   A cal run at tt of the extracted core with 87 fF added on v1 and 65 fF on v2 (the kit's
   cparasitic at bp_p and bp_n, a scratch copy of benches/cal.sp run once with
   ``signoff sim``) calibrated to code 25 and Q 1.998, against code 22 and 1.996 without
   them, so the trim absorbs the change of node ratio. f0 fell from 950 to 803 kHz, and the
   active current rose by 0.12 uA with the higher code. The section runs 20% below 1 MHz in
   silicon until the wiring of v1 and the split wells are cut down, which stands open in
   signoff/pending.

Input wells counted by a stand-in
   layout/sos.tcl now writes one instance of the kit's well-to-substrate junction (ddnwpsub) for
   each drawn input well, and every deck that holds sos includes it beside sos. A well of 3.5 by
   12.1 um holds 18.6 fF at 0.6 V and tt (23.3 fF at 0 V), so v1 carries 149 fF, v2 112 fF and
   vin_m 37 fF, against the 87 and 65 fF estimated from area and perimeter alone. With C2 at four
   units the nodes bench read 567 fF on v1 and 481 fF on v2 (16.5%), the sos_ring edge rose to
   alpha 2.12 to 2.14 (2.16 is the top of the accepted range) and the cal bench at tt found code
   28, Q 2.09 and f0 723 kHz. On the stacked core, C2 at eight units and a trim unit of 2.2 um
   matched the nodes within 0.75%, and the cal bench at tt then found code 19, Q 1.954, f0 658
   kHz and 9.45 uA (extracted core, ``signoff sim`` at tt). The compact core below replaced it.

False trips from the code step
   With the wells counted, three of the ten mismatch samples of the cal bench at tt found their
   edge 5 to 7 codes below the edge that their untrimmed Q put it at, and calibrated to Q 1.59,
   1.75 and 1.76. In sample 6 bp sat 52 mV from zero (the offset of FI2, with the mirrors'
   mismatch referred to the input through the 436 mV range), so the feedback cells ran off
   their centre and the step from the quench's code 0 to the trial code changed their output
   current by about 0.1 uA. That rang bp by 48 mV (10 mV at the nominal part), and near the edge
   the ring decayed over 16 us, into the armed window, so trials 41, 42 and 44 tripped. The
   longer period at the lower f0 stretches that decay. The logic now applies a code 8 below the
   trial in the cycle before the kick and the trial code with the kick, so most of the step is
   taken while the section is well damped and the last step is 8 codes. The same ten samples
   then calibrate to Q 1.873 to 2.213, sample 6 at code 17 (Q 1.876), and the nominal part
   keeps code 20 and Q 2.050 (cal bench at tt, extracted core). The search keeps its 60 cycles.

Settling after the wake at 0.5x I_T
   At 0.5x I_T the section now runs near 330 kHz, and bp took more than the 10 us between the
   wake at 350 us and the step at 360 us to settle within 1 mV, so the wake post failed. The step
   is now at 365 us and Q is measured to 384 us as before, where the next sleep begins.

Time step on a mismatch sample of the extracted core
   The first CI run on the extracted core stopped mismatch sample 1 at tt with a time step too
   small at 90 us, in the search. A node shunt of 1 TOhm (rshunt) let the same deck run to the
   end (code 17), and the cal deck now carries it. It adds about 1 nA. A charge tolerance of
   1e-16 also ran past the point but several times slower, and a largest step of 10 ns stopped
   at 30 us.

Time step on the wells' stand-in
   With the stand-in of the input wells in place, the wake deck at ff_hot stopped at 154 us with
   the time step collapsing in the outer diode of the well junction on vin_m (and the cal deck of
   one mismatch sample at 204 us, on a well of v1), while the search ran with the input muted and
   vin_m held only by its divider. The same wake deck ran to the end with the node shunt of
   1 TOhm that the cal deck already carries, and a gmin of 1e-11 stopped it earlier (130 us). The
   wake and clipped decks now carry the shunt too.

Sleep latch set in a wake run at ff_hot
   With the comparator's leakage hold in place, the wake deck at ff_hot set aon's sleep latch at
   200.5 us, in the middle of the search, as trip rose on a trial. pd_req is high there (the
   bench raises it in the search), so the latch's clear is off and it holds its state alone. The
   logic's sleep stayed low throughout. The same deck ran through with ngspice's trtol of 1
   beside the XSPICE devices, and with half the leakage device, so the set came from the time
   step, which the trtol of 7 taken over from the cal deck had loosened. The wake deck keeps a
   trtol of 1, as the cal deck now does (Time step of a mismatch sample at trtol 7).

Kick capacitor fault through the layout
   The kick capacitor fault was first drawn at 2.23 um in both spice/sos.spice and the layout
   script. On the compact core its larger metal5 plate touched the bus of the capacitor column,
   so LVS found kick_b on vss and the kick bench read a ring of 0.01 mV. The slip is now to
   1.73 um, which keeps LVS matched and rings 13.4 mV at tt against the 12 mV limit.

Time step of the routed logic's idle deck
   After the stair code was added, the routed netlist of qtrim_ctrl stopped the idle deck of the
   cal bench at the first clock edge (2.0 us, the internal node of the buffer on mute) with the
   charge tolerance at 1e-16, which an earlier netlist had needed. gear, a node shunt and a
   smaller abstol stopped at the same point. A charge tolerance of 1e-15 runs the deck through
   and gives 95.6 nA at tt against 94.1 nA on the earlier netlist.

Planted kick capacitor fault after the layout
   The kick capacitor fault patches spice/sos.spice, which no bench simulates once sos is
   extracted from its layout, so kick_ring stayed met and the fault was missed. It stays as a
   listed miss. The circuit fault that moves a model figure is now a slip in the bias block
   (the dac reference sink drawn at the width of its neighbour), caught by alpha_lsb on a bench
   of seven seconds.

Node mismatch of the stacked core
   The stacked floorplan loaded v1 with 567 fF and v2 with 481 fF on the nodes bench (16.5%
   apart), with 116 fF of wiring on v1 and 75 fF on v2. Most of that wiring lay inside the
   amplifiers, because every input and output line crossed the whole cell to the trunks at its
   right edge, and the output crossed it twice between its two rows. The core is now drawn as
   two columns of two amplifiers, FI1 and FI2 below and FB1 and FB2 flipped above them, with the
   left column mirrored. The input rows face each other, and every port leaves at the inner
   edge into one channel that holds the v1 and v2 trunks and the capacitor column. The output
   and tail spines sit at that edge, and the output mirror has its drain on the middle stripe.
   Magic extracts 80 fF of wiring on v1 and 61 fF on v2, 2.4 fF of it between them, on a core
   of 74 by 100 um.

   The wiring that is left belongs to the amplifiers' own ports. An input costs 13 to 14 fF,
   about 6.4 fF of it between the well ring and the outer drain stripes of the generator's
   device, and an output costs 6.7 fF. With seven ports on v1 against four on v2, v1 stays above
   50 fF of wiring and 19 fF above v2. C2 takes up the difference of 117 fF with twelve units
   of 2.6 um against the single unit of C1, which brings both nodes to 515 fF at tt (0.1% apart)
   and puts the edge of sos_ring at 1.93 to 1.96 over the corners. Fewer and larger units would
   match as well, but C1 would grow with the unit and lower f0.

Node budget
-----------

The figures below are at tt. Cell figures come from the wlr_ota schematic, either from the ota
bench or from .ac and .noise runs of one cell at 1 MHz with both inputs and the output held at mid
supply. Node figures add the extracted core's wiring (116 fF on v1, 77 fF on v2) and input wells
(87 and 65 fF), or 40 fF of wiring where a compact redraw is assumed. The node must hold
C = G / (2 pi f0) at 1.04 MHz. The IP current is the cal bench's 9.57 uA plus 3.44 times the
change of the cell current (FI1, FI2 and FB at alpha 1.44), not a cal run.

Node capacitance of the present cell
   The ota bench gives V_L of 436 mV at 1 uA, 33.0 dB of gain and a saturated output of 0.84 I_T.
   Each input holds 42.6 fF (53.6 fF with the schematic's 11 fF well load), the output 21.5 fF, and
   the transconductance lags by 3.9 degrees at 1 MHz (7.1 degrees at 0.5 uA). The cell draws 1.98
   uA. At 1.04 MHz a node must hold 352 fF, while v1 carries 494 fF of parasitics (four inputs,
   three outputs, the next stage, wiring, wells and the kick capacitor), and 418 fF with 40 fF of
   wiring. Half of the node in cap_cmim needs G of 6.5 uS, or 5.5 uS with 40 fF of wiring, against
   2.3 uS.

Output mirror gain
   With an output mirror gain K the cell gives K I_T for a tail of I_T and draws (1 + K) I_T. K = 2
   was drawn by repeating N3, N4, N3C, N4C, P1 and P2 as bus instances. The ota bench then reads
   V_L of 218 mV at 1 uA (208 mV at 0.5 uA), 33.0 dB of gain and a saturated output of 1.69 I_T. At
   a tail of 0.667 uA, which keeps the cell at 2.0 uA, G is 3.15 uS and the node needs 483 fF.
   Every output device is doubled, so the output holds 43.0 fF and v1 carries 558 fF without
   cap_cmim. The lag rises to 6.3 degrees, because each mirror diode runs at a third less current
   and drives three mirror gates in place of two. K = 3 and 4 at 0.5 and 0.4 uA need 552 and 597 fF
   against 622 and 688 fF of parasitics, with lags of 9.2 and 12.5 degrees. Repeated output devices
   spend the whole gain on output capacitance. At the plan's point (K = 2 at 1 uA) the node needs
   703 fF against 559 fF of parasitics on v1 (21% cap_cmim), and the IP would draw about 13.0 uA.

Output devices
   Only N3C and P2 load the output. The gain K lies in the nMOS mirrors below the cascodes, so P1
   and P2 can stay one 1:1 pair and each cascode one device, and the output capacitance no longer
   grows with K. P1 and P2 of 4/0.5 um take the output from 21.5 fF to 15 to 16 fF for K of 2 to 4,
   and the gain falls from 33 to about 30 dB. N3C holds about 9 fF and must stay wide. Its gate is
   on the tail node at 0.3 V, and cascodes of 2.5 to 5 um (L of 0.3 to 1 um) let its source fall to
   57 to 121 mV, so the nMOS mirror left saturation and V_L rose by 6 to 34%. At K = 3 and 0.5 uA
   the cell draws 1.96 uA with V_L of 145 mV and a lag of 7.8 degrees, and the node needs 527 fF
   against 475 fF of parasitics on v1 (10% cap_cmim, 24% with 40 fF of wiring).

Input devices of 20/0.8 um
   Input devices of the same gate area drawn 20 um by 0.8 um in four fingers carry half the source
   and drain junction on the well. The input falls from 42.6 to 36.6 fF (38.1 fF in two fingers),
   V_L stays at 437 mV, and the lag falls to 3.2 degrees because the drains on da and db shrink.
   The inversion coefficient of each device at 0.5 uA rises from 0.085 to 0.14 (from g_m/I_D and
   g_mb/g_m at the operating point). At 10/1.6 um the input is 36.0 fF but V_L rises to 496 mV at
   an inversion coefficient of 0.47. The narrower device also has a smaller well, which was not
   drawn, so the node figures keep the present 87 fF of wells. v1 falls by 30 fF to 464 fF, which
   still leaves no room for cap_cmim at 1 uA.

Combined cell
   The three changes together give the best node share for a given current. Variants of K = 4 to 8
   use mirror units of 4.5/0.75 um, half the present ones, which halves the gate area on each
   mirror diode. Their tails put the IP near the 9.5 uA aim only if the tail and DAC references
   scale down with I_T, which the bias block and alpha_dac do not do today. The IP column keeps
   today's 1.6 uA of references.

   .. list-table::
      :header-rows: 1

      * - Variant
        - I_T (uA)
        - Cell (uA)
        - V_L (mV)
        - Lag (deg)
        - C (fF)
        - cap_cmim on v1, 116 / 40 fF wiring
        - f0 at half cap_cmim (MHz)
        - IP (uA)
      * - present cell
        - 1.0
        - 1.98
        - 435
        - 3.9
        - 352
        - none / none
        - 0.37 / 0.44
        - 9.57
      * - K = 2, repeated outputs
        - 0.667
        - 2.01
        - 212
        - 6.3
        - 483
        - none / 0%
        - 0.45 / 0.52
        - 9.64
      * - K = 3, small outputs
        - 0.5
        - 1.96
        - 145
        - 7.8
        - 527
        - 10% / 24%
        - 0.58 / 0.69
        - 9.49
      * - 20/0.8 um inputs
        - 1.0
        - 2.02
        - 437
        - 3.2
        - 351
        - none / none
        - 0.39 / 0.47
        - 9.68
      * - 20/0.8 um, K = 3, small outputs
        - 0.5
        - 2.01
        - 141
        - 6.6
        - 543
        - 18% / 32%
        - 0.63 / 0.76
        - 9.67
      * - same, K = 4, half mirror units
        - 0.45
        - 2.20
        - 110
        - 5.9
        - 629
        - 29% / 41%
        - 0.73 / 0.88
        - 10.31
      * - same, K = 6
        - 0.333
        - 2.27
        - 72.5
        - 9.3
        - 703
        - 36% / 47%
        - 0.81 / 0.98
        - 10.56
      * - same, K = 8
        - 0.27
        - 2.36
        - 54.3
        - 13.3
        - 761
        - 40% / 50%
        - 0.87 / 1.05
        - 10.87

   With scaled references the last three rows draw 9.43, 9.49 and 9.70 uA. v2 is the lighter node
   in every row, so v1 sets the share.

Linearity and noise with a mirror gain
   The output saturates at K I_T and the pair keeps its tanh of about 420 mV, so distortion for a
   given input follows the pair's range, not I_T / G. A follower-integrator with its corner at 1
   MHz and a 20 mV tone gave 0.067% THD with the present cell, 0.087% at K = 2, 0.107% at K = 3 and
   0.141% at K = 4 (small outputs), and 0.086% and 0.106% for the combined cell at K = 3 and 6,
   which scales the section's 0.15% to at most 0.32%. The mirror amplifies the pair's shot noise by
   K, so at about 2 uA a cell the input-referred noise at 1 MHz rises from 554 nV/rtHz to 569, 615,
   661, 694 and 751 nV/rtHz for K of 2, 3, 4, 6 and 8 (K = 6 and 8 with the 20/0.8 um inputs and
   half mirror units). At a given f0, C follows G, and the noise power on a node rises by 1.05,
   1.23, 1.42, 1.57 and 1.84 times. A mirror gain lowers I_T / G but not the noise.

Edge of oscillation with a mirror gain
   A copy of the sos_ring bench with the cell and C1 and C2 re-sized (schematic) put the edge at
   alpha 1.903 for K = 2 with repeated outputs (C1 6 units, C2 11 units, f0 997 kHz, edge spread
   0.006 over 0.5x to 2x I_T). With the combined cell it put the edge at 1.859 for K = 3 (C1 12
   units, C2 15 units, f0 1086 kHz, spread 0.023) and 1.794 for K = 6 (21 and 23 units, 1048 kHz,
   spread 0.010), against 2.012 and 0.017 for the present section. At K = 8 the edge fell below
   1.70 (q_ring 7.8 at alpha 1.5). The kick ring fell from 8.3 mV to 5.4 and 4.0 mV at K = 3 and 6,
   since the kick capacitor was not scaled. The loops bench copy gave a follower-integrator phase
   margin of 83.9 degrees at K = 3 against 87.0. Over 40 mismatch samples the ratio of two cells' G
   spread by 6.0% (sigma) for the present cell, 4.6% at K = 2, 5.3% for the combined cell at K = 3
   and 6.6% at K = 6 with half mirror units, so the edge's spread stays about as it is.

Node budget at tt
   No variant meets the budget. At about 2 uA a cell the best one keeps 18% cap_cmim on v1 with the
   present wiring and 32% with 40 fF of wiring. Half of v1 in cap_cmim is reached only at K = 8
   with 40 fF of wiring, references scaled to 0.27 uA and an edge below alpha 1.70, where the
   mirror lag sets the edge and the noise power is 1.84 times today's. For the combined cell at K =
   3, half of v1 needs G of 4.8 uS with 40 fF of wiring (I_T of 0.68 uA, about 12.2 uA for the IP)
   and 5.8 uS with the present wiring (about 14.1 uA). The wlr_ota schematic and the section are
   left as they were.

   The figures above take 87 fF of wells on v1. The stand-in that the layout script now writes
   gives 149 fF on v1 and 112 fF on v2 (18.6 fF a well at 0.6 V), so every parasitic figure of v1
   above is about 62 fF higher. The compact core holds 515 fF a node at tt with 2% of v1 in
   cap_cmim (nodes bench), and the cal bench at tt reads f0 of 733 kHz. f0 alone, without the
   share of cap_cmim, comes within 1.00 to 1.08 MHz at tt only with the combined cell at K = 3
   (the node needs 543 fF against about 465 fF of parasitics on v1 with the compact wiring and
   these wells), which changes I_T to 0.5 uA and with it the bias block, alpha_dac, the edge and
   the back-off. That redesign is not made here, so f0_tt and sos_mim_share stand in
   signoff/pending.
