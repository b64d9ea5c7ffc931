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

Figures come from the signoff run of .ci/run on a clean clone of commit d214002 (`signoff run signoff/sutqtrim.toml`), at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C). Every bench that holds sos simulates its extraction (extracted core); the other blocks are simulated from their schematics. Worst is the value nearest its limit. Every row passes, and CI ends SIGNOFF OPEN because of the items in signoff/pending (below).

| Row | Limit | Worst | At | Range over the runs | Netlist |
|---|---|---|---|---|---|
| q_cal_tt, calibrated Q | 1.7 to 2.3 | 1.997 | tt | | extracted core |
| q_cal, calibrated Q at every corner | 1.7 to 2.3 | 1.932 | ss_cold | 1.932 to 2.021 | extracted core |
| q_cal_mismatch, ten fixed-seed samples | 1.7 to 2.3 | 1.767 | tt, sample 3 | 1.767 to 2.105 | extracted core |
| q_half_it, Q at 0.5x I_T from the retained code | 1.65 to 2.35 | 1.809 | ff_hot | 1.809 to 1.966 | extracted core |
| q_double_it, Q at 2x I_T from the retained code | 1.65 to 2.35 | 2.146 | ff_hot | 1.965 to 2.146 | extracted core |
| cal_time, reset release to cal_done | 300 us | 240 us | every corner | | extracted core |
| wake_settle, gain within 1 dB after pd_req falls | 10 us | 4 us | every corner | | extracted core |
| quiet_after_search, bp within 1 mV of its mean | 50 us | 10.6 us | ss_cold | 10.1 to 10.6 us | extracted core |
| i_active, vdd and vddd after calibration, routed logic counted | 10 uA | 9.570 uA | tt | | extracted core, routed logic in kit cells |
| i_powerdown, vdd and vddd asleep, clock running | 300 nA | 160.8 nA | ff_hot | | extracted core |
| fi_stability, follower-integrator phase margin | 60 deg | 86.9 deg | ff_hot | 86.9 to 87.5 deg | schematic |
| detector_stability, hair-cell loop phase margin | 45 deg | 61.2 deg | tt | 61.2 to 62.8 deg | schematic |
| model_agreement, model against transistors on calibrated Q | 10% | 9.36% | ff_hot | 0.07 to 9.36% | model, extracted core |
| logic_bench, failures around the model | 0 | 0 | | | RTL and model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 1997.77 ns, 0.14 ns | slow and fast Liberty | | routed logic |
| thd, 20 mV peak at 1 MHz (stretch) | 2% | 0.15% | tt | 0.11 to 0.15% | extracted core |
| noise, 0.2 to 5 MHz, estimated from .noise (stretch) | 300 uV rms | 2174 uV rms | ff_hot | 1582 to 2174 uV rms | extracted core, missed |

The project's own rows (block benches, aon, the retained code across temperature, the detector) all pass; doc/datasheet.rst lists every row with its worst figure, corner and margin. signoff/sos.toml, the drawn core alone, ends SIGNOFF PASS with zero DRC errors, an LVS match and its layout fault caught. Over 1000 fixed-seed mismatch draws at tt the real-number model calibrated 94.5% of parts within every Q row (`make yield`, run on commit 4df567c, before the input wells were counted and the core was redrawn; not run again since), and 5.3% ended the search with cal_err.

Open items in signoff/pending: v1 and v2 are not routed alike (116 and 75 fF of extracted wiring); the extraction gives no junction capacitance for the input wells, with which f0 at tt falls from 950 to about 800 kHz although Q still calibrates to 2.0; and the kick capacitor fault, which patches the schematic of sos that no bench simulates since the core is drawn. CI takes 35 minutes on 8 cores, over the 30 aimed at.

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
- `make crossings` runs the block benches and one calibration at the crossings of the supply, temperature and passive ranges (about 40 minutes of CPU time on two cores), and prints their table.
- `make plots` writes the datasheet's curves from a whole signoff run (needs matplotlib), and `make doc/sos_layout.png` the picture of the drawn core.

`signoff` is a tool the project needs: it is the project's sign-off, and it comes with the machine together with ngspice, xschem, Magic, KLayout, Verilator, Icarus Verilog and the OpenROAD flow. `make signoff` runs it on the whole configuration, and .ci/run runs it on every configuration in signoff/ (sutqtrim.toml for the IP, sos.toml for the drawn core alone). Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.
