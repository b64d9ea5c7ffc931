Verification
============

Every figure of the specification is judged by ``signoff run signoff/sutqtrim.toml``, which
simulates the project's benches at the three corners of the configuration (tt at 1.2 V and
27 C, ss_cold at 1.08 V and -20 C, ff_hot at 1.32 V and 85 C) and over a fixed-seed set of ten
mismatch samples at tt where a row asks for it. The core sos is drawn (layout/sos.tcl), and
every bench that holds it simulates its extraction by Magic (capacitance only) at every corner
and on the mismatch set. The other blocks are simulated from their schematic netlists, with the
kit's junction areas and estimated wire loads. signoff/sos.toml holds the drawn core alone:
zero DRC errors in the kit's KLayout deck, an LVS match, the row sos_edge on the sos_ring bench,
and the layout fault. The extraction gives no junction capacitance for the input wells of the
drawn core, so layout/sos.tcl writes a stand-in, one instance of the kit's well-to-substrate
junction (ddnwpsub) for each drawn input well, biased by its node, and every deck that holds sos
includes it beside sos (in the analog top, in the decks that hold sos alone, and in the decks
that meas/trim.py and meas/nodes.py write). signoff/pending keeps this as a tool item.

The benches active and qcode carry no row, so ``signoff run`` leaves them out. They are run with
``signoff sim`` for the datasheet (``make plots``).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Circuit
     - Figures
   * - cal
     - command meas.cal
     - whole circuit (analog top, aon, the logic in d_cosim and its kit pin cells on vddd_sw),
       from power-on; reset released at 30 us, a 40 mV step in reset and another after the
       search; then, at tt without mismatch, the routed logic in the kit's cell transistors,
       idle with its clock gate closed and the clock running (meas.logic_idle)
     - q_before, q_after, f0_khz, code, cal_err, cal_time_us, quiet_us, i_vdd_ua,
       i_vddd_pins_ua, i_logic_idle_ua, i_active_ua
   * - wake
     - deck, post meas.wake
     - whole circuit: calibrate with pd_req raised in the middle of the search, sleep from the
       end of the search with v1 and v2 drifting, wake at 1x with a 5 mV tone, then at 0.5x and
       2x I_T with the retained code; iref stops only with pd; the logic's pin cells sit behind
       the header, so vdd and vddd asleep hold all that the IP draws
     - pd_in_search_v, i_pd_vdd_na, i_pd_vddd_na, i_pd_na, gain_settle_us, sleep_drift_mv,
       wake_step_mv, wake_quiet_us, q_half_it, q_double_it
   * - active
     - deck
     - analog top awake and idle at code 22 (the code found at tt) and code 30 (the top of the
       range that an accepted edge leaves), pins driven through the kit's buffers
     - i_code22_ua, i_code30_ua, i_code_top_extra_ua
   * - qcode
     - command meas.trim
     - sos, bias and alpha_dac; Q from the ring-down of a 40 mV step at codes 16 to 30
     - q_code_16 to q_code_30
   * - retained
     - command meas.trim
     - sos, bias and alpha_dac; the code found by kicked trials from the MSB at -20 C and
       1.08 V, with Q measured at 85 C and 1.32 V, and the reverse, at each process corner
     - q_retained_warming, q_retained_cooling, the codes at both ends
   * - loops
     - deck, post meas.phase_margin
     - each follower-integrator with the loads of its node, and the hair-cell loop at the
       rectifier current of a threshold-level signal
     - fi_pm_deg, det_pm_deg
   * - thd, noise
     - command meas.trim
     - sos, bias and alpha_dac; trim search by kicked trials from the MSB, then a 20 mV peak tone
       at 1 MHz with an FFT, or .noise
     - thd_pct, vn_uv
   * - logic
     - command, no corners
     - tb/qtrim_ctrl_tb.sv in Icarus around the real-number model of the section and detector
       (model/qtrim_section.sv) and a behavioural aon (model/qtrim_aon_model.sv): every flop
       forced unknown at each sleep, unknown outputs from power-up on, and self-checking
       sequences (power-on search, edges at and outside the accepted range, cal_req, pd_req in a
       search, por_n asleep, a failed search after a good one, cal_req held through a wake);
       the model's edge is set 0.4 LSB below each tested edge code, and N_B, C_NOM and the
       accepted edges are read from the RTL
     - reset_unknowns, failures
   * - model
     - command meas.model
     - ota, sos_ring, detector, model_alpha (alpha per code against the bias block's tails) and
       model_edge (the edge with the detector running) give the model's parameters at the
       corner; the model calibrates in Icarus; benches/cal.sp calibrates the whole circuit on
       transistors; both Q figures come from the same ring-down measurement, and q_model is
       withheld unless the model's cal_done is high and cal_err low
     - every parameter with the run that gave it, code_model, code_transistor, q_model,
       q_transistor, q_error_pct
   * - aon
     - deck
     - aon alone, the logic's pins through kit cells on vddd_sw (with 1.3 pF for the routed
       logic's own cells), alpha_dac on the code lines: a store pattern with hold and err cases,
       the code through a sleep, por_n in a sleep, the reset hold and the isolation at a wake,
       leakage asleep
     - store_wrong_bits, hold_wrong_bits, err_wrong_bits, sleep_wrong_bits, por_wrong_bits,
       store_settle_us, reset_rail_fraction, iso_max_v, pass_fraction, por_pd_v, leak_vdd_na,
       leak_vddd_na
   * - nodes
     - command meas.nodes
     - sos with its wells, its next stage and the hair cell's input, the tails at 1 uA and
       1.5 uA; vin, v1 and v2 driven together by one AC source at 1 MHz, so no amplifier sees a
       differential input, and a copy of the cap_cmim units that the netlist puts on each node
     - c_v1_ff, c_v2_ff, node_mismatch_pct, mim_share_v1, mim_share_v2, mim_share
   * - kick
     - deck
     - sos with its loads at alpha 2.0, a kick on v1
     - kick_ring_mv (half the swing of v2 in the microsecond after the kick)
   * - model_alpha
     - deck
     - bias and alpha_dac, operating points at every code with the tails held at the section's
       common source level
     - alpha_pedestal, alpha_lsb, alpha_inl, tail_ratio, tail_ua
   * - flow
     - command meas.flow, no corners
     - the kit's stock OpenROAD flow on qtrim_ctrl (flow/run.sh, ``make flow``), slow and fast
       Liberty, 5% derate, 250 kHz clock, fill without decaps; its own reports are read, and a
       missing or unread report fails
     - route_violations, setup_slack_ns, hold_slack_ns
   * - detector
     - deck
     - hair_cell and comparator on a stepped 1 MHz ring at v2 at 1x, 0.5x and 2x I_T, then two
       runs from power-on, with a 30 mV ring and with none
     - det_notrip_mv, det_release_us, det_ready_us, det_wake_trip_v and more
   * - clipped
     - deck
     - analog top with the search pins driven as the logic drives them, trial codes 56, 60 and
       63, each at least four codes above the highest edge, so the ring clips at the rails
     - quiet_codes, and the trip time, swing and frequency of each code
   * - dac, biasing
     - deck
     - block benches
     - dac_settle_us, dac_dnl_min_lsb, bias_wake_us and more
   * - sos_ring
     - deck
     - sos alone: ring-down at alpha 1.5, and the oscillation edge at 1x, 0.5x and 2x I_T, each
       bracketed on a grid of 0.05 and halved to 0.003; the 1x scan starts at 2.00, and the
       others start from the 1x bracket
     - edge_alpha_half, edge_alpha, edge_alpha_double, edge_spread, q_ring and more
   * - ota
     - deck
     - wlr_ota DC transfer, run by hand and at the crossings (no row uses it)
     - ota_vl_mv, ota_gain_db, ota_offset_mv and more

The cal and wake posts withhold every Q figure, and exit non-zero, unless cal_done is high and
cal_err low at the instant Q is measured, so a search that never found its edge fails the Q
rows although the reset code alone might give a Q near 2. This was run once outside CI at tt
with the comparator's output tied low: the search ended with cal_err set, the code stayed at
the reset code, and every row of the cal bench failed.

Every whole-circuit bench feeds the signal through 10 kOhm, the 250 kHz clock and the logic
pins through 1 kOhm into the kit's cell buffers, and iref from a PTAT source with 100 MOhm of
output resistance on its own supply. bp_p and bp_n are loaded by the input of a next-stage
wlr_ota on its own supply. The logic runs in Verilator inside ngspice, and its pins reach the
analog blocks through the kit's standard-cell buffers on vddd_sw. The co-simulated logic draws
no current, so the cal bench adds the idle current of the routed netlist (build/flow, in the
kit's cell transistors) from a short deck of its own at the same corner. The routed netlist
inside the long decks made them about ten times slower in a trial run, so it stays out of them.
ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, and
both whole-circuit decks keep that 1. With 7 the wake deck set aon's sleep latch in the middle of
the search at ff_hot, where pd_req is high and the latch holds its state alone, and the cal deck
of one mismatch sample stopped with the time step collapsing in the wells' stand-in (design
notes).

The measurements in meas/ are tested by tests/test_meas.py on signals with known answers (ring
downs of known Q with a DC offset, envelopes, loop gains with known margins, tones with known
harmonics) and on garbled or missing inputs, which must fail.

Crossings
---------

Outside CI, the shortest bench of each block and one whole-circuit calibration were run once at
the crossings of the specification's ranges, from crossings/sutqtrim_crossings.toml (its own
corners and copies of the rows that apply to these benches, since the locked file brings its
own corners). Both configurations take their benches from benches/benches.toml. ``make crossings`` runs it. The figures below come from the schematic, in the run
``signoff run crossings/sutqtrim_crossings.toml -j 7 --out build/crossings`` of this revision,
and the clipped row from ``signoff sim crossings/sutqtrim_crossings.toml clipped -j 5`` after
the bench's codes were moved (below).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 85 C, 1.08 V
     - ff, -20 C, 1.08 V
     - ff, 85 C, 1.08 V
     - ss, -20 C, 1.08 V, bcs passives
     - ff, 85 C, 1.32 V, wcs passives
   * - q_after (1.7 to 2.3)
     - 2.181
     - 1.991
     - 2.140
     - 2.001
     - 1.981
   * - trimmed code, cal_err
     - 24, 0
     - 22, 0
     - 25, 0
     - 23, 0
     - 21, 0
   * - cal_time_us (300)
     - 236.0
     - 236.0
     - 236.0
     - 236.0
     - 236.0
   * - quiet_us (50)
     - 2.07
     - 1.94
     - 1.74
     - 2.22
     - 1.81
   * - fi_pm_deg (60)
     - 87.4
     - 86.8
     - 87.2
     - 87.1
     - 87.3
   * - det_pm_deg (45)
     - 64.4
     - 61.4
     - 64.7
     - 62.4
     - 62.6
   * - dac_settle_us (2)
     - 0.90
     - 0.74
     - 0.83
     - 0.82
     - 0.83
   * - dac_dnl_min_lsb (-0.5)
     - -0.001
     - -0.001
     - -0.023
     - -0.000
     - -0.027
   * - bias_wake_us (2)
     - 1.00
     - 0.79
     - 1.00
     - 0.81
     - 1.00
   * - det_notrip_mv (12)
     - 25
     - 16
     - 25
     - 16
     - 25
   * - det_release_us (3)
     - 1.78
     - 2.13
     - 1.36
     - 2.17
     - 1.54
   * - det_ready_us (16)
     - 2.99
     - 2.09
     - -1.01
     - 6.90
     - 1.12
   * - det_wake_trip_v (0.3)
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0001
     - 0.0001
   * - quiet_codes of 56, 60, 63 (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - edge_alpha, sos_ring (no limit)
     - 1.976
     - 1.981
     - 2.012
     - 2.002
     - 1.949
   * - ota_vl_mv (no limit)
     - 490
     - 387
     - 468
     - 421
     - 470
   * - i_analog_ua after calibration (no limit here)
     - 11.79
     - 8.49
     - 12.79
     - 7.94
     - 12.91

No block stopped working at a crossing. The first run gave a clipped-bench count of 1 at every
crossing, with the bench's codes then at 48, 56 and 63. Code 48 lies at the edge after the
mirror change of wlr_ota (the edge is near code 48 at tt and up to 52 at the crossings), so its
ring did not clip (1.3 mV at ss, 85 C) and trip rightly stayed low. The bench now takes codes
56, 60 and 63, at least four above the highest edge, as the case it covers intends, and counts
none at every corner and crossing. At 0.5x I_T the detector's threshold is 16 mV at both cold
crossings, so the quiet ring's margin (16 against 12 mV) is the narrowest there. A negative
det_ready_us (ff, 85 C, 1.08 V) means a detector starting from power-up tripped 1 us sooner
than a running one on the same ring.

The aon bench was run once at the same five crossings, from the schematic, with
``signoff sim crossings/sutqtrim_crossings.toml aon -j 2`` on the revision that added it. Every
store, hold, err, sleep and por case read back with no wrong bit, the register was written within
17 ns of the strobe, the logic's reset was released with vddd_sw at 93.8% of vddd or more
(ff, 85 C, 1.32 V, wcs passives), the isolated outputs stayed below 1.6 mV, and aon drew at most
17.6 nA asleep (the same crossing).

Second mismatch draw
--------------------

``make mismatch`` runs the cal bench at tt over 40 mismatch samples of another draw than CI's
(``signoff run mismatch/sutqtrim_mismatch.toml --seed 2``, about 40 minutes on 8 cores), with
its own row q_cal_mismatch_wide (1.7 to 2.3). On commit 06bf1e4 it gave Q of 1.666 to 2.305
(extracted core, wells counted), with samples 20036 (1.666), 20038 (1.669) and 20025 (2.305)
outside the limits, and CI's ten samples gave 1.892 to 2.170 in ``signoff sim ... cal --samples
10``. The row is listed in signoff/pending, and the design notes (Calibrated Q over a second
mismatch draw) give its cause and the attempts. The real-number model's yield was not run
again on this revision, so it does not predict this count.

Planted faults
--------------

tests/faults/dac_bit3_seven_units.patch gives bit 3 of alpha_dac seven unit sources in place of
eight, a slip in the bus range of its instance in xschem/alpha_dac.sch. The dac bench then
reads a smallest code step of about -1.0 LSB, and the row dac_monotonic (at least -0.5 LSB)
fails.

tests/faults/dac_reference_wide.patch draws the upper devices of the dac reference sinks of
the bias block 0.5 um wide, the width of the reference diode beside them, in place of 0.4 um.
The dac then takes about a tenth more than 0.8 uA, and the model's alpha per code grows by as
much. The model_alpha deck reads an alpha step of 0.0221 at tt (ngspice run by hand on the
patched schematic's netlist), and the row alpha_lsb (0.019 to 0.021) fails.

tests/faults/kick_cap_wide.patch draws the kick capacitor at 1.73 um square in place of
1.23 um, in spice/sos.spice and layout/sos.tcl together, so LVS of the drawn core still matches
and the slip reaches the kick bench through the extraction. The kick then rings 13.4 mV at v2
at tt (``signoff sim`` on a patched copy, extracted core), and the row kick_ring (5 to 12 mV)
fails. A slip to 2.23 um was tried first and merged the capacitor's metal5 with the bus of the
capacitor column, so LVS failed and the row read a ring of 0.01 mV.

tests/faults/backoff_added.patch adds the back-off to the edge in qtrim_ctrl in place of
subtracting it. It is aimed at the logic bench, whose run counts 147 failures with it.

tests/faults/input_wells_touching.patch, in signoff/sos.toml, moves one input well of the
drawn core by 2 um so that it touches the well of the other input. LVS then finds the inputs
shorted, and the layout fault is caught.

Run time
--------

The whole of CI (.ci/run on a clean clone of commit 06bf1e4, 8 cores, empty HOME) took 2182 s
of wall time and 254 minutes of CPU time (the shell's ``times`` at the end of .ci/run), with the
drawn core's configuration run beside the IP's. CI is over the 30 minutes aimed at. The run of
commit b34682c, with the cal deck at a trtol of 7, took 2087 s, and the earlier run with the
wake deck at 7 as well took 1653 s. Both decks now keep a trtol of 1 (design notes).
