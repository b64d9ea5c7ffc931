# sutqtrim

sutqtrim is a self-trimming second-order band-pass section for a 1 MHz intermediate frequency, on IHP SG13G2 at 1.2 V. It is meant for the duty-cycled wake-up receiver of a low-power radio. Its Q is calibrated to 2.0 at power-on by the Q-offset correction loop of Sarpeshkar, Lyon and Mead (Nonvolatile Correction of Q-Offsets and Instabilities in Cochlear Filters, sections 2 and 3): a binary search raises the positive feedback alpha until the section oscillates, then backs off a fixed number of codes. The code is held through power-down in an always-on register and reused at every wake-up.

Every analog block runs on sg13_lv MOS in subthreshold with cap_cmim capacitors. The search logic is synthesisable SystemVerilog on a switched rail that the always-on cell aon turns off in power-down. It runs inside the transistor simulation through ngspice's d_cosim and Verilator, and goes through the kit's stock OpenROAD flow. The filter core sos is drawn in Magic, and every bench that holds it simulates its extraction together with a stand-in for the junctions of its input wells, which the extraction leaves out.

```
 source --10k-- vin --mute--> FI1 --v1--> FI2 --v2          bp = v1 - v2 (bp_p = v1, bp_n = v2)
                               ^    C1  |        C2 |
                               +-- FB <-+-----------+        FB = two wlr_ota, tail = I_alpha
                        kick --||-- v1
 v2 --> hair_cell --I_hr--> comparator (I_hr against k I_T) --trip--> qtrim_ctrl (on vddd_sw)
 qtrim_ctrl --trial code, busy, store, kick, mute, sleep--> aon --code, kick, mute, pd--> analog
 aon: retained code, sleep latch, rail header vddd -> vddd_sw, reset hold, isolation
 iref (bench, PTAT) --> bias --> I_T to FI1, FI2, alpha_dac, hair_cell, comparator
```

The transfer function is bp/vin = tau s / (tau^2 s^2 + (2 - alpha) tau s + 1) with tau = C V_L / I_T and alpha = I_alpha / I_T. Because alpha is a ratio of currents through identical transconductors, the trimmed Q holds at every corner and at any I_T.

## Results

Figures come from the signoff run of .ci/run on a clean clone of commit 06bf1e4, at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C), and over ten fixed-seed mismatch samples at tt. Every bench that holds sos simulates its extraction with the stand-in of its input wells (extracted core); the other blocks are simulated from their schematics. CI ended SIGNOFF OPEN: every row once met passes, and the open items below are listed in signoff/pending. signoff/sos.toml ends SIGNOFF PASS.

| Row | Limit | Worst | At | Range over the runs |
|---|---|---|---|---|
| q_cal_tt | 1.7 to 2.3 | 2.123 | tt | |
| q_cal | 1.7 to 2.3 | 2.123 | tt | 2.098 to 2.123 |
| q_cal_mismatch | 1.7 to 2.3 | 2.170 | tt, sample 3 | 1.892 to 2.170 |
| q_half_it | 1.65 to 2.35 | 2.112 | tt | 2.010 to 2.112 |
| q_double_it | 1.65 to 2.35 | 2.235 | ff_hot | 2.122 to 2.235 |
| cal_time | 300 us | 240 us | every corner | |
| i_active | 10 uA | 9.530 uA | tt | |
| i_powerdown | 300 nA | 165.2 nA | ff_hot | |
| model_agreement | 10% | 4.30% | ff_hot | 1.50 to 4.30% |
| sos_node_match (project) | 1% | 0.09% | tt | |
| f0_tt (project, open) | 1000 to 1080 kHz | 733 kHz | tt | |
| sos_mim_share (project, open) | at least 0.5 | 0.020 | tt | |
| thd (stretch, 1 MHz tone) | 2% | 0.16% | ff_hot | |
| noise (stretch, missed) | 300 uV rms | 1897 uV rms | ff_hot | 1380 to 1897 |

doc/datasheet.rst lists the operating point, the centre frequency over the corners and the law of f0 against I_T and temperature. With the input wells counted the section's f0 is 733 kHz at tt (612 kHz at ss_cold, 840 kHz at ff_hot), so a 1 MHz IF sits on its upper skirt. The well-input cell's 436 mV linear range lets a node hold only 352 fF at 1 uA, and v1 carries about 505 fF of devices, wiring and wells. The design notes (Node budget) record the attempts on the cell and the one that reaches 1 MHz within the supply row (an output mirror gain of 3 at 0.5 uA), which is not built. Over 1000 fixed-seed mismatch draws at tt the real-number model calibrated 94.5% of parts within every Q row (`make yield`, run on commit 4df567c, before the input wells were counted and the core was redrawn; not run again since), and 5.3% ended the search with cal_err.

Outside CI, `make mismatch` calibrates 40 mismatch samples of another draw at tt, and three of them trim outside 1.7 to 2.3 (Q 1.666 to 2.305 on commit 06bf1e4, extracted core, doc/verification.rst).

Open items in signoff/pending: f0_tt and sos_mim_share (above), the wells counted by a stand-in because the extraction gives none (tool), the noise stretch row, and the second mismatch draw of `make mismatch`. CI took 2182 s on 8 cores in that run, over the 30 minutes aimed at.

## Blocks

| block | file | content |
|---|---|---|
| wlr_ota | xschem/wlr_ota.sch | well-input wide-linear-range OTA, tail sourced into `tail` |
| sos | spice/sos.spice, layout/sos.tcl | FI1, FI2, FB, C1, C2, kick capacitor, input mute; drawn in Magic, input pairs in common centroid (BAAB over separate wells, dummy wells at both ends), C1 and C2 in one column of 2.6 um units; the script also writes the stand-in for the input wells |
| hair_cell | xschem/hair_cell.sch | gain stage, follower with rectifiers, mirrored rectifier current |
| comparator | xschem/comparator.sch | I_hr against I_th on an integrating node, level output `trip` |
| alpha_dac | xschem/alpha_dac.sch | I_alpha = I_T (1.00 + 0.02 code), gate-switched units |
| bias | xschem/bias.sch | mirrors of iref, every line held at a rail in power-down |
| aon | xschem/aon.sch | always-on: pin receivers, sleep latch, rail header, reset hold, isolation, retained register, code mux |
| sutqtrim_afe, sutqtrim | spice/sutqtrim_afe.spice, spice/sutqtrim.spice | analog top, and the analog top with aon |
| qtrim_ctrl | rtl/qtrim_ctrl.sv | search, back-off, store strobe and sleep request, with the kit's clock gate |
| qtrim_cosim | rtl/qtrim_cosim.sv | one input and one output vector for d_cosim |
| model | model/ | real-number model of the section and detector around the same qtrim_ctrl, for Icarus |

The leaf schematics are the source of those cells, drawn and edited in xschem, with the reason for each size beside each device; `make netlists` writes their netlists into build/ with xschem's own netlister. `make layout` draws sos from layout/sos.tcl into build/layout, and `make flow` runs the kit's stock OpenROAD flow on qtrim_ctrl (flow/run.sh) and leaves the routed netlist in the kit's cells in build/flow. doc/ holds the datasheet, the verification plan with CI's run time, the design review and the design notes.

## Use

Two commands set up a fresh machine of this kind and run the work. The first builds the netlists, the layout, the co-simulation library and the routed logic, and runs the power-on calibration of the whole circuit at the typical corner (about 12 minutes, most of it the calibration and the routed logic's idle deck); the second runs the tests of the project's measurement code.

    make cal
    make test

Outside CI:
- `make yield` runs the real-number model over 1000 fixed-seed mismatch draws at tt, with spreads from ten mismatch samples of the block benches (about 50 minutes on two cores, with the model bench at tt), and leaves build/yield/result.txt.
- `make mismatch` runs the power-on calibration at tt over 40 mismatch samples of a draw other than CI's (about 40 minutes on 8 cores), and prints its table; its row is listed in signoff/pending (doc/verification.rst).
- `make crossings` runs the block benches and one calibration at the crossings of the supply, temperature and passive ranges (about 40 minutes of CPU time on two cores), and prints their table.
- `make plots` writes the datasheet's curves from a whole signoff run (needs matplotlib), and `make doc/sos_layout.png` the picture of the drawn core.

`signoff` is a tool the project needs: it is the project's sign-off, and it comes with the machine together with ngspice, xschem, Magic, KLayout, Verilator, Icarus Verilog and the OpenROAD flow. `make signoff` runs it on the whole configuration, and .ci/run runs it on every configuration in signoff/ (sutqtrim.toml for the IP, sos.toml for the drawn core alone). Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
