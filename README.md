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

All figures come from the schematic netlists (no layout exists yet), in the signoff run of .ci/run on a clean clone of commit 15441c4 (`signoff run signoff/sutqtrim.toml`). Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C). Worst is the value nearest its limit.

| Row | Limit | Worst | At | Range over the runs | Status |
|---|---|---|---|---|---|
| q_cal_tt, calibrated Q | 1.7 to 2.3 | 2.041 | tt | | met |
| q_cal, calibrated Q at every corner | 1.7 to 2.3 | 2.130 | ff_hot | 1.939 to 2.130 | met |
| q_cal_mismatch, ten fixed-seed samples | 1.7 to 2.3 | 1.809 | tt, sample 6 | 1.809 to 2.132 | met |
| q_half_it, Q at 0.5x I_T from the retained code | 1.65 to 2.35 | 1.919 | ss_cold | 1.919 to 2.012 | met |
| q_double_it, Q at 2x I_T from the retained code | 1.65 to 2.35 | 2.268 | ff_hot | 1.977 to 2.268 | met |
| cal_time, reset release to cal_done | 300 us | 236 us | every corner | | met |
| wake_settle, gain within 1 dB after pd_req falls | 10 us | 4 us | tt, ff_hot | 3 to 4 us | met |
| quiet_after_search, bp within 1 mV of its mean | 50 us | 2.4 us | ss_cold | 1.7 to 2.4 us | met |
| i_active, supply current after calibration | 10 uA | 10.03 uA analog | tt | | open: logic share not counted |
| i_powerdown, supply current asleep | 300 nA | 149 nA analog, 185 nA logic pin buffers | ff_hot | | open: logic share not counted |
| fi_stability, follower-integrator phase margin | 60 deg | 86.9 deg | ff_hot | 86.9 to 87.5 deg | met |
| detector_stability, hair-cell loop phase margin | 45 deg | 61.2 deg | tt | 61.2 to 62.8 deg | met |
| thd, 20 mV peak at 1 MHz (stretch) | 2% | 0.21% | tt | 0.14 to 0.21% | met |
| noise, 0.2 to 5 MHz, estimated from .noise (stretch) | 300 uV rms | 2237 uV rms | ff_hot | 1617 to 2237 uV rms | missed |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | | met |
| logic_bench, failures of the self-checking logic bench | 0 | 0 | | | met, around a behavioural section |
| model_agreement and the flow rows | | | | | not built |

The project's own rows in the same run:

| Row | Limit | Worst | At | Range |
|---|---|---|---|---|
| q_retained_warming, code found at -20 C and 1.08 V, Q at 85 C and 1.32 V | 1.7 to 2.3 | 2.053 | ss_cold | 2.004 to 2.053 |
| q_retained_cooling, code found at 85 C and 1.32 V, Q at -20 C and 1.08 V | 1.7 to 2.3 | 1.906 | ss_cold | 1.906 to 2.016 |
| pd_held_in_search, pd while pd_req rises during a search | 0.1 V | 16 uV | ff_hot | |
| edge_over_it, spread of the edge over 0.5x to 2x I_T | 0.03 | 0.022 | ff_hot | 0.016 to 0.022 |
| detector_ready, delay that power-up adds to a decision | 16 us | 4.1 us | ss_cold | 2.0 to 4.1 us |
| detector_wake_quiet, trip after power-up with no ring | 0.3 V | 0.2 mV | ff_hot | |
| detector_clipped, codes 56, 60, 63 reading quiet | 0 | 0 | every corner | |
| detector_quiet, largest ring that never trips | 12 mV | 20 mV | every corner | |
| detector_release, trip falling after the ring stops | 3 us | 2.52 us | ss_cold | 1.33 to 2.52 us |
| dac_settle, gate line after a code step | 2 us | 0.82 us | ss_cold | 0.81 to 0.82 us |
| dac_monotonic, smallest step less one LSB | -0.5 LSB | -0.027 LSB | ff_hot | |
| bias_wake, bias restart after pd falls | 2 us | 1.00 us | ff_hot | 0.82 to 1.00 us |

The trimmed code is 22 at tt (edge 50), 21 at ss_cold and 24 at ff_hot, and Q before trim (code 22) is 2.09 at tt. Calibration takes 59 clock cycles at every corner. The five crossings of the ranges (doc/verification.rst) give a calibrated Q of 1.98 to 2.18. The datasheet (doc/datasheet.rst) has the block figures and the plots.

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

The leaf schematics are the source of those cells, drawn and edited in xschem, with the reason for each size beside each device; `make netlists` writes their netlists into build/ with xschem's own netlister. doc/ holds the datasheet, the verification plan with CI's run time, the design review and the design notes.

## Use

Two commands set up a fresh machine of this kind and run the work. The first builds the netlists and the co-simulation library and runs the power-on calibration of the whole circuit at the typical corner; the second runs the tests of the project's measurement code.

    make cal
    make test

`make crossings` runs the block benches and one calibration at the crossings of the supply, temperature and passive ranges, outside CI (about 40 minutes of CPU time on two cores), and prints their table.

`signoff` is a tool the project needs: it is the project's sign-off, and it comes with the machine together with ngspice, xschem, Verilator and Icarus Verilog. `make signoff` runs it on the whole configuration, as CI does in `.ci/run`. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
