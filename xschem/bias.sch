v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down} -540 -180 0 0 0.4 0.4 {layer=4}
T {pd inverter, both 0.5 um long
for low leakage, pmos twice
the nmos width} -600 0 0 0 0.2 0.2 {}
T {holds the tail line
at vdd} -270 120 0 0 0.2 0.2 {}
T {holds the iref line
at vss} -270 400 0 0 0.2 0.2 {}
T {iref diode} -40 -180 0 0 0.4 0.4 {layer=4}
T {gate line
wire load} -60 400 0 0 0.2 0.2 {}
T {strong inversion near 0.63 v
for low dibl in the mirror} 60 400 0 0 0.2 0.2 {}
T {nmos sinks} 260 -180 0 0 0.4 0.4 {layer=4}
T {0.8x by width, dac reference
of 40 units; two in series
with mndacl, four times the
area for 1% on alpha's lsb} 300 400 0 0 0.2 0.2 {}
T {0.25x by length, within
10% over corners} 500 400 0 0 0.2 0.2 {}
T {0.1x by length} 700 400 0 0 0.2 0.2 {}
T {0.8x into the tail diode,
the same devices as the dac
reference, so alpha keeps
no ratio of unlike devices} 900 400 0 0 0.2 0.2 {}
T {tail diode and pmos tails} 1100 -180 0 0 0.4 0.4 {layer=4}
T {gate line
wire load} 1080 200 0 0 0.2 0.2 {}
T {tail diode, four 4 um fingers
against each tail's five} 1200 200 0 0 0.2 0.2 {}
T {copy of the diode,
1 uA into fi1} 1400 200 0 0 0.2 0.2 {}
T {copy of the diode,
1 uA into fi2} 1600 200 0 0 0.2 0.2 {}
T {detector sinks} 260 480 0 0 0.4 0.4 {layer=4}
T {det_pd inverter, 0.5 um
long for low leakage} 100 600 0 0 0.2 0.2 {}
T {holds bias_cmp at vdd
while the detector is off,
so the comparator stops} 660 820 0 0 0.2 0.2 {}
T {sink switch, 0.5 um,
a few mV at 0.1 uA} 880 720 0 0 0.2 0.2 {}
N -160 -80 -100 -80 {lab=vdd}
N -160 380 -100 380 {lab=vss}
N -420 -80 -420 70 {lab=vdd}
N -420 100 -380 100 {lab=vdd}
N -380 -80 -380 100 {lab=vdd}
N -420 230 -420 380 {lab=vss}
N -420 200 -380 200 {lab=vss}
N -380 200 -380 380 {lab=vss}
N -420 130 -420 150 {lab=pd_n}
N -420 150 -420 170 {lab=pd_n}
N -420 150 -360 150 {lab=pd_n}
N -480 100 -460 100 {lab=pd}
N -480 100 -480 150 {lab=pd}
N -480 150 -480 200 {lab=pd}
N -480 200 -460 200 {lab=pd}
N -520 150 -480 150 {lab=pd}
N -200 -80 -200 10 {lab=vdd}
N -200 40 -160 40 {lab=vdd}
N -160 -80 -160 40 {lab=vdd}
N -200 70 -200 100 {lab=tail_gate}
N -200 330 -200 380 {lab=vss}
N -200 300 -160 300 {lab=vss}
N -160 300 -160 380 {lab=vss}
N -200 240 -200 270 {lab=iref}
N 960 380 1000 380 {lab=vss}
N -40 210 0 210 {lab=iref}
N 0 210 80 210 {lab=iref}
N 80 210 120 210 {lab=iref}
N 0 210 0 270 {lab=iref}
N 0 330 0 380 {lab=vss}
N 120 330 120 380 {lab=vss}
N 120 300 160 300 {lab=vss}
N 160 300 160 380 {lab=vss}
N 120 210 120 270 {lab=iref}
N 80 210 80 300 {lab=iref}
N 120 210 320 210 {lab=iref}
N 360 300 400 300 {lab=vss}
N 400 300 400 380 {lab=vss}
N 320 210 320 300 {lab=iref}
N 360 250 360 270 {lab=bias_dac}
N 320 210 520 210 {lab=iref}
N 560 330 560 380 {lab=vss}
N 560 300 600 300 {lab=vss}
N 600 300 600 380 {lab=vss}
N 520 210 520 300 {lab=iref}
N 560 250 560 270 {lab=bias_hc}
N 520 210 720 210 {lab=iref}
N 760 330 760 380 {lab=vss}
N 760 300 800 300 {lab=vss}
N 800 300 800 380 {lab=vss}
N 720 210 720 300 {lab=iref}
N 760 250 760 270 {lab=cmp_sink}
N 720 210 920 210 {lab=iref}
N 960 300 1000 300 {lab=vss}
N 1000 300 1000 380 {lab=vss}
N 920 210 920 300 {lab=iref}
N 960 250 960 270 {lab=tail_gate}
N 1680 -80 1700 -80 {lab=vdd}
N 1100 90 1140 90 {lab=tail_gate}
N 1140 90 1200 90 {lab=tail_gate}
N 1200 90 1240 90 {lab=tail_gate}
N 1140 90 1140 120 {lab=tail_gate}
N 1240 -80 1240 -30 {lab=vdd}
N 1240 0 1280 0 {lab=vdd}
N 1280 -80 1280 0 {lab=vdd}
N 1240 30 1240 90 {lab=tail_gate}
N 1200 0 1200 90 {lab=tail_gate}
N 1240 90 1400 90 {lab=tail_gate}
N 1440 -80 1440 -30 {lab=vdd}
N 1440 0 1480 0 {lab=vdd}
N 1480 -80 1480 0 {lab=vdd}
N 1400 0 1400 90 {lab=tail_gate}
N 1440 30 1440 60 {lab=tail_fi1}
N 1400 90 1600 90 {lab=tail_gate}
N 1640 -80 1640 -30 {lab=vdd}
N 1640 0 1680 0 {lab=vdd}
N 1680 -80 1680 0 {lab=vdd}
N 1600 0 1600 90 {lab=tail_gate}
N 1640 30 1640 60 {lab=tail_fi2}
N -540 -80 -420 -80 {lab=vdd}
N -420 -80 -380 -80 {lab=vdd}
N -540 380 -420 380 {lab=vss}
N -420 380 -380 380 {lab=vss}
N -380 -80 -200 -80 {lab=vdd}
N -200 -80 -160 -80 {lab=vdd}
N -380 380 -200 380 {lab=vss}
N -200 380 -160 380 {lab=vss}
N -40 380 0 380 {lab=vss}
N 0 380 120 380 {lab=vss}
N 120 380 160 380 {lab=vss}
N 160 380 360 380 {lab=vss}
N 360 380 400 380 {lab=vss}
N 400 380 560 380 {lab=vss}
N 560 380 600 380 {lab=vss}
N 600 380 760 380 {lab=vss}
N 760 380 800 380 {lab=vss}
N 800 380 960 380 {lab=vss}
N 1100 -80 1240 -80 {lab=vdd}
N 1240 -80 1280 -80 {lab=vdd}
N 1280 -80 1440 -80 {lab=vdd}
N 1440 -80 1480 -80 {lab=vdd}
N 1480 -80 1640 -80 {lab=vdd}
N 1640 -80 1680 -80 {lab=vdd}
N 320 590 320 560 {lab=vdd}
N 320 620 360 620 {lab=vdd}
N 360 620 360 560 {lab=vdd}
N 320 560 360 560 {lab=vdd}
N 320 740 360 740 {lab=vss}
N 320 650 320 710 {lab=det_on}
N 320 680 400 680 {lab=det_on}
N 280 620 280 740 {lab=det_pd}
N 260 680 280 680 {lab=det_pd}
N 320 770 320 800 {lab=vss}
N 360 740 360 800 {lab=vss}
N 320 800 360 800 {lab=vss}
N 760 590 760 560 {lab=vdd}
N 760 620 800 620 {lab=vdd}
N 800 620 800 560 {lab=vdd}
N 760 560 800 560 {lab=vdd}
N 760 740 800 740 {lab=vss}
N 760 650 760 710 {lab=bias_cmp}
N 760 680 820 680 {lab=bias_cmp}
N 720 620 720 740 {lab=det_on}
N 700 680 720 680 {lab=det_on}
N 760 770 760 800 {lab=cmp_sink}
C {ipin.sym} -720 150 0 0 {name=p1 lab=iref}
C {ipin.sym} -720 190 0 0 {name=p2 lab=pd}
C {ipin.sym} -720 220 0 0 {name=p10 lab=det_pd}
C {opin.sym} 1880 100 0 0 {name=p3 lab=tail_fi1}
C {opin.sym} 1880 140 0 0 {name=p4 lab=tail_fi2}
C {opin.sym} 1880 180 0 0 {name=p5 lab=bias_dac}
C {opin.sym} 1880 220 0 0 {name=p6 lab=bias_hc}
C {opin.sym} 1880 260 0 0 {name=p7 lab=bias_cmp}
C {iopin.sym} -720 250 0 0 {name=p8 lab=vdd}
C {iopin.sym} -720 290 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -540 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -540 380 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 100 0 0 {name=MPIPD l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 200 0 0 {name=MNIPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 150 0 1 {name=l3 lab=pd_n}
C {lab_pin.sym} -520 150 0 0 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 40 0 0 {name=MPPD l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 40 0 0 {name=l5 lab=pd_n}
C {lab_pin.sym} -200 100 0 1 {name=l6 lab=tail_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 300 0 0 {name=MNPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 300 0 0 {name=l7 lab=pd}
C {lab_pin.sym} -200 240 0 1 {name=l8 lab=iref}
C {lab_pin.sym} -40 380 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -40 210 0 0 {name=l10 lab=iref}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CIREF model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNREF l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=MNDAC[1:0] l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 250 0 1 {name=l11 lab=bias_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MNHC l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 250 0 1 {name=l12 lab=bias_hc}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=MNCMP l=110u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 250 0 1 {name=l13 lab=cmp_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MNTAIL[1:0] l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 1 {name=l14 lab=tail_gate}
C {lab_pin.sym} 1100 -80 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 90 0 0 {name=l16 lab=tail_gate}
C {sg13g2_pr/cap_cpara.sym} 1140 150 0 0 {name=CTAIL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 180 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=MPREF l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=MPT1 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 60 0 1 {name=l18 lab=tail_fi1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=MPT2 l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 60 0 1 {name=l19 lab=tail_fi2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=MPDET l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=MNDET l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 560 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 260 680 0 0 {name=l22 lab=det_pd}
C {lab_pin.sym} 400 680 0 1 {name=l23 lab=det_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 620 0 0 {name=MPUCMP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 740 0 0 {name=MSWCMP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 560 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 740 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l31 lab=bias_cmp}
C {lab_pin.sym} 700 680 0 0 {name=l32 lab=det_on}
C {lab_pin.sym} 760 800 0 1 {name=l33 lab=cmp_sink}
C {lab_pin.sym} 360 330 0 1 {name=l34 lab=dac_mid[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=MNDACL[1:0] l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 480 270 0 1 {name=l36 lab=dac_mid[1:0]}
C {lab_pin.sym} 480 300 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 480 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 960 330 0 1 {name=l39 lab=tail_mid[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 0 {name=MNTAILL[1:0] l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 300 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 1080 270 0 1 {name=l41 lab=tail_mid[1:0]}
C {lab_pin.sym} 1080 300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1080 330 0 1 {name=l43 lab=vss}
