Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below was shown with a failing case, checked against the plan's numbers and
the kit's files, and fixed in the plan. No requirement was eased. The last column gives the
state of the test or run that covers the finding in this revision of the project. Figures
without a named run come from the signoff run of .ci/run on a clean clone of commit d214002,
in which every bench that holds sos simulates its extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 20 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The quench takes the DAC to code 0 and the next trial code loads up to 63 cold unit gates
       onto a gate line fed by 0.2 uA. The line recovers in 3 to 5 us, the kick fired in the same
       cycle dies, trips start only near alpha 2.05 and the trimmed Q reaches 2.4 to 2.5.
     - serious
     - The trial code is applied one cycle before the kick, the kick returns low only in the
       quench, and the DAC reference is 1 uA so the line settles within 2 us at ss_cold.
     - dac bench (dac_settle_us at ss_cold); cal bench (q_after, cal_time_us)
     - met: 0.98 us at ss_cold (0.90 us at the crossings in an earlier revision, with a 1 uA
       reference)
   * - R2
     - The rectifying follower of the hair cell has its pole near f0 at the 25 mV threshold. With
       the loop gain needed to cross the rectifiers' dead zone the loop has 12 degrees of phase
       margin, and with 45 degrees a threshold-level signal never trips.
     - serious
     - A gain stage of about 8 ahead of the rectifiers, so they work at about 200 mV. The loop is
       measured at the rectifier current of a threshold-level signal.
     - loops bench (det_pm_deg); detector bench at 1 MHz
     - met: 61.2 deg (61.4 deg at the crossings in an earlier revision)
   * - R3
     - The one-sided decision offset centred the trimmed alpha at 1.505. With the lower gm/I of
       an FB cell carrying 1.5 to 2 times the FI current and the drift at 0.5x and 2x I_T, alpha
       reaches 1.587 (Q 2.42).
     - serious
     - N_B = 26. FB is two wlr_ota cells with tails tied, so each runs at the FI current density
       at the edge. Inversion coefficient 0.05 or less at 2x I_T.
     - wake bench (q_half_it, q_double_it); cal bench (q_after)
     - met with N_B = 28, after the mirrors of wlr_ota moved into weak inversion: 1.81 to
       2.15 at 0.5x and 2x I_T, q_after 1.93 to 2.02
   * - R4
     - The alpha-gain mismatch line ignored V_L mismatch. Meeting it worst-case needs 76 um2
       input devices whose gate capacitance halves f0.
     - serious
     - Random terms add by RSS (alpha-gain sigma 2.5%), gate and load capacitance count in C,
       and v1 and v2 carry equal capacitance within 1%.
     - cal bench over the 10-sample mismatch set (q_cal_mismatch); model yield
     - q_cal_mismatch on the extracted core: 1.77 to 2.10; model yield over 1000 draws at tt
       (``make yield``): 94.5% within every Q row, 5.3% lost to cal_err
   * - R5
     - bp is DC-coupled and carries FI2's offset. "bp below 1 mV" is then never true, and a
       2 mV baseline turns the decrement of a Q = 2 ring into Q of about 8.
     - serious
     - Q and the quiet time are measured about bp's settled mean, with a 40 mV step.
     - tests/test_meas.py (ring-down and quiet time with a DC offset); cal bench
     - tests pass; quiet_us 10.1 to 10.6 us
   * - R6
     - The kit's Liberty gives 1 to 3 nA a flop at ff and 85 C, so 30 flops and 100 gates keep
       150 to 250 nA in power-down against a 100 nA share.
     - serious
     - The share is split analog 100 nA and logic 150 nA, with the logic share simulated from
       the routed netlist in the kit's cell transistors at ff_hot.
     - wake bench (i_pd_na)
     - superseded by the switched rail (second round); i_pd_na 160.8 nA at ff_hot with the logic
       behind the header; qtrim_ctrl has 29 flops against the 24 planned
   * - R7
     - A clock running in power-down costs about 8 nA a flop at 250 kHz.
     - serious
     - The clock is gated with the kit's clock-gate cell whenever no search runs; i_pd is
       measured with the bench clock running.
     - wake bench (i_pd_na); logic bench
     - the logic bench checks that the gated clock stays still while idle; the routed
       logic's idle current with the clock running is 94 nA at tt (cal bench), most of it the
       clock tree ahead of the gate
   * - R8
     - The stock flow fills with decap cells that leak about 260 nA at 60% utilisation.
     - serious
     - FILL_CELLS without decaps; leakage from the routed netlist.
     - flow bench; wake bench
     - flow bench: FILL_CELLS without decaps, 0 violations, slack 1997.77 ns setup and 0.14 ns
       hold
   * - R9
     - cal_req while asleep searches with the analog off and retains code 38 (Q near 8);
       pd_req during a search powers the analog down mid-search.
     - serious
     - A search runs only with pd low, cal_req counts only while pd_req is low, pd is held low
       during a search, and no trip at code 63 keeps the previous code.
     - logic bench (every sequence, self-checking)
     - logic bench (tb/qtrim_ctrl_tb.sv) passes; it checks that cal_req is ignored while
       pd_req is high, that pd stays low through a search, and the no-trip case
   * - R10
     - pd released through a two-flop synchroniser adds 4 to 12 us to the 10 us wake.
     - minor
     - Outside a search pd = pd_req combinationally; wake time counts from pd_req falling.
     - wake bench (gain_settle_us); logic bench
     - gain_settle_us 4 us on the wake bench; the logic bench checks that pd follows
       pd_req without a clock edge
   * - R11
     - A saturated oscillation grows when I_alpha/I_T > 1.618, and an edge at code 50 or above
       left a trimmed ratio over 1.62.
     - serious
     - Pedestal 1.24, accepted edges 26 to 44 so the trimmed ratio stays at 1.6 or less, cal_err
       outside; the wake bench wakes from drifted nodes.
     - wake bench; logic bench (cal_err)
     - pedestal 1.00 and accepted edges 28 to 58 in this revision, since the edge sits near
       alpha 1.96 (design notes, pedestal and back-off); the wake bench wakes from drifted
       nodes; the logic bench checks cal_err and the saturation at both ends
   * - R12
     - A 3 mV tone at f0 during the power-on calibration trips trial 40 and the code comes out
       14 (Q 1.67).
     - minor
     - A kit MOS mute at FI1's input, open while the search runs.
     - calibration with a 3 mV tone at f0, outside CI
       (``signoff sim signoff/sutqtrim.toml cal --corner tt --samples 0 --at tone=3e-3``)
     - run once at tt on this revision: code 22 as without the tone, cal_err low; the quiet
       time is not measured there, since the tone stays on the input after the search
   * - R13
     - The noise estimate counted one OTA; three give about 330 uV rms for C = 1 pF.
     - minor
     - The expected figure is recorded; the stretch row may stay unmet.
     - noise bench (vn_uv, stretch)
     - missed, 1582 to 2174 uV rms (the linear range is 420 to 470 mV, not 160 mV)

Second round: the switched logic domain
---------------------------------------

The plan's third revision moves the logic onto a switched rail behind an always-on cell, aon,
because the logic's kit cells leak about 1.06 uA at ff, 1.32 V and 85 C. A second reading of
that plan, with the built design beside it, gave the findings below. aon, the switched rail and
the routed logic are built. The logic bench runs around a behavioural model of aon and the
real-number model of the section, the cal and wake benches run aon's transistors, and aon's own
block bench (benches/aon.sp) covers its store timing, reset hold, isolation and leakage.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 20 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - At a wake the logic's reset is released while its rail is still at 0 V, so every flop
       powers up with reset already gone, and a half-done search stores code 27 (Q near 3.3)
       with done set. Verilator keeps its state through sleep, so the co-simulated benches
       cannot show it.
     - serious
     - aon holds the logic's reset from sleep until the rail is good and isolates the logic's
       outputs until the logic has released its own reset.
     - logic bench with every flop unknown at each sleep; wake bench with the pin cells on the
       switched rail
     - logic bench: met (every flop forced unknown at each sleep, none unknown when
       isolation opens); aon bench: the logic's reset is released with vddd_sw at 95% of vddd
       or more at every corner (93.8% at the crossings), and the forced outputs stay below
       2 mV until then
   * - P2
     - The sleep latch has no power-on state, so it can power up set and no search ever runs.
     - serious
     - por_n clears the sleep latch, reset dominant.
     - cal bench from the supply ramp at every corner; logic bench (por_n during sleep)
     - logic bench (por_n during sleep): met; aon bench (por_n in a sleep clears pd): met at
       every corner; cal bench from the supply ramp: met at every corner
   * - P3
     - A latch transparent while load is high cannot keep the previous code after a failed
       search, and on a good search its enable races the data.
     - serious
     - A retained register written by a one-cycle store strobe a cycle after the final code is
       stable, the code only on a search without error; a mux feeds the trial code while busy.
     - logic bench (a failed search after a good one keeps the good code); aon bench (store
       timing at ss_cold and ff_hot)
     - logic bench: met; aon bench: every store, hold and err case read back with no wrong
       bit at every corner and crossing, written within 17 ns of the strobe
   * - P4
     - The power-down budget left out the 17 kit pin cells on vddd, 189 nA at ff_hot.
     - serious
     - The pin cells sit behind the header, and pd_req and por_n enter aon through
       long-channel receivers.
     - wake bench (i_pd_na, both supplies)
     - wake bench: i_pd_na 160.8 nA at ff_hot with the pin cells behind the header; aon bench:
       0.7 nA through the off header and 17 nA of aon's own at ff_hot
   * - P5
     - At the top of the accepted range the feedback cells draw 0.64 uA more than at the
       typical code, and a code loaded on err is worse.
     - serious
     - The active row is measured at the code that the calibration finds at tt; the top of the
       range is stated in the datasheet; no code is loaded on err.
     - cal bench (i_active_ua); logic bench (err keeps the code)
     - logic bench (err keeps the code): met; cal bench i_active_ua 9.570 uA at the code found
       at tt; the active bench gives 0.32 uA more at code 30 than at code 22 (datasheet)
   * - P6
     - The wake reset clears the cal_req edge detector, so a cal_req held high through a sleep
       starts a 236 us muted search at every wake.
     - minor
     - cal_req counts only after it has been seen low since reset.
     - logic bench (cal_req held high through a wake)
     - logic bench (cal_req held high through a sleep and wake): met

Third reading: calibration that never works, clipped rings, retained code, iref
-------------------------------------------------------------------------------

A further reading of the plan and the specification, without simulation, gave four cases. Each
was run on the shortest bench that shows it, and each held, so each has a row here.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 20 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - With trip stuck low (a dead hair cell or comparator) every trial bit is kept, the edge
       reads 63, cal_err is set and the reset code stays. That code already gives Q near 2, so
       the Q rows would pass with no calibration at all.
     - serious
     - cal and wake withhold their Q figures, and so fail the rows, unless cal_done is high and
       cal_err low when Q is measured. The model bench withholds q_model in the same way.
     - tests/test_meas.py (Q withheld on err, on done low, and on err raised before the second
       wake); cal at tt with the comparator's output tied low, run once outside CI
     - met: the tests pass, and the run with trip tied low withheld q_after and failed
       every cal row
   * - C2
     - A trial far above the edge clips at the rails and its frequency falls, so an integrating
       comparator could see less average rectified current than its threshold, and codes 48
       to 63 would read as quiet.
     - serious
     - The comparator holds about a third of I_th into its node while tripped (two thirds at
       ff_hot, where an off pMOS adds its leakage), so the gaps between rectifier pulses of a
       clipped ring do not drop trip.
     - clipped bench (detector_clipped: codes 48, 56 and 63 on the analog top, every corner);
       codes 48 to 63 once outside CI at tt and ss_cold
     - met at every corner and crossing; the clipped ring runs at 624 to 951 kHz, not the
       feared 0.4 MHz
   * - C3
     - The retained code is never tested away from the temperature and supply of its
       calibration. A 2% drift of the alpha gain acts on the whole alpha and could move Q to
       1.63 to 2.37.
     - serious
     - A bench finds the code by the search at one end of the temperature and supply range and
       measures Q with it at the other end, both ways, at each process corner.
     - retained bench (q_retained_warming, q_retained_cooling, 1.7 to 2.3, every corner)
     - met: 2.04 to 2.25 over the corners; the edge moves by one code at most between the
       two ends
   * - C4
     - A user who stops iref with pd_req during a search leaves the later trials without bias,
       so they read as quiet and a wrong code is stored with no error.
     - serious
     - iref must run while cal_busy is high (datasheet). The benches stop iref only with the
       controller's pd, and the wake bench raises pd_req in the middle of its power-on search.
     - wake bench (pd_held_in_search, q_half_it, q_double_it); logic bench (pd_req during a
       search waits for its end)
     - met: pd stays below 16 mV through the search after pd_req rises, and the code
       calibrated there gives Q 1.81 to 2.15 at 0.5x and 2x I_T

Fourth reading: the drawn core, its node capacitance and the search range
-------------------------------------------------------------------------

The drawn core showed nodes about 90% parasitic, input wells that the extraction leaves out, a
mismatch sample whose edge left the accepted range and one whose untrimmed Q left the cal bench
with no figure. The plan's fourth revision answered that, and a reading of it with those
measurements beside it gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 20 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - With the nominal edge centred and edges accepted to the top of the DAC, an edge at code
       63 trims to I_alpha / I_T = 1.80, and a part whose edge lies at 2.18 trims to 1.62
       whatever the pedestal. Both oscillate rail to rail after a burst (R11).
     - serious
     - Accepted edges stop at 1.6 + N_B LSB in I_alpha / I_T, 8 codes above nominal; cal_err
       wherever the trimmed ratio passes 1.6, in the logic and the model, for every N_B; yield
       from a smaller edge spread and a wider safe window.
     - logic bench (edges at and outside the accepted range, EDGE_HIGH 58 at N_B 28); model
       yield (``make yield``)
     - open: the logic bench covers the bound at the present N_B only, and the model's yield
       has no record per draw yet
   * - D2
     - Smaller input devices would free room for cap_cmim, but they raise the edge's spread 1.7
       to 2.5 times against an 8-code window, and a larger I_T costs about 12.4 uA.
     - serious
     - Input area stays. The room is sought from a smaller V_L with a larger C and from shorter
       wiring.
     - nodes bench (sos_mim_share); cal bench (f0_tt); the cell attempts of the design notes
       (Node budget), ota, sos_ring and loops benches at tt
     - open: no cell within the 10 uA supply row gives half of v1 in cap_cmim (2.0% on the
       compact core, at most 32% in the attempts); listed in signoff/pending
   * - D3
     - A stand-in built from well area and perimeter alone leaves out the corner term, about
       4.4 fF a well, so f0 reads about 7.6% high and v1 is 2.2% heavier than v2 while a bench
       reports a 1% match.
     - serious
     - The layout script gives each input net's wells, and the stand-in is the kit's junction
       model with its corner term, one instance a well, biased by its node.
     - layout/sos.tcl (wells printed, build/layout/sos_wells.spice written); nodes bench
       (sos_node_match); every deck that holds sos
     - met: 18.6 fF a well at 0.6 V and tt; v1 and v2 at 515 fF within 0.09% at tt
   * - D4
     - An f0 trim placed after an f0 of 0.95 MHz at tt raises every tail by 5.3% and i_active
       to 10.07 uA; the 250 kHz clock aliases a 1 MHz count to DC.
     - serious
     - f0 at tt is 1.00 to 1.08 MHz before any trim, so a trim only lowers I_T there; the trim
       counts a per-cycle comparator in its own clock domain.
     - cal bench (f0_tt, i_active, cal_time)
     - open: f0 is 733 kHz at tt with the wells counted, so f0_tt is listed in
       signoff/pending, and the f0 trim is not built
   * - D5
     - A circuit fault that patches only the layout script of a drawn block breaks LVS whatever
       its row shows, and a broken common centroid passes DRC and LVS and moves no simulated
       figure.
     - serious
     - A circuit fault in a drawn block patches its schematic and its layout together; a
       layout fault is one that a check catches.
     - kick_cap_wide (spice/sos.spice and layout/sos.tcl, kick_ring); input_wells_touching
       (LVS)
     - met: kick_cap_wide keeps LVS matched and rings 13.4 mV at tt (kick_ring, 5 to 12 mV);
       input_wells_touching is caught by LVS
   * - D6
     - A second draw of 40 mismatch samples trimmed three parts outside 1.7 to 2.3, since the
       found edge follows FB's gain against FI1.
     - minor
     - Larger DAC and tail sinks; larger mirrors broke edge_over_it.
     - ``make mismatch``
     - open: 1.666 to 2.305, listed
