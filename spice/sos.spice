* second-order section: two follower-integrators with positive feedback

.subckt sos vin vin_m v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss

* follower-integrators and feedback pair
* fb is two cells on one tail so that each runs at the fi current at the edge
xfi1 vin_m v1 v1 tail_fi1 pd en vdd vss wlr_ota
xfi2 v1 v2 v2 tail_fi2 pd en vdd vss wlr_ota
xfb1 v1 v2 v1 tail_fb pd en vdd vss wlr_ota
xfb2 v1 v2 v1 tail_fb pd en vdd vss wlr_ota

* node capacitance at 1 MHz and tt on the extracted core, input wells counted (nodes bench)
* without c1 and c2, v1 carries 505 fF and v2 388 fF: four inputs and three outputs on v1,
* three inputs, one output and the hair cell on v2, and 80 fF of wiring on v1 against 61
* c2 makes up the difference, and c1 is a single unit, so the unit is kept small: twelve
* units of 2.6 um against one leave 515 fF on each node, 0.1% apart
* the units lie in one column with c1 in the middle and the kick capacitor beside it
xc1 v1 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2a v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2b v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2c v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2d v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2e v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2f v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2g v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2h v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2i v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2j v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2k v2 vss cap_cmim w=2.6e-6 l=2.6e-6
xc2l v2 vss cap_cmim w=2.6e-6 l=2.6e-6

* power-down of the output mirrors, long devices for low leakage
xen_n en pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xen_p en pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1

* kick: 2.47 fF of about 515 fF steps v1 by vdd / 210
* the inverter drives only the kick capacitor, so it is small, slow and long against leakage
xkn kick_b kick vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xkp kick_b kick vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xck v1 kick_b cap_cmim w=1.23e-6 l=1.23e-6

* input mute, open while mute is high
* l = 0.3 um cuts the off leakage, and the on resistance stays far below 10 kOhm
xmn mute_b mute vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xmp mute_b mute vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xtn vin mute_b vin_m vss sg13_lv_nmos w=1u l=0.3u ng=1
xtp vin mute vin_m vdd sg13_lv_pmos w=2u l=0.3u ng=1

* muted input held at mid supply by a divider that runs only while muted
* a floating hold would droop by about 4 mV/us at ff 85 C, where the fi1 input
* well leaks 0.24 nA into its junctions
* matched long pMOS diodes set mid supply at 7 to 60 nA, and the l = 1 um switch keeps the off leakage low
xhs hold_top mute_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xhd1 hold_mid hold_mid hold_top vdd sg13_lv_pmos w=0.15u l=20u ng=1
xhd2 vss vss hold_mid hold_mid sg13_lv_pmos w=0.15u l=20u ng=1
xhn hold_mid mute vin_m vss sg13_lv_nmos w=1u l=0.3u ng=1
xhp hold_mid mute_b vin_m vdd sg13_lv_pmos w=2u l=0.3u ng=1

.ends sos
