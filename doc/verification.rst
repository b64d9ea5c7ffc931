Verification
============

Every figure of the specification is judged by ``signoff run signoff/sutqtrim.toml``, which
simulates the project's benches at the three corners of the configuration (tt at 1.2 V and
27 C, ss_cold at 1.08 V and -20 C, ff_hot at 1.32 V and 85 C) and over a fixed-seed set of ten
mismatch samples at tt where a row asks for it. In this revision every block is simulated from
its schematic netlist, since no layout exists yet.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Circuit
     - Figures
   * - cal
     - deck, post meas.cal
     - whole circuit with the logic in d_cosim, from power-on
     - q_before, q_after, f0_khz, code, cal_err, cal_time_us, quiet_us, i_analog_ua
   * - wake
     - deck, post meas.wake
     - whole circuit: calibrate, sleep with v1 and v2 drifting, wake at 1x with a 5 mV tone,
       then at 0.5x and 2x I_T with the retained code
     - i_pd_analog_na, gain_settle_us, q_half_it, q_double_it
   * - loops
     - deck, post meas.phase_margin
     - each follower-integrator with the loads of its node, and the hair-cell loop at the
       rectifier current of a threshold-level signal
     - fi_pm_deg, det_pm_deg
   * - thd, noise
     - command meas.trim
     - sos, bias and alpha_dac; trim search by kicked trials from the MSB, then a 20 mV tone
       with an FFT, or .noise
     - thd_pct, vn_uv
   * - logic
     - command, no corners
     - tb/qtrim_ctrl_tb.sv in Icarus: unknown outputs from power-up on, and a self-checking bench around a behavioural
       section (a trial above the edge trips 6 us after the kick, trip falls 1.5 us after the
       oscillation stops); the real-number model is not built yet
     - reset_unknowns, failures
   * - dac, biasing, detector
     - deck
     - block benches
     - dac_settle_us, dac_dnl_min_lsb, bias_wake_us, det_notrip_mv, det_release_us and more
   * - ota, sos_ring
     - deck
     - block benches run by hand (no row uses them)
     - ota_vl_mv, edge_alpha, q_ring and more

Every whole-circuit bench feeds the signal through 10 kOhm, the 250 kHz clock and the logic
pins through 1 kOhm into the kit's cell buffers, and iref from a PTAT source with 100 MOhm of
output resistance on its own supply. bp_p and bp_n are loaded by the input of a next-stage
wlr_ota on its own supply. The logic runs in Verilator inside ngspice, and its pins reach the
analog blocks through the kit's standard-cell buffers, so the supply figures of these benches
hold the analog blocks and the logic's pin buffers but not the logic itself.

The measurements in meas/ are tested by tests/test_meas.py on signals with known answers (ring
downs of known Q with a DC offset, envelopes, loop gains with known margins, tones with known
harmonics) and on garbled or missing inputs, which must fail.

Planted faults
--------------

tests/faults/dac_bit3_seven_units.patch gives bit 3 of alpha_dac seven unit sources in place of
eight. The dac bench then reads a smallest code step of about -1.0 LSB, and the row
dac_monotonic (at least -0.5 LSB) fails.

tests/faults/backoff_added.patch adds the back-off to the edge in qtrim_ctrl in place of
subtracting it. The logic bench then counts 14 failures, and the row logic_bench fails.

Run time
--------

Two runs of the whole of CI (.ci/run on a clean clone, 8 cores) took 1816 s and 2024 s of wall
time, of which the signoff run took 1748 s and 1961 s. In the first, whose processes were
sampled, the longest single simulation was the wake bench at tt with 1174 s of CPU time, and the
calibration runs took 400 to 540 s each. CI aims at 30 minutes and has 120, so the wake bench
is the first to shorten.
