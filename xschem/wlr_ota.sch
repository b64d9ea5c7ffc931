v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -680 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} -680 -110 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -180 0 0 {name=p3 lab=out}
C {iopin.sym} -680 10 0 1 {name=p4 lab=tail}
C {ipin.sym} -680 -50 0 0 {name=p5 lab=pd}
C {ipin.sym} -680 -20 0 0 {name=p6 lab=en}
C {iopin.sym} -680 40 0 1 {name=p7 lab=vdd}
C {iopin.sym} -680 70 0 1 {name=p8 lab=vss}
T {input pair} -500 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -120 0 1 {name=MA l=0.4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -120 0 0 {name=MB l=0.4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -120 -350 -120 {}
N -350 -120 -300 -120 {}
N -350 -120 -350 -80 {}
C {lab_pin.sym} -350 -80 0 1 {name=l1 sig_type=std_logic lab=vss}
N -440 -150 -440 -190 {}
N -260 -150 -260 -190 {}
N -440 -190 -350 -190 {}
N -350 -190 -260 -190 {}
N -350 -190 -350 -230 {}
C {lab_pin.sym} -350 -230 0 1 {name=l2 sig_type=std_logic lab=tail}
N -440 -90 -440 -50 {}
C {lab_pin.sym} -440 -50 0 0 {name=l3 sig_type=std_logic lab=da}
N -260 -90 -260 -50 {}
C {lab_pin.sym} -260 -50 0 1 {name=l4 sig_type=std_logic lab=db}
N -440 -120 -530 -120 {}
C {lab_pin.sym} -530 -120 0 0 {name=l5 sig_type=std_logic lab=inp}
N -260 -120 -170 -120 {}
C {lab_pin.sym} -170 -120 0 1 {name=l6 sig_type=std_logic lab=inn}
T {w/l 100 for ic 0.05 at 1 ua,} -540 -30 0 0 0.2 0.2 {}
T {10 um fingers} -540 -15 0 0 0.2 0.2 {}
T {as ma} -240 -30 0 0 0.2 0.2 {}
T {well capacitance} -500 30 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -440 120 0 0 {name=CWA model=cparasitic C=11f spiceprefix=X}
N -440 90 -440 70 {}
C {lab_pin.sym} -440 70 0 0 {name=l7 sig_type=std_logic lab=inp}
N -440 150 -440 170 {}
C {lab_pin.sym} -440 170 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -280 120 0 0 {name=CWB model=cparasitic C=11f spiceprefix=X}
N -280 90 -280 70 {}
C {lab_pin.sym} -280 70 0 0 {name=l9 sig_type=std_logic lab=inn}
N -280 150 -280 170 {}
C {lab_pin.sym} -280 170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {43 um2 well to substrate} -500 190 0 0 0.2 0.2 {}
T {as cwa} -260 190 0 0 0.2 0.2 {}
T {output mirror} 140 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 0 1 {name=P1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 0 {name=P2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -320 140 -350 {}
N 140 -350 140 -390 {}
C {lab_pin.sym} 140 -390 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 440 -320 440 -350 {}
N 440 -350 440 -390 {}
C {lab_pin.sym} 440 -390 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 180 -320 340 -320 {}
N 340 -320 400 -320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -230 0 0 {name=PSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 -290 140 -260 {}
N 140 -260 260 -260 {}
N 260 -200 340 -200 {}
N 340 -200 340 -320 {}
N 340 -320 340 -360 {}
C {lab_pin.sym} 340 -360 0 1 {name=l13 sig_type=std_logic lab=pgate}
N 220 -230 200 -230 {}
C {lab_pin.sym} 200 -230 0 0 {name=l14 sig_type=std_logic lab=pd}
N 260 -230 270 -230 {}
N 270 -230 270 -280 {}
N 270 -280 300 -280 {}
C {lab_pin.sym} 300 -280 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {w/l 24 holds ic below 0.2 at 1 ua,} 40 -460 0 0 0.2 0.2 {}
T {l 0.5 um for output resistance} 40 -445 0 0 0.2 0.2 {}
T {as p1} 480 -460 0 0 0.2 0.2 {}
T {minimum size, carries} 150 -180 0 0 0.2 0.2 {}
T {no dc current} 150 -165 0 0 0.2 0.2 {}
T {cascodes} 20 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -60 0 0 {name=N4C l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=N3C l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -260 140 -160 {}
N 140 -160 140 -90 {}
C {lab_wire.sym} 140 -160 0 0 {name=l16 sig_type=std_logic lab=pg}
N 440 -290 440 -180 {}
N 440 -180 440 -90 {}
N 440 -180 900 -180 {}
N 100 -60 70 -60 {}
C {lab_pin.sym} 70 -60 0 0 {name=l17 sig_type=std_logic lab=tail}
N 400 -60 370 -60 {}
C {lab_pin.sym} 370 -60 0 0 {name=l18 sig_type=std_logic lab=tail}
N 140 -60 230 -60 {}
C {lab_pin.sym} 230 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
N 440 -60 530 -60 {}
C {lab_pin.sym} 530 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {w/l 10 puts its source} 170 -20 0 0 0.2 0.2 {}
T {near the diode voltage} 170 -5 0 0 0.2 0.2 {}
T {as n4c} 470 -20 0 0 0.2 0.2 {}
T {input mirrors} 20 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 160 0 1 {name=N2 l=0.75u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 160 0 0 {name=N4 l=0.75u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 1 {name=N1 l=0.75u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=N3 l=0.75u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 160 0 190 {}
N 140 160 140 190 {}
N 40 160 70 160 {}
N 70 160 100 160 {}
N 0 130 0 100 {}
N 0 100 70 100 {}
N 70 100 70 160 {}
N 0 100 -40 100 {}
C {lab_pin.sym} -40 100 0 0 {name=l21 sig_type=std_logic lab=db}
N 0 190 0 230 {}
N 140 190 140 230 {}
N 0 230 70 230 {}
N 70 230 140 230 {}
N 70 230 70 260 {}
C {lab_pin.sym} 70 260 0 1 {name=l22 sig_type=std_logic lab=vss}
N 300 160 300 190 {}
N 440 160 440 190 {}
N 340 160 370 160 {}
N 370 160 400 160 {}
N 300 130 300 100 {}
N 300 100 370 100 {}
N 370 100 370 160 {}
N 300 100 260 100 {}
C {lab_pin.sym} 260 100 0 0 {name=l23 sig_type=std_logic lab=da}
N 300 190 300 230 {}
N 440 190 440 230 {}
N 300 230 370 230 {}
N 370 230 440 230 {}
N 370 230 370 260 {}
C {lab_pin.sym} 370 260 0 1 {name=l24 sig_type=std_logic lab=vss}
N 140 -30 140 40 {}
N 140 40 140 130 {}
C {lab_wire.sym} 140 40 0 0 {name=l25 sig_type=std_logic lab=sb}
N 440 -30 440 40 {}
N 440 40 440 130 {}
C {lab_wire.sym} 440 40 0 0 {name=l26 sig_type=std_logic lab=sa}
T {w/l 12 for ic 0.1 at 1 ua,} -60 280 0 0 0.2 0.2 {}
T {6.75 um2, between matching and lag} -60 295 0 0 0.2 0.2 {}
T {as n2} 130 280 0 0 0.2 0.2 {}
T {as n2} 260 280 0 0 0.2 0.2 {}
T {as n2} 430 280 0 0 0.2 0.2 {}
T {power-down} 660 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 0 {name=PEN l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -320 700 -350 {}
N 700 -350 700 -390 {}
C {lab_pin.sym} 700 -390 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 700 -290 700 -260 {}
C {lab_pin.sym} 700 -260 0 1 {name=l28 sig_type=std_logic lab=pgate}
N 660 -320 640 -320 {}
C {lab_pin.sym} 640 -320 0 0 {name=l29 sig_type=std_logic lab=en}
T {l 1 um against off} 660 -460 0 0 0.2 0.2 {}
T {leakage of pgate} 660 -445 0 0 0.2 0.2 {}
