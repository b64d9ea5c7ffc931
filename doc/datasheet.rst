sutqtrim datasheet
==================

sutqtrim is a second-order band-pass section for a 1 MHz intermediate frequency, on IHP SG13G2
at 1.2 V, whose Q is calibrated to 2.0 at power-on. Two well-input follower-integrators (FI1,
FI2) in cascade form the section, and a positive-feedback transconductor (FB), made of two
copies of the same cell with their tails tied, sets alpha = I_alpha / I_T. With
tau = C V_L / I_T the band-pass output bp = v1 - v2 follows

   bp / vin = tau s / (tau^2 s^2 + (2 - alpha) tau s + 1)

so Q = 1 / (2 - alpha) for ideal cells. The calibration follows Nonvolatile Correction of
Q-Offsets and Instabilities in Cochlear Filters (Sarpeshkar, Lyon and Mead, sections 2 and 3):
the search raises alpha until the section oscillates, finds the largest code that does not
oscillate (the edge), and backs off a fixed number of codes. Since the edge absorbs every
offset of the cells, the trimmed Q depends only on the back-off and on the ratio of the
transconductors.

Operation
---------

At power-on, por_n loads the reset code C_NOM. When por_n is released the logic synchronises
the release, waits two cycles for the bias, and runs six search steps from the MSB. Each step
takes 9 cycles of the 250 kHz clock:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - What happens
   * - 1
     - quench
     - code 0 (alpha 1.00), kick low; any oscillation dies
   * - 1
     - trial
     - the trial code (result so far with the step's bit set) is applied and the DAC gate line
       settles
   * - 7
     - window
     - kick high (an 8 mV ring at v2); trip is sampled in the last 4 cycles, and a trip clears
       the bit
   * - 1 (after the sixth step)
     - load
     - code = edge - N_B, with the section quenched

The input is muted while a search runs, and the oscillation detector (hair_cell and comparator)
is powered only then. The code register keeps its value through power-down, so a wake-up
needs no search. A rising cal_req while pd_req is low starts a new search. A pd_req raised
during a search takes effect when the search ends.

iref must run while cal_busy is high. A reference stopped with pd_req in the middle of a search
leaves the later trials without bias, so they read as quiet and a wrong code is stored with no
error. The reference may stop once pd rises.

.. list-table:: Search constants
   :header-rows: 1

   * - Name
     - Value
     - Meaning
   * - C_NOM
     - 22
     - reset code, alpha = 1.44 before trim, the trimmed code at tt
   * - N_B
     - 28
     - back-off in codes (delta alpha 0.56)
   * - accepted edges
     - 28 to 58
     - outside, cal_err is set; below 28 the code saturates at 0, and above 58 the trimmed
       I_alpha / I_T would pass 1.6, where a saturated oscillation no longer decays
   * - DAC
     - I_alpha = I_T (1.00 + 0.02 code)
     - 6 bits, binary LSBs, three unary MSB segments of 16 units

An edge of 63 (no trip at all) sets cal_err and keeps the previous code.

Pins
----

.. list-table:: sutqtrim_afe
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - in
     - signal input, common mode vdd/2, driven through 10 kOhm
   * - bp_p, bp_n
     - out
     - band-pass output bp = v(bp_p) - v(bp_n) (v1 and v2), each loaded by one wlr_ota input
   * - iref
     - in
     - reference current, 1.0 uA at 27 C, proportional to absolute temperature, into the pin;
       it must run while cal_busy is high
   * - code5 .. code0
     - in
     - alpha code from qtrim_ctrl
   * - kick, mute, pd
     - in
     - kick of the search, input mute during a search, power-down (active high)
   * - trip
     - out
     - high while the section oscillates above the detector threshold
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table:: qtrim_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 250 kHz bench clock; gated off inside the block whenever no search runs
   * - por_n
     - in
     - asynchronous power-on reset, active low
   * - pd_req, cal_req
     - in
     - power-down request, and a new search on its rising edge while pd_req is low
   * - trip
     - in
     - from the comparator, through a two-flop synchroniser
   * - code[5:0], kick, mute, pd
     - out
     - to the analog top; outside a search pd = pd_req without a clock edge
   * - cal_busy, cal_done, cal_err
     - out
     - search running, search complete, edge outside the accepted range

Results
-------

Figures come from the schematic netlists in the signoff run of .ci/run on a clean clone of
commit 15441c4 (``signoff run signoff/sutqtrim.toml``), at tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C) and ff_hot (1.32 V, 85 C). The rows with their limits are in README.md. No layout exists
yet, so no figure is from an extracted netlist.

.. list-table:: Whole circuit
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Q before trim (code 22)
     - 2.09
     - 2.07
     - 2.03
   * - Q after trim
     - 2.04
     - 1.94
     - 2.13
   * - trimmed code
     - 22
     - 21
     - 24
   * - f0 after trim (kHz)
     - 1009
     - 831
     - 1175
   * - Q at 0.5x and 2x I_T, retained code
     - 2.00, 2.10
     - 1.92, 1.98
     - 2.01, 2.27
   * - Q with the code found at the other end of the temperature and supply range (found cold,
       found hot)
     - 2.03, 1.96
     - 2.05, 1.91
     - 2.00, 2.02
   * - gain within 1 dB after wake (us)
     - 4
     - 3
     - 4
   * - bp within 1 mV after the search (us)
     - 2.0
     - 2.4
     - 1.7
   * - analog supply current, active (uA)
     - 10.03
     - 7.88
     - 13.06
   * - analog supply current, asleep (nA)
     - 6.9
     - 0.9
     - 149
   * - logic pin buffers on vddd, asleep (nA)
     - 13.8
     - 2.3
     - 185
   * - THD, 20 mV peak at 1 MHz (%)
     - 0.21
     - 0.14
     - 0.20
   * - output noise, 0.2 to 5 MHz, .noise estimate (uV rms)
     - 1880
     - 1617
     - 2237

Over the ten mismatch samples at tt the trimmed Q lies between 1.81 and 2.13. The active
current is the row's figure at tt only. At the top of the accepted range (code 30, I_alpha/I_T
of 1.6) the feedback cells draw about 0.3 uA more than at the typical code 22. The noise is far
above the 300 uV rms stretch row, because the well-input cells have a linear range near 430 mV
and the node capacitance is only 383 fF.

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - Bench
     - Value over the corners
   * - wlr_ota linear range V_L at 1 uA
     - ota (run by hand, ``signoff sim signoff/sutqtrim.toml ota``)
     - 421 to 470 mV (tt 436 mV)
   * - wlr_ota DC gain, systematic offset
     - ota
     - 32.0 to 33.1 dB, -3.6 to -13.8 mV
   * - edge of oscillation, alpha, at 0.5x, 1x and 2x I_T
     - sos_ring
     - 1.955, 1.963, 1.971 (tt); 2.001, 1.985, 1.979 (ff_hot)
   * - follower-integrator phase margin
     - loops
     - 86.9 to 87.5 deg
   * - detector loop phase margin
     - loops
     - 61.2 to 62.8 deg
   * - detector threshold at v2, 1x I_T
     - detector
     - 25 mV (tt, ss_cold), 30 mV (ff_hot)
   * - detector: largest ring that never trips
     - detector
     - 20 mV peak at v2
   * - detector release after the ring stops
     - detector
     - 1.3 to 2.5 us
   * - delay that the detector's power-up adds to a decision
     - detector
     - 2.0 to 4.1 us (the first kick comes 16 us after mute rises)
   * - rail-clipped trials (codes 56, 60, 63) that read quiet
     - clipped
     - none; the clipped ring runs at 624 to 855 kHz
   * - alpha_dac gate-line settling, code 0 to 63
     - dac
     - 0.81 to 0.82 us
   * - alpha_dac smallest step less one LSB
     - dac
     - -0.027 LSB
   * - bias restart after pd falls
     - biasing
     - 0.82 to 1.00 us

.. figure:: cal_tt.png

   Power-on calibration at tt: bp and the code driven by qtrim_ctrl (whole circuit, schematic).
   The ring in reset is Q before trim, the bursts are trial codes above the edge, and the last
   ring is Q after trim. Made by doc/plots.py from the cal run at tt of the signoff run above.

.. figure:: q_corners.png

   Trimmed Q at 1x, 0.5x and 2x I_T at each corner, and the ten mismatch samples at tt (whole
   circuit, schematic). Made by doc/plots.py from the same signoff run.

Limitations
-----------

The items below stand in signoff/pending, which CI prints.

- The supply rows do not count the logic itself yet. The logic runs in Verilator, and only its
  pin buffers are kit transistors, so i_active and i_powerdown wait for the routed logic netlist
  simulated in the kit's cell transistors. The analog share alone is 10.03 uA at tt, over the
  10 uA row, because centring Q takes a trimmed I_alpha/I_T of 1.44, and because the bias sinks
  of the hair cell and comparator stop only with pd, so about 1 uA feeds a detector that is
  powered down outside a search. Asleep at ff_hot the analog blocks draw 149 nA and the pin
  buffers 185 nA, so the 300 nA row is likely to miss until the logic and its pin cells sit
  behind the switched rail of aon.
- The noise stretch row is missed by a factor of five to seven.
- aon, the layout of sos, the real-number model, the OpenROAD flow of qtrim_ctrl and the faults
  that depend on them are not built yet. The logic bench runs around a behavioural section.
