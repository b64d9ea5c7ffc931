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
needs no search. A rising cal_req while pd_req is low starts a new search.

.. list-table:: Search constants
   :header-rows: 1

   * - Name
     - Value
     - Meaning
   * - C_NOM
     - 24
     - reset code, alpha = 1.48 before trim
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
     - reference current, 1.0 uA at 27 C, proportional to absolute temperature, into the pin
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

RESULTS_TABLE

PLOTS

Limitations
-----------

OPEN_ITEMS
