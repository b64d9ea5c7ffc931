# sutqtrim

sutqtrim is a self-trimming second-order band-pass section for a 1 MHz intermediate frequency, on IHP SG13G2 at 1.2 V. It is meant for the duty-cycled wake-up receiver of a low-power radio. Its Q is calibrated to 2.0 at power-on by the Q-offset correction loop of Sarpeshkar, Lyon and Mead (Nonvolatile Correction of Q-Offsets and Instabilities in Cochlear Filters, sections 2 and 3): a binary search raises the positive feedback alpha until the section oscillates, then backs off a fixed number of codes. The code is held through power-down and reused at every wake-up.

Every analog block runs on sg13_lv MOS in subthreshold with cap_cmim capacitors, and the search logic is synthesisable SystemVerilog that runs inside the transistor simulation through ngspice's d_cosim and Verilator.

```
 source --10k-- vin --mute--> FI1 --v1--> FI2 --v2          bp = v1 - v2 (bp_p = v1, bp_n = v2)
                               ^    C1  |        C2 |
                               +-- FB <-+-----------+        FB = two wlr_ota, tail = I_alpha
                        kick --||-- v1
 v2 --> hair_cell --I_hr--> comparator (I_hr against k I_T) --trip--> qtrim_ctrl
 qtrim_ctrl --code--> alpha_dac --I_alpha--> FB tail;  qtrim_ctrl --kick, mute, pd--> analog
 iref (bench, PTAT) --> bias --> I_T to FI1, FI2, alpha_dac, hair_cell, comparator
```

The transfer function is bp/vin = tau s / (tau^2 s^2 + (2 - alpha) tau s + 1) with tau = C V_L / I_T and alpha = I_alpha / I_T. Because alpha is a ratio of currents through identical transconductors, the trimmed Q holds at every corner and at any I_T.

## Results

RESULTS_TABLE

## Blocks

| block | file | content |
|---|---|---|
| wlr_ota | xschem/wlr_ota.sch | well-input wide-linear-range OTA, tail sourced into `tail` |
| sos | spice/sos.spice | FI1, FI2, FB, C1, C2, kick capacitor, input mute |
| hair_cell | xschem/hair_cell.sch | gain stage, follower with rectifiers, mirrored rectifier current |
| comparator | xschem/comparator.sch | I_hr against I_th on an integrating node, level output `trip` |
| alpha_dac | xschem/alpha_dac.sch | I_alpha = I_T (1.00 + 0.02 code), gate-switched units |
| bias | xschem/bias.sch | mirrors of iref, every line held at a rail in power-down |
| sutqtrim_afe | spice/sutqtrim_afe.spice | analog top |
| qtrim_ctrl | rtl/qtrim_ctrl.sv | search, back-off, code register, clock gate |
| qtrim_cosim | rtl/qtrim_cosim.sv | one input and one output vector for d_cosim |

The leaf schematics are generated from the device tables in xschem/gen/, which carry the reason for each size. The datasheet is doc/datasheet.rst.

## Use

Two commands set up a fresh machine of this kind and run the work. The first builds the netlists and the co-simulation library and runs the power-on calibration of the whole circuit at the typical corner; the second runs the tests of the project's measurement code.

    make cal
    make test

`signoff` is a tool the project needs: it is the project's sign-off, and it comes with the machine together with ngspice, xschem, Verilator and Icarus Verilog. `make signoff` runs it on the whole configuration, as CI does in `.ci/run`. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
