v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -60 -460 0 0 0.4 0.4 {}
T {diode, 62 nA} 70 -326 0 0 0.2 0.2 {}
T {diode, 62 nA} 310 -326 0 0 0.2 0.2 {}
T {diode, 62 nA} 550 -326 0 0 0.2 0.2 {}
T {diode, 62 nA} 790 -326 0 0 0.2 0.2 {}
T {tail, 62 nA} 70 -86 0 0 0.2 0.2 {}
T {tail, 62 nA} 310 -86 0 0 0.2 0.2 {}
T {tail, 62 nA} 550 -86 0 0 0.2 0.2 {}
T {tail, 62 nA} 70 154 0 0 0.2 0.2 {}
T {tail, 62 nA} 310 154 0 0 0.2 0.2 {}
T {tail, 62 nA} 550 154 0 0 0.2 0.2 {}
T {six tail units give 0.375 uA, 3 MHz in closed loop} -40 330 0 0 0.25 0.25 {}
T {gain stage} 1140 -460 0 0 0.4 0.4 {}
T {small gate, 2.5 fF on v2} 1270 -26 0 0 0.2 0.2 {}
T {pairs with Mg1} 1630 -26 0 0 0.2 0.2 {}
T {mirror load, 2u for output resistance} 1270 214 0 0 0.2 0.2 {}
T {mirror load, 2u for output resistance} 1630 214 0 0 0.2 0.2 {}
T {feedback, 15 fF} 1950 -10 0 0 0.2 0.2 {}
T {150 fF, gain near 8 at 1 MHz with Cf} 1950 230 0 0 0.2 0.2 {}
T {clamps x to in, off once the loop holds x} 2350 -26 0 0 0.2 0.2 {}
T {clamp, other polarity} 2350 214 0 0 0.2 0.2 {}
T {dc servo} 3040 -460 0 0 0.4 0.4 {}
T {about 1.3 nA, servo corner near 100 kHz} 3350 -326 0 0 0.2 0.2 {}
T {servo pair} 3170 -26 0 0 0.2 0.2 {}
T {servo pair} 3530 -26 0 0 0.2 0.2 {}
T {long, leaks far below the servo current} 3170 214 0 0 0.2 0.2 {}
T {matches Ms3} 3530 214 0 0 0.2 0.2 {}
T {start-up reset} 4140 -460 0 0 0.4 0.4 {}
T {the first inverter runs from pdb, so nothing leaks through it in power-down} 4760 560 0 0 0.25 0.25 {}
T {about 15 nA charges Carm} 4270 -326 0 0 0.2 0.2 {}
T {75 fF, reset held about 3 us} 4390 50 0 0 0.2 0.2 {}
T {clears arm in power-down} 4270 214 0 0 0.2 0.2 {}
T {long, arm ramps slowly} 4630 -86 0 0 0.2 0.2 {}
T {long, arm ramps slowly} 4630 154 0 0 0.2 0.2 {}
T {small, drives two gates} 4990 -86 0 0 0.2 0.2 {}
T {long, off with rstb high in power-down} 4990 154 0 0 0.2 0.2 {}
T {holds rst low while pdb is off} 4630 394 0 0 0.2 0.2 {}
T {shorts out to x in reset, small charge} 5350 -86 0 0 0.2 0.2 {}
T {pairs with Mzn at mid supply} 5350 154 0 0 0.2 0.2 {}
T {holds the I_hr mirror off while reset} 5710 -86 0 0 0.2 0.2 {}
T {follower amplifier} 540 840 0 0 0.4 0.4 {}
T {62 nA, sets the crossover with Ca} 850 974 0 0 0.2 0.2 {}
T {well input for a wide input range} 670 1274 0 0 0.2 0.2 {}
T {well input, inverting, on C_hr} 1030 1274 0 0 0.2 0.2 {}
T {pair load, short for a fast mirror} 670 1514 0 0 0.2 0.2 {}
T {pair load, short for a fast mirror} 1030 1514 0 0 0.2 0.2 {}
T {output mirror, 31 nA} 1390 1274 0 0 0.2 0.2 {}
T {matches Mdb} 1390 1514 0 0 0.2 0.2 {}
T {output pull-up} 1750 1274 0 0 0.2 0.2 {}
T {output pull-down, matches Mda} 1750 1514 0 0 0.2 0.2 {}
T {30 fF, crossover below the rectifier pole} 1910 1530 0 0 0.2 0.2 {}
T {level shift} 2240 840 0 0 0.4 0.4 {}
T {about 15 nA of level-shift current} 2370 974 0 0 0.2 0.2 {}
T {level-shift mirror, long against leakage} 2370 1514 0 0 0.2 0.2 {}
T {5x the W/L of Mn} 2730 1214 0 0 0.2 0.2 {}
T {5x the W/L of Mp, about 3 nA standing} 2730 1354 0 0 0.2 0.2 {}
T {level-shift sink} 2730 1574 0 0 0.2 0.2 {}
T {rectifiers and output mirror} 3040 840 0 0 0.4 0.4 {}
T {rectified current mirror, 1:1} 3170 974 0 0 0.2 0.2 {}
T {sources I_hr} 3530 974 0 0 0.2 0.2 {}
T {charging rectifier, current mirrored out} 3170 1274 0 0 0.2 0.2 {}
T {discharging rectifier, own well} 3170 1474 0 0 0.2 0.2 {}
T {C_hr, 100 fF} 3490 1490 0 0 0.2 0.2 {}
T {power-down} 4240 840 0 0 0.4 0.4 {}
T {pd inverter, minimum} 4370 1214 0 0 0.2 0.2 {}
T {pd inverter, long against leakage} 4370 1454 0 0 0.2 0.2 {}
T {output mirror off, saves 6 nA at ff_hot} 4730 1214 0 0 0.2 0.2 {}
T {holds the rectifiers off} 4730 1454 0 0 0.2 0.2 {}
T {wire loads} 5140 840 0 0 0.4 0.4 {}
T {out wire} 5230 1290 0 0 0.2 0.2 {}
T {hr wire} 5230 1530 0 0 0.2 0.2 {}
N -400 0 -300 0 {lab=in}
N -400 80 -300 80 {lab=pd}
N -400 160 -300 160 {lab=bias}
N -400 240 -300 240 {lab=vdd}
N -400 320 -300 320 {lab=vss}
N -20 -300 -20 -250 {lab=bias}
N -20 -250 20 -250 {lab=bias}
N 20 -270 20 -250 {lab=bias}
N 220 -300 220 -250 {lab=bias}
N 220 -250 260 -250 {lab=bias}
N 260 -270 260 -250 {lab=bias}
N 20 -250 220 -250 {lab=bias}
N 460 -300 460 -250 {lab=bias}
N 460 -250 500 -250 {lab=bias}
N 500 -270 500 -250 {lab=bias}
N 260 -250 460 -250 {lab=bias}
N 700 -300 700 -250 {lab=bias}
N 700 -250 740 -250 {lab=bias}
N 740 -270 740 -250 {lab=bias}
N 500 -250 700 -250 {lab=bias}
N -20 -130 -20 110 {lab=bias}
N 220 -130 220 -60 {lab=bias}
N -20 -130 220 -130 {lab=bias}
N 460 -130 460 -60 {lab=bias}
N 220 -130 460 -130 {lab=bias}
N -20 -250 -20 -130 {lab=bias}
N -20 110 -20 180 {lab=bias}
N 220 110 220 180 {lab=bias}
N -20 110 220 110 {lab=bias}
N 460 110 460 180 {lab=bias}
N 220 110 460 110 {lab=bias}
N 1220 -80 1220 -30 {lab=sg}
N 1220 -80 1580 -80 {lab=sg}
N 1580 -80 1580 -30 {lab=sg}
N 1220 30 1220 190 {lab=n1}
N 1180 190 1180 240 {lab=n1}
N 1180 190 1220 190 {lab=n1}
N 1220 190 1220 210 {lab=n1}
N 1220 190 1540 190 {lab=n1}
N 1540 190 1540 240 {lab=n1}
N 1580 30 1580 210 {lab=out}
N 1920 30 1920 210 {lab=x}
N 2260 -50 2260 0 {lab=x}
N 2260 -50 2300 -50 {lab=x}
N 2300 -50 2300 -30 {lab=x}
N 2260 190 2260 240 {lab=in}
N 2260 190 2300 190 {lab=in}
N 2300 190 2300 210 {lab=in}
N 3120 -80 3120 -30 {lab=ss}
N 3120 -80 3300 -80 {lab=ss}
N 3300 -80 3480 -80 {lab=ss}
N 3480 -80 3480 -30 {lab=ss}
N 3300 -270 3300 -80 {lab=ss}
N 3120 30 3120 190 {lab=s1}
N 3080 190 3080 240 {lab=s1}
N 3080 190 3120 190 {lab=s1}
N 3120 190 3120 210 {lab=s1}
N 3120 190 3440 190 {lab=s1}
N 3440 190 3440 240 {lab=s1}
N 3480 60 3480 210 {lab=x}
N 3440 0 3440 60 {lab=x}
N 3440 60 3480 60 {lab=x}
N 4220 -270 4220 -20 {lab=arm}
N 4220 -20 4220 210 {lab=arm}
N 4220 -20 4360 -20 {lab=arm}
N 4360 -20 4360 30 {lab=arm}
N 4580 -30 4580 150 {lab=rst}
N 4540 -60 4540 180 {lab=arm}
N 4940 -30 4940 150 {lab=rstb}
N 4900 -60 4900 180 {lab=rst}
N 5300 -140 5300 -90 {lab=out}
N 5300 -140 5380 -140 {lab=out}
N 5380 -140 5380 240 {lab=out}
N 5300 240 5380 240 {lab=out}
N 5300 210 5300 240 {lab=out}
N 5300 -30 5300 150 {lab=x}
N 620 1220 620 1270 {lab=sh}
N 620 1220 800 1220 {lab=sh}
N 800 1220 980 1220 {lab=sh}
N 980 1220 980 1270 {lab=sh}
N 800 1030 800 1220 {lab=sh}
N 620 1330 620 1490 {lab=da}
N 580 1490 580 1540 {lab=da}
N 580 1490 620 1490 {lab=da}
N 620 1490 620 1510 {lab=da}
N 980 1330 980 1490 {lab=db}
N 940 1490 940 1540 {lab=db}
N 940 1490 980 1490 {lab=db}
N 980 1490 980 1510 {lab=db}
N 1340 1350 1340 1510 {lab=pc}
N 1300 1300 1300 1350 {lab=pc}
N 1300 1350 1340 1350 {lab=pc}
N 1340 1330 1340 1350 {lab=pc}
N 1700 1330 1700 1420 {lab=va}
N 1700 1420 1700 1510 {lab=va}
N 1700 1420 1880 1420 {lab=va}
N 1880 1420 1880 1510 {lab=va}
N 2320 1030 2320 1490 {lab=nb}
N 2280 1490 2280 1540 {lab=nb}
N 2280 1490 2320 1490 {lab=nb}
N 2320 1490 2320 1510 {lab=nb}
N 2680 1270 2680 1350 {lab=m}
N 2680 1410 2680 1500 {lab=vb}
N 2680 1500 2680 1570 {lab=vb}
N 2640 1380 2640 1500 {lab=vb}
N 2640 1500 2680 1500 {lab=vb}
N 3080 1000 3080 1050 {lab=rd}
N 3080 1050 3120 1050 {lab=rd}
N 3120 1030 3120 1050 {lab=rd}
N 3120 1050 3440 1050 {lab=rd}
N 3440 1000 3440 1050 {lab=rd}
N 3480 1030 3480 1100 {lab=ihr}
N 3480 1100 4020 1100 {lab=ihr}
N 3120 1050 3120 1270 {lab=rd}
N 3120 1330 3120 1400 {lab=hr}
N 3120 1400 3120 1470 {lab=hr}
N 3120 1500 3160 1500 {lab=hr}
N 3160 1400 3160 1500 {lab=hr}
N 3120 1400 3160 1400 {lab=hr}
N 3160 1400 3460 1400 {lab=hr}
N 3460 1400 3460 1470 {lab=hr}
N 4320 1270 4320 1450 {lab=pdb}
N 4280 1240 4280 1480 {lab=pd}
N 5700 1100 5800 1100 {lab=ihr}
N 3480 30 3480 60 {lab=x}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {lab_pin.sym} -300 0 0 1 {name=l1 sig_type=std_logic lab=in}
C {opin.sym} 5800 1100 0 0 {name=p2 lab=ihr}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {lab_pin.sym} -300 80 0 1 {name=l2 sig_type=std_logic lab=pd}
C {ipin.sym} -400 160 0 0 {name=p4 lab=bias}
C {lab_pin.sym} -300 160 0 1 {name=l3 sig_type=std_logic lab=bias}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -300 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -300 320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mb1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=Mb2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=Mb3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=Mb4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mgt1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=Mgt2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -60 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -30 0 1 {name=l19 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=Mgt3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -60 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -30 0 1 {name=l22 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=Mgt4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=Mgt5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 210 0 1 {name=l28 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 180 0 0 {name=Mgt6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 210 0 1 {name=l31 sig_type=std_logic lab=sg}
C {lab_pin.sym} 740 -250 0 1 {name=l32 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mg1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=Mg2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 0 0 1 {name=l36 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1580 -80 0 1 {name=l37 sig_type=std_logic lab=sg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=Mg3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=Mg4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 240 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 190 0 1 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 120 0 1 {name=l43 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=Cf model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l44 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1920 240 0 0 {name=Cg model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 120 0 1 {name=l46 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=Mc1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l47 sig_type=std_logic lab=in}
C {lab_pin.sym} 2300 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 -50 0 1 {name=l49 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 240 0 0 {name=Mc2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 270 0 1 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 2300 240 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 190 0 1 {name=l52 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -300 0 0 {name=Mst l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -300 0 0 {name=l53 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3300 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=Ms1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 0 0 0 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 3120 0 0 1 {name=l57 sig_type=std_logic lab=ss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 0 0 0 {name=Ms2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 1 {name=l58 sig_type=std_logic lab=ss}
C {lab_pin.sym} 3300 -80 0 1 {name=l59 sig_type=std_logic lab=ss}
C {lab_pin.sym} 3440 190 0 1 {name=l60 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 240 0 0 {name=Ms3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 240 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 240 0 0 {name=Ms4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 270 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 240 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 120 0 1 {name=l65 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=Mas l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l66 sig_type=std_logic lab=bias}
C {lab_pin.sym} 4220 -330 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4360 60 0 0 {name=Carm model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4360 90 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 240 0 0 {name=Mac l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 240 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4220 270 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -20 0 0 {name=l73 sig_type=std_logic lab=arm}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -60 0 0 {name=Mi1p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -90 0 1 {name=l74 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 4580 -60 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 180 0 0 {name=Mi1n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 180 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 60 0 0 {name=l78 sig_type=std_logic lab=arm}
C {lab_pin.sym} 4580 60 0 1 {name=l79 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -60 0 0 {name=Mi2p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -90 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 -60 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 180 0 0 {name=Mi2n l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 210 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4940 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 60 0 0 {name=l84 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4940 60 0 1 {name=l85 sig_type=std_logic lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 420 0 0 {name=Mrc l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 390 0 1 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4540 420 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4580 450 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 420 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 -60 0 0 {name=Mzn l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 -60 0 0 {name=l90 sig_type=std_logic lab=rst}
C {lab_pin.sym} 5300 -60 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 180 0 0 {name=Mzp l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 180 0 0 {name=l92 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 5300 180 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 60 0 1 {name=l94 sig_type=std_logic lab=out}
C {lab_pin.sym} 5300 60 0 0 {name=l95 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 -60 0 0 {name=Mru l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -60 0 0 {name=l96 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 5660 -90 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5660 -60 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5660 -30 0 1 {name=l99 sig_type=std_logic lab=rd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=Mht l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l100 sig_type=std_logic lab=bias}
C {lab_pin.sym} 800 970 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1000 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mha l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l104 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=Mhb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1300 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l106 sig_type=std_logic lab=hr}
C {lab_pin.sym} 800 1220 0 1 {name=l107 sig_type=std_logic lab=sh}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=Mda l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1540 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=Mdb l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1540 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1410 0 1 {name=l112 sig_type=std_logic lab=da}
C {lab_pin.sym} 980 1410 0 1 {name=l113 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1300 0 0 {name=Mpc l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1270 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1300 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1540 0 0 {name=Mdc l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1540 0 0 {name=l116 sig_type=std_logic lab=db}
C {lab_pin.sym} 1340 1570 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1540 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1350 0 1 {name=l119 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=Mpo l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1300 0 0 {name=l120 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1700 1270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1540 0 0 {name=Mno l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1540 0 0 {name=l123 sig_type=std_logic lab=da}
C {lab_pin.sym} 1700 1570 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1540 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1420 0 1 {name=l126 sig_type=std_logic lab=va}
C {sg13g2_pr/cap_cmim.sym} 1880 1540 0 0 {name=Ca model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1570 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=Mnbp l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1000 0 0 {name=l128 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2320 970 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1000 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1540 0 0 {name=Mnb l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1540 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1360 0 1 {name=l133 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1240 0 0 {name=Mls l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1240 0 0 {name=l134 sig_type=std_logic lab=va}
C {lab_pin.sym} 2680 1210 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1240 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1380 0 0 {name=Mlp l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1380 0 1 {name=l137 sig_type=std_logic lab=m}
C {lab_pin.sym} 2680 1310 0 1 {name=l138 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1600 0 0 {name=Mlk l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1600 0 0 {name=l139 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2680 1630 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1600 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1500 0 1 {name=l142 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1000 0 0 {name=Mr l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 970 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1000 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 1000 0 0 {name=Mo l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 970 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 1000 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1100 0 1 {name=l147 sig_type=std_logic lab=ihr}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1300 0 0 {name=Mn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1300 0 0 {name=l148 sig_type=std_logic lab=va}
C {lab_pin.sym} 3120 1300 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 1050 0 1 {name=l150 sig_type=std_logic lab=rd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1500 0 0 {name=Mp l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1500 0 0 {name=l151 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3120 1530 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 1400 0 1 {name=l153 sig_type=std_logic lab=hr}
C {sg13g2_pr/cap_cmim.sym} 3460 1500 0 0 {name=Chr model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3460 1530 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1240 0 0 {name=Mpbp l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 1210 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 1240 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 1480 0 0 {name=Mpbn l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1510 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 1480 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 1360 0 0 {name=l159 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4320 1360 0 1 {name=l160 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 1240 0 0 {name=Mpu l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 1240 0 0 {name=l161 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 4680 1210 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 1240 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 1270 0 1 {name=l164 sig_type=std_logic lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 1480 0 0 {name=Mpd l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 1480 0 0 {name=l165 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4680 1450 0 1 {name=l166 sig_type=std_logic lab=va}
C {lab_pin.sym} 4680 1510 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4680 1480 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 1300 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5200 1270 0 1 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 5200 1330 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 1540 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 1510 0 1 {name=l171 sig_type=std_logic lab=hr}
C {lab_pin.sym} 5200 1570 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5700 1100 0 0 {name=l173 sig_type=std_logic lab=ihr}
