* sutqtrim analog top: filter, bias, alpha DAC and oscillation detector

.subckt sutqtrim_afe vin bp_p bp_n iref code5 code4 code3 code2 code1 code0 kick mute pd trip vdd vss

* band-pass section
xsos vin vin_m bp_p bp_n kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss sos

* input wells, which the extraction of sos leaves out
xwells vin_m bp_p bp_n vss sos_wells

* bias mirrors and alpha DAC
xbias iref pd detector_pd tail_fi1 tail_fi2 bias_dac bias_hc bias_cmp vdd vss bias
xdac code5 code4 code3 code2 code1 code0 tail_fb pd bias_dac vdd vss alpha_dac

* oscillation detector on v2, powered only while a search runs (mute high),
* since it has no use outside one
* detector_pd = pd or not mute, long devices since a kit cell leaks 36 nA at ff_hot
xdet_inv_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdet_inv_p pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xdet_pa detector_pd mute vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xdet_pb detector_pd pd_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
xdet_na detector_pd mute det_mid vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xdet_nb det_mid pd_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xhair bp_n ihr detector_pd bias_hc vdd vss hair_cell
xcomp ihr trip detector_pd bias_cmp vdd vss comparator

* wire loads of the bias lines, which cross the block
xwire_fi1 tail_fi1 vss cparasitic c=15f
xwire_fi2 tail_fi2 vss cparasitic c=15f
xwire_fb tail_fb vss cparasitic c=15f
xwire_dac bias_dac vss cparasitic c=20f
xwire_hc bias_hc vss cparasitic c=20f
xwire_cmp bias_cmp vss cparasitic c=20f
xwire_ihr ihr vss cparasitic c=5f

.ends sutqtrim_afe
