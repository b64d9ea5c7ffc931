v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down} 100 -230 0 0 0.4 0.4 {layer=4}
T {twice the nmos width,
0.5 um long for low leakage} 370 -100 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 40 0 0 0.2 0.2 {}
T {holds the gate line
at vdd in power-down} 720 80 0 0 0.2 0.2 {}
T {reference and gate line} 1100 -230 0 0 0.4 0.4 {layer=4}
T {gate line across
165 units, estimated} 1090 80 0 0 0.2 0.2 {}
T {reference diode, 40 units
of 1/4 carry 0.8 uA} 1640 -60 0 0 0.2 0.2 {}
T {pedestal} 2200 -230 0 0 0.4 0.4 {layer=4}
T {50 units, alpha 1.00 at code 0
puts the edge near code 43} 2440 -60 0 0 0.2 0.2 {}
T {code inverters} 100 190 0 0 0.4 0.4 {layer=4}
T {gate switches} 1100 190 0 0 0.4 0.4 {layer=4}
T {binary units} 2200 190 0 0 0.4 0.4 {layer=4}
T {twice the nmos width,
0.5 um long for low leakage} 370 320 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 460 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 290 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 495 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 495 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 500 0 0 0.2 0.2 {}
T {bit 0, one unit of 0.02
in alpha} 2440 360 0 0 0.2 0.2 {}
T {twice the nmos width,
0.5 um long for low leakage} 370 740 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 880 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 710 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 915 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 915 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 920 0 0 0.2 0.2 {}
T {bit 1, two units} 2440 780 0 0 0.2 0.2 {}
T {twice the nmos width,
0.5 um long for low leakage} 370 1160 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 1300 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 1130 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 1335 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 1335 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 1340 0 0 0.2 0.2 {}
T {bit 2, four units} 2440 1200 0 0 0.2 0.2 {}
T {twice the nmos width,
0.5 um long for low leakage} 370 1580 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 1720 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 1550 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 1755 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 1755 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 1760 0 0 0.2 0.2 {}
T {bit 3, eight units} 2440 1620 0 0 0.2 0.2 {}
T {segment decoder} 100 1870 0 0 0.4 0.4 {layer=4}
T {unary msb segments} 2200 1870 0 0 0.4 0.4 {layer=4}
T {nor2 pmos, as the inverters} 370 1985 0 0 0.2 0.2 {}
T {nor2 pmos, as the inverters} 370 2085 0 0 0.2 0.2 {}
T {nor2 nmos, as
the inverters} 200 2270 0 0 0.2 0.2 {}
T {nor2 nmos, as
the inverters} 440 2270 0 0 0.2 0.2 {}
T {as the code
inverters} 930 2040 0 0 0.2 0.2 {}
T {as the code
inverters} 930 2240 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 1970 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 2235 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 2235 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 2240 0 0 0.2 0.2 {}
T {segment 0, 16 units,
on from code 16} 2440 2100 0 0 0.2 0.2 {}
T {twice the nmos width,
0.5 um long for low leakage} 370 2540 0 0 0.2 0.2 {}
T {0.5 um long for low leakage} 370 2680 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 2510 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 2715 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 2715 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 2720 0 0 0.2 0.2 {}
T {segment 1, 16 units,
on from code 32} 2440 2580 0 0 0.2 0.2 {}
T {nand2 pmos, as
the inverters} 200 2980 0 0 0.2 0.2 {}
T {nand2 pmos, as
the inverters} 440 2980 0 0 0.2 0.2 {}
T {nand2 nmos, as the inverters} 370 3165 0 0 0.2 0.2 {}
T {nand2 nmos, as the inverters} 370 3265 0 0 0.2 0.2 {}
T {as the code
inverters} 930 3000 0 0 0.2 0.2 {}
T {as the code
inverters} 930 3200 0 0 0.2 0.2 {}
T {pass nmos, 0.5 um long for
low leakage into the line} 1120 2930 0 0 0.2 0.2 {}
T {pass pmos for a line
near vdd} 1480 3195 0 0 0.2 0.2 {}
T {pull-up, 1 um long for
low leakage into the line} 1740 3195 0 0 0.2 0.2 {}
T {gate wiring,
estimated} 1240 3200 0 0 0.2 0.2 {}
T {segment 2, 16 units,
on from code 48} 2440 3060 0 0 0.2 0.2 {}
T {output} 2680 -230 0 0 0.4 0.4 {layer=4}
T {output wiring, estimated} 2820 3220 0 0 0.2 0.2 {}
N 2340 -150 2360 -150 {lab=vdd}
N 1300 150 2000 150 {lab=vss}
N 260 -150 260 -90 {lab=vdd}
N 260 -60 280 -60 {lab=vdd}
N 280 -150 280 -60 {lab=vdd}
N 260 80 260 150 {lab=vss}
N 260 50 280 50 {lab=vss}
N 280 50 280 150 {lab=vss}
N 260 -30 260 0 {lab=pd_n}
N 260 0 260 20 {lab=pd_n}
N 260 0 380 0 {lab=pd_n}
N 180 -60 220 -60 {lab=pd}
N 180 -60 180 0 {lab=pd}
N 180 0 180 50 {lab=pd}
N 180 50 220 50 {lab=pd}
N 140 0 180 0 {lab=pd}
N 780 -150 780 -50 {lab=vdd}
N 780 -20 800 -20 {lab=vdd}
N 800 -150 800 -20 {lab=vdd}
N 780 10 780 50 {lab=bias}
N 1140 60 1440 60 {lab=bias}
N 1440 60 1520 60 {lab=bias}
N 1520 60 2240 60 {lab=bias}
N 2240 0 2240 60 {lab=bias}
N 2240 0 2280 0 {lab=bias}
N 1300 120 1300 150 {lab=vss}
N 1520 -150 1520 -50 {lab=vdd}
N 1520 -20 1540 -20 {lab=vdd}
N 1540 -150 1540 -20 {lab=vdd}
N 1520 10 1520 60 {lab=bias}
N 1440 -20 1480 -20 {lab=bias}
N 1440 -20 1440 60 {lab=bias}
N 2320 -150 2320 -30 {lab=vdd}
N 2320 0 2340 0 {lab=vdd}
N 2340 -150 2340 0 {lab=vdd}
N 2320 30 2320 100 {lab=out}
N 2320 100 2720 100 {lab=out}
N 2340 270 2360 270 {lab=vdd}
N 1380 570 2000 570 {lab=vss}
N 260 270 260 330 {lab=vdd}
N 260 360 280 360 {lab=vdd}
N 280 270 280 360 {lab=vdd}
N 260 500 260 570 {lab=vss}
N 260 470 280 470 {lab=vss}
N 280 470 280 570 {lab=vss}
N 260 390 260 420 {lab=code0_n}
N 260 420 260 440 {lab=code0_n}
N 260 420 380 420 {lab=code0_n}
N 180 360 220 360 {lab=code0}
N 180 360 180 420 {lab=code0}
N 180 420 180 470 {lab=code0}
N 180 470 220 470 {lab=code0}
N 140 420 180 420 {lab=code0}
N 1160 420 1200 420 {lab=vss}
N 1160 420 1160 570 {lab=vss}
N 1560 420 1600 420 {lab=vdd}
N 1600 270 1600 420 {lab=vdd}
N 1820 270 1820 390 {lab=vdd}
N 1820 420 1840 420 {lab=vdd}
N 1840 270 1840 420 {lab=vdd}
N 1160 360 1200 360 {lab=bias}
N 1200 360 1560 360 {lab=bias}
N 1200 360 1200 390 {lab=bias}
N 1560 360 1560 390 {lab=bias}
N 1200 450 1200 480 {lab=g0}
N 1200 480 1560 480 {lab=g0}
N 1560 480 1820 480 {lab=g0}
N 1820 480 1920 480 {lab=g0}
N 1560 450 1560 480 {lab=g0}
N 1820 450 1820 480 {lab=g0}
N 1380 540 1380 570 {lab=vss}
N 2320 270 2320 390 {lab=vdd}
N 2320 420 2340 420 {lab=vdd}
N 2340 270 2340 420 {lab=vdd}
N 2320 450 2320 480 {lab=out}
N 2320 480 2720 480 {lab=out}
N 2340 690 2360 690 {lab=vdd}
N 1380 990 2000 990 {lab=vss}
N 260 690 260 750 {lab=vdd}
N 260 780 280 780 {lab=vdd}
N 280 690 280 780 {lab=vdd}
N 260 920 260 990 {lab=vss}
N 260 890 280 890 {lab=vss}
N 280 890 280 990 {lab=vss}
N 260 810 260 840 {lab=code1_n}
N 260 840 260 860 {lab=code1_n}
N 260 840 380 840 {lab=code1_n}
N 180 780 220 780 {lab=code1}
N 180 780 180 840 {lab=code1}
N 180 840 180 890 {lab=code1}
N 180 890 220 890 {lab=code1}
N 140 840 180 840 {lab=code1}
N 1160 840 1200 840 {lab=vss}
N 1160 840 1160 990 {lab=vss}
N 1560 840 1600 840 {lab=vdd}
N 1600 690 1600 840 {lab=vdd}
N 1820 690 1820 810 {lab=vdd}
N 1820 840 1840 840 {lab=vdd}
N 1840 690 1840 840 {lab=vdd}
N 1160 780 1200 780 {lab=bias}
N 1200 780 1560 780 {lab=bias}
N 1200 780 1200 810 {lab=bias}
N 1560 780 1560 810 {lab=bias}
N 1200 870 1200 900 {lab=g1}
N 1200 900 1560 900 {lab=g1}
N 1560 900 1820 900 {lab=g1}
N 1820 900 1920 900 {lab=g1}
N 1560 870 1560 900 {lab=g1}
N 1820 870 1820 900 {lab=g1}
N 1380 960 1380 990 {lab=vss}
N 2320 690 2320 810 {lab=vdd}
N 2320 840 2340 840 {lab=vdd}
N 2340 690 2340 840 {lab=vdd}
N 2320 870 2320 900 {lab=out}
N 2320 900 2720 900 {lab=out}
N 2340 1110 2360 1110 {lab=vdd}
N 1380 1410 2000 1410 {lab=vss}
N 260 1110 260 1170 {lab=vdd}
N 260 1200 280 1200 {lab=vdd}
N 280 1110 280 1200 {lab=vdd}
N 260 1340 260 1410 {lab=vss}
N 260 1310 280 1310 {lab=vss}
N 280 1310 280 1410 {lab=vss}
N 260 1230 260 1260 {lab=code2_n}
N 260 1260 260 1280 {lab=code2_n}
N 260 1260 380 1260 {lab=code2_n}
N 180 1200 220 1200 {lab=code2}
N 180 1200 180 1260 {lab=code2}
N 180 1260 180 1310 {lab=code2}
N 180 1310 220 1310 {lab=code2}
N 140 1260 180 1260 {lab=code2}
N 1160 1260 1200 1260 {lab=vss}
N 1160 1260 1160 1410 {lab=vss}
N 1560 1260 1600 1260 {lab=vdd}
N 1600 1110 1600 1260 {lab=vdd}
N 1820 1110 1820 1230 {lab=vdd}
N 1820 1260 1840 1260 {lab=vdd}
N 1840 1110 1840 1260 {lab=vdd}
N 1160 1200 1200 1200 {lab=bias}
N 1200 1200 1560 1200 {lab=bias}
N 1200 1200 1200 1230 {lab=bias}
N 1560 1200 1560 1230 {lab=bias}
N 1200 1290 1200 1320 {lab=g2}
N 1200 1320 1560 1320 {lab=g2}
N 1560 1320 1820 1320 {lab=g2}
N 1820 1320 1920 1320 {lab=g2}
N 1560 1290 1560 1320 {lab=g2}
N 1820 1290 1820 1320 {lab=g2}
N 1380 1380 1380 1410 {lab=vss}
N 2320 1110 2320 1230 {lab=vdd}
N 2320 1260 2340 1260 {lab=vdd}
N 2340 1110 2340 1260 {lab=vdd}
N 2320 1290 2320 1320 {lab=out}
N 2320 1320 2720 1320 {lab=out}
N 2340 1530 2360 1530 {lab=vdd}
N 1380 1830 2000 1830 {lab=vss}
N 260 1530 260 1590 {lab=vdd}
N 260 1620 280 1620 {lab=vdd}
N 280 1530 280 1620 {lab=vdd}
N 260 1760 260 1830 {lab=vss}
N 260 1730 280 1730 {lab=vss}
N 280 1730 280 1830 {lab=vss}
N 260 1650 260 1680 {lab=code3_n}
N 260 1680 260 1700 {lab=code3_n}
N 260 1680 380 1680 {lab=code3_n}
N 180 1620 220 1620 {lab=code3}
N 180 1620 180 1680 {lab=code3}
N 180 1680 180 1730 {lab=code3}
N 180 1730 220 1730 {lab=code3}
N 140 1680 180 1680 {lab=code3}
N 1160 1680 1200 1680 {lab=vss}
N 1160 1680 1160 1830 {lab=vss}
N 1560 1680 1600 1680 {lab=vdd}
N 1600 1530 1600 1680 {lab=vdd}
N 1820 1530 1820 1650 {lab=vdd}
N 1820 1680 1840 1680 {lab=vdd}
N 1840 1530 1840 1680 {lab=vdd}
N 1160 1620 1200 1620 {lab=bias}
N 1200 1620 1560 1620 {lab=bias}
N 1200 1620 1200 1650 {lab=bias}
N 1560 1620 1560 1650 {lab=bias}
N 1200 1710 1200 1740 {lab=g3}
N 1200 1740 1560 1740 {lab=g3}
N 1560 1740 1820 1740 {lab=g3}
N 1820 1740 1920 1740 {lab=g3}
N 1560 1710 1560 1740 {lab=g3}
N 1820 1710 1820 1740 {lab=g3}
N 1380 1800 1380 1830 {lab=vss}
N 2320 1530 2320 1650 {lab=vdd}
N 2320 1680 2340 1680 {lab=vdd}
N 2340 1530 2340 1680 {lab=vdd}
N 2320 1710 2320 1740 {lab=out}
N 2320 1740 2720 1740 {lab=out}
N 2340 1950 2360 1950 {lab=vdd}
N 1380 2370 2000 2370 {lab=vss}
N 260 1950 260 1970 {lab=vdd}
N 260 2000 280 2000 {lab=vdd}
N 280 1950 280 2000 {lab=vdd}
N 260 2100 280 2100 {lab=vdd}
N 280 2000 280 2100 {lab=vdd}
N 260 2030 260 2050 {lab=nor_mid}
N 260 2050 260 2070 {lab=nor_mid}
N 200 2050 260 2050 {lab=nor_mid}
N 260 2250 260 2370 {lab=vss}
N 260 2220 280 2220 {lab=vss}
N 280 2220 280 2370 {lab=vss}
N 500 2250 500 2370 {lab=vss}
N 500 2220 520 2220 {lab=vss}
N 520 2220 520 2370 {lab=vss}
N 260 2130 260 2160 {lab=therm0_n}
N 260 2160 260 2190 {lab=therm0_n}
N 260 2160 500 2160 {lab=therm0_n}
N 500 2160 500 2190 {lab=therm0_n}
N 500 2160 740 2160 {lab=therm0_n}
N 820 1950 820 2070 {lab=vdd}
N 820 2100 840 2100 {lab=vdd}
N 840 1950 840 2100 {lab=vdd}
N 820 2240 820 2370 {lab=vss}
N 820 2210 840 2210 {lab=vss}
N 840 2210 840 2370 {lab=vss}
N 820 2130 820 2160 {lab=therm0}
N 820 2160 820 2180 {lab=therm0}
N 820 2160 940 2160 {lab=therm0}
N 740 2100 780 2100 {lab=therm0_n}
N 740 2100 740 2160 {lab=therm0_n}
N 740 2160 740 2210 {lab=therm0_n}
N 740 2210 780 2210 {lab=therm0_n}
N 1160 2160 1200 2160 {lab=vss}
N 1160 2160 1160 2370 {lab=vss}
N 1560 2160 1600 2160 {lab=vdd}
N 1600 1950 1600 2160 {lab=vdd}
N 1820 1950 1820 2130 {lab=vdd}
N 1820 2160 1840 2160 {lab=vdd}
N 1840 1950 1840 2160 {lab=vdd}
N 1160 2100 1200 2100 {lab=bias}
N 1200 2100 1560 2100 {lab=bias}
N 1200 2100 1200 2130 {lab=bias}
N 1560 2100 1560 2130 {lab=bias}
N 1200 2190 1200 2220 {lab=gt0}
N 1200 2220 1560 2220 {lab=gt0}
N 1560 2220 1820 2220 {lab=gt0}
N 1820 2220 1920 2220 {lab=gt0}
N 1560 2190 1560 2220 {lab=gt0}
N 1820 2190 1820 2220 {lab=gt0}
N 1380 2280 1380 2370 {lab=vss}
N 2320 1950 2320 2130 {lab=vdd}
N 2320 2160 2340 2160 {lab=vdd}
N 2340 1950 2340 2160 {lab=vdd}
N 2320 2190 2320 2220 {lab=out}
N 2320 2220 2720 2220 {lab=out}
N 2340 2490 2360 2490 {lab=vdd}
N 1380 2790 2000 2790 {lab=vss}
N 260 2490 260 2550 {lab=vdd}
N 260 2580 280 2580 {lab=vdd}
N 280 2490 280 2580 {lab=vdd}
N 260 2720 260 2790 {lab=vss}
N 260 2690 280 2690 {lab=vss}
N 280 2690 280 2790 {lab=vss}
N 260 2610 260 2640 {lab=code5_n}
N 260 2640 260 2660 {lab=code5_n}
N 260 2640 380 2640 {lab=code5_n}
N 180 2580 220 2580 {lab=code5}
N 180 2580 180 2640 {lab=code5}
N 180 2640 180 2690 {lab=code5}
N 180 2690 220 2690 {lab=code5}
N 140 2640 180 2640 {lab=code5}
N 1160 2640 1200 2640 {lab=vss}
N 1160 2640 1160 2790 {lab=vss}
N 1560 2640 1600 2640 {lab=vdd}
N 1600 2490 1600 2640 {lab=vdd}
N 1820 2490 1820 2610 {lab=vdd}
N 1820 2640 1840 2640 {lab=vdd}
N 1840 2490 1840 2640 {lab=vdd}
N 1160 2580 1200 2580 {lab=bias}
N 1200 2580 1560 2580 {lab=bias}
N 1200 2580 1200 2610 {lab=bias}
N 1560 2580 1560 2610 {lab=bias}
N 1200 2670 1200 2700 {lab=gt1}
N 1200 2700 1560 2700 {lab=gt1}
N 1560 2700 1820 2700 {lab=gt1}
N 1820 2700 1920 2700 {lab=gt1}
N 1560 2670 1560 2700 {lab=gt1}
N 1820 2670 1820 2700 {lab=gt1}
N 1380 2760 1380 2790 {lab=vss}
N 2320 2490 2320 2610 {lab=vdd}
N 2320 2640 2340 2640 {lab=vdd}
N 2340 2490 2340 2640 {lab=vdd}
N 2320 2670 2320 2700 {lab=out}
N 2320 2700 2720 2700 {lab=out}
N 2340 2910 2360 2910 {lab=vdd}
N 1380 3330 2000 3330 {lab=vss}
N 260 2910 260 3030 {lab=vdd}
N 260 3060 280 3060 {lab=vdd}
N 280 2910 280 3060 {lab=vdd}
N 500 2910 500 3030 {lab=vdd}
N 500 3060 520 3060 {lab=vdd}
N 520 2910 520 3060 {lab=vdd}
N 260 3090 260 3120 {lab=therm2_n}
N 260 3120 260 3150 {lab=therm2_n}
N 260 3120 500 3120 {lab=therm2_n}
N 500 3090 500 3120 {lab=therm2_n}
N 260 3310 260 3330 {lab=vss}
N 260 3280 280 3280 {lab=vss}
N 280 3280 280 3330 {lab=vss}
N 260 3180 280 3180 {lab=vss}
N 280 3180 280 3280 {lab=vss}
N 260 3210 260 3230 {lab=nand_mid}
N 260 3230 260 3250 {lab=nand_mid}
N 200 3230 260 3230 {lab=nand_mid}
N 500 3120 740 3120 {lab=therm2_n}
N 820 2910 820 3030 {lab=vdd}
N 820 3060 840 3060 {lab=vdd}
N 840 2910 840 3060 {lab=vdd}
N 820 3200 820 3330 {lab=vss}
N 820 3170 840 3170 {lab=vss}
N 840 3170 840 3330 {lab=vss}
N 820 3090 820 3120 {lab=therm2}
N 820 3120 820 3140 {lab=therm2}
N 820 3120 940 3120 {lab=therm2}
N 740 3060 780 3060 {lab=therm2_n}
N 740 3060 740 3120 {lab=therm2_n}
N 740 3120 740 3170 {lab=therm2_n}
N 740 3170 780 3170 {lab=therm2_n}
N 1160 3120 1200 3120 {lab=vss}
N 1160 3120 1160 3330 {lab=vss}
N 1560 3120 1600 3120 {lab=vdd}
N 1600 2910 1600 3120 {lab=vdd}
N 1820 2910 1820 3090 {lab=vdd}
N 1820 3120 1840 3120 {lab=vdd}
N 1840 2910 1840 3120 {lab=vdd}
N 1160 3060 1200 3060 {lab=bias}
N 1200 3060 1560 3060 {lab=bias}
N 1200 3060 1200 3090 {lab=bias}
N 1560 3060 1560 3090 {lab=bias}
N 1200 3150 1200 3180 {lab=gt2}
N 1200 3180 1560 3180 {lab=gt2}
N 1560 3180 1820 3180 {lab=gt2}
N 1820 3180 1920 3180 {lab=gt2}
N 1560 3150 1560 3180 {lab=gt2}
N 1820 3150 1820 3180 {lab=gt2}
N 1380 3240 1380 3330 {lab=vss}
N 2320 2910 2320 3090 {lab=vdd}
N 2320 3120 2340 3120 {lab=vdd}
N 2340 2910 2340 3120 {lab=vdd}
N 2320 3150 2320 3180 {lab=out}
N 2320 3180 2720 3180 {lab=out}
N 2720 100 2720 480 {lab=out}
N 2720 480 2720 900 {lab=out}
N 2720 900 2720 1320 {lab=out}
N 2720 1320 2720 1740 {lab=out}
N 2720 1740 2720 2220 {lab=out}
N 2720 2220 2720 2700 {lab=out}
N 2720 2700 2720 3180 {lab=out}
N 2720 1740 2840 1740 {lab=out}
N 2720 3180 2720 3210 {lab=out}
N 100 -150 260 -150 {lab=vdd}
N 260 -150 280 -150 {lab=vdd}
N 100 150 260 150 {lab=vss}
N 260 150 280 150 {lab=vss}
N 280 -150 780 -150 {lab=vdd}
N 780 -150 800 -150 {lab=vdd}
N 280 150 1300 150 {lab=vss}
N 800 -150 1520 -150 {lab=vdd}
N 1520 -150 1540 -150 {lab=vdd}
N 1540 -150 2320 -150 {lab=vdd}
N 2320 -150 2340 -150 {lab=vdd}
N 100 270 260 270 {lab=vdd}
N 260 270 280 270 {lab=vdd}
N 100 570 260 570 {lab=vss}
N 260 570 280 570 {lab=vss}
N 280 570 1160 570 {lab=vss}
N 280 270 1600 270 {lab=vdd}
N 1600 270 1820 270 {lab=vdd}
N 1820 270 1840 270 {lab=vdd}
N 1160 570 1380 570 {lab=vss}
N 1840 270 2320 270 {lab=vdd}
N 2320 270 2340 270 {lab=vdd}
N 100 690 260 690 {lab=vdd}
N 260 690 280 690 {lab=vdd}
N 100 990 260 990 {lab=vss}
N 260 990 280 990 {lab=vss}
N 280 990 1160 990 {lab=vss}
N 280 690 1600 690 {lab=vdd}
N 1600 690 1820 690 {lab=vdd}
N 1820 690 1840 690 {lab=vdd}
N 1160 990 1380 990 {lab=vss}
N 1840 690 2320 690 {lab=vdd}
N 2320 690 2340 690 {lab=vdd}
N 100 1110 260 1110 {lab=vdd}
N 260 1110 280 1110 {lab=vdd}
N 100 1410 260 1410 {lab=vss}
N 260 1410 280 1410 {lab=vss}
N 280 1410 1160 1410 {lab=vss}
N 280 1110 1600 1110 {lab=vdd}
N 1600 1110 1820 1110 {lab=vdd}
N 1820 1110 1840 1110 {lab=vdd}
N 1160 1410 1380 1410 {lab=vss}
N 1840 1110 2320 1110 {lab=vdd}
N 2320 1110 2340 1110 {lab=vdd}
N 100 1530 260 1530 {lab=vdd}
N 260 1530 280 1530 {lab=vdd}
N 100 1830 260 1830 {lab=vss}
N 260 1830 280 1830 {lab=vss}
N 280 1830 1160 1830 {lab=vss}
N 280 1530 1600 1530 {lab=vdd}
N 1600 1530 1820 1530 {lab=vdd}
N 1820 1530 1840 1530 {lab=vdd}
N 1160 1830 1380 1830 {lab=vss}
N 1840 1530 2320 1530 {lab=vdd}
N 2320 1530 2340 1530 {lab=vdd}
N 100 1950 260 1950 {lab=vdd}
N 260 1950 280 1950 {lab=vdd}
N 100 2370 260 2370 {lab=vss}
N 260 2370 280 2370 {lab=vss}
N 280 2370 500 2370 {lab=vss}
N 500 2370 520 2370 {lab=vss}
N 280 1950 820 1950 {lab=vdd}
N 820 1950 840 1950 {lab=vdd}
N 520 2370 820 2370 {lab=vss}
N 820 2370 840 2370 {lab=vss}
N 840 2370 1160 2370 {lab=vss}
N 840 1950 1600 1950 {lab=vdd}
N 1600 1950 1820 1950 {lab=vdd}
N 1820 1950 1840 1950 {lab=vdd}
N 1160 2370 1380 2370 {lab=vss}
N 1840 1950 2320 1950 {lab=vdd}
N 2320 1950 2340 1950 {lab=vdd}
N 100 2490 260 2490 {lab=vdd}
N 260 2490 280 2490 {lab=vdd}
N 100 2790 260 2790 {lab=vss}
N 260 2790 280 2790 {lab=vss}
N 280 2790 1160 2790 {lab=vss}
N 280 2490 1600 2490 {lab=vdd}
N 1600 2490 1820 2490 {lab=vdd}
N 1820 2490 1840 2490 {lab=vdd}
N 1160 2790 1380 2790 {lab=vss}
N 1840 2490 2320 2490 {lab=vdd}
N 2320 2490 2340 2490 {lab=vdd}
N 100 2910 260 2910 {lab=vdd}
N 260 2910 280 2910 {lab=vdd}
N 280 2910 500 2910 {lab=vdd}
N 500 2910 520 2910 {lab=vdd}
N 100 3330 260 3330 {lab=vss}
N 260 3330 280 3330 {lab=vss}
N 520 2910 820 2910 {lab=vdd}
N 820 2910 840 2910 {lab=vdd}
N 280 3330 820 3330 {lab=vss}
N 820 3330 840 3330 {lab=vss}
N 840 3330 1160 3330 {lab=vss}
N 840 2910 1600 2910 {lab=vdd}
N 1600 2910 1820 2910 {lab=vdd}
N 1820 2910 1840 2910 {lab=vdd}
N 1160 3330 1380 3330 {lab=vss}
N 1840 2910 2320 2910 {lab=vdd}
N 2320 2910 2340 2910 {lab=vdd}
C {ipin.sym} -300 300 0 0 {name=p1 lab=code5}
C {ipin.sym} -300 340 0 0 {name=p2 lab=code4}
C {ipin.sym} -300 380 0 0 {name=p3 lab=code3}
C {ipin.sym} -300 420 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 460 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 500 0 0 {name=p6 lab=code0}
C {opin.sym} 2840 1740 0 0 {name=p7 lab=out}
C {ipin.sym} -300 540 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 580 0 0 {name=p9 lab=bias}
C {iopin.sym} -300 660 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 700 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 100 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 150 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPIPD l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=MNIPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l3 lab=pd_n}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -20 0 0 {name=MPPD l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -20 0 0 {name=l5 lab=pd_n}
C {lab_pin.sym} 780 50 0 1 {name=l6 lab=bias}
C {lab_pin.sym} 1140 60 0 0 {name=l7 lab=bias}
C {sg13g2_pr/cap_cpara.sym} 1300 90 0 0 {name=CBIAS model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -20 0 0 {name=MR[39:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPED[49:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 100 570 0 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MPIC0 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 470 0 0 {name=MNIC0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 1 {name=l10 lab=code0_n}
C {lab_pin.sym} 140 420 0 0 {name=l11 lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 1 {name=MNS0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 420 0 0 {name=MPS0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 420 0 0 {name=MPU0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 360 0 0 {name=l12 lab=bias}
C {lab_pin.sym} 1920 480 0 1 {name=l13 lab=g0}
C {sg13g2_pr/cap_cpara.sym} 1380 510 0 0 {name=CG0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 420 0 1 {name=l14 lab=code0}
C {lab_pin.sym} 1520 420 0 0 {name=l15 lab=code0_n}
C {lab_pin.sym} 1780 420 0 0 {name=l16 lab=code0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 420 0 0 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 420 0 0 {name=l17 lab=g0}
C {lab_pin.sym} 100 690 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 100 990 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 780 0 0 {name=MPIC1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 890 0 0 {name=MNIC1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 840 0 1 {name=l20 lab=code1_n}
C {lab_pin.sym} 140 840 0 0 {name=l21 lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 840 0 1 {name=MNS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 840 0 0 {name=MPS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=MPU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 780 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 1920 900 0 1 {name=l23 lab=g1}
C {sg13g2_pr/cap_cpara.sym} 1380 930 0 0 {name=CG1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 840 0 1 {name=l24 lab=code1}
C {lab_pin.sym} 1520 840 0 0 {name=l25 lab=code1_n}
C {lab_pin.sym} 1780 840 0 0 {name=l26 lab=code1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 840 0 0 {name=MB1[1:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 840 0 0 {name=l27 lab=g1}
C {lab_pin.sym} 100 1110 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 100 1410 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MPIC2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1310 0 0 {name=MNIC2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1260 0 1 {name=l30 lab=code2_n}
C {lab_pin.sym} 140 1260 0 0 {name=l31 lab=code2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1260 0 1 {name=MNS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1260 0 0 {name=MPS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1260 0 0 {name=MPU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1200 0 0 {name=l32 lab=bias}
C {lab_pin.sym} 1920 1320 0 1 {name=l33 lab=g2}
C {sg13g2_pr/cap_cpara.sym} 1380 1350 0 0 {name=CG2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1260 0 1 {name=l34 lab=code2}
C {lab_pin.sym} 1520 1260 0 0 {name=l35 lab=code2_n}
C {lab_pin.sym} 1780 1260 0 0 {name=l36 lab=code2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1260 0 0 {name=MB2[3:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1260 0 0 {name=l37 lab=g2}
C {lab_pin.sym} 100 1530 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 100 1830 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1620 0 0 {name=MPIC3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1730 0 0 {name=MNIC3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1680 0 1 {name=l40 lab=code3_n}
C {lab_pin.sym} 140 1680 0 0 {name=l41 lab=code3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1680 0 1 {name=MNS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1680 0 0 {name=MPS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=MPU3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1620 0 0 {name=l42 lab=bias}
C {lab_pin.sym} 1920 1740 0 1 {name=l43 lab=g3}
C {sg13g2_pr/cap_cpara.sym} 1380 1770 0 0 {name=CG3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1680 0 1 {name=l44 lab=code3}
C {lab_pin.sym} 1520 1680 0 0 {name=l45 lab=code3_n}
C {lab_pin.sym} 1780 1680 0 0 {name=l46 lab=code3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1680 0 0 {name=MB3[7:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1680 0 0 {name=l47 lab=g3}
C {lab_pin.sym} 100 1950 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 100 2370 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2000 0 0 {name=MPO5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2100 0 0 {name=MPO4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2050 0 0 {name=l50 lab=nor_mid}
C {lab_pin.sym} 220 2000 0 0 {name=l51 lab=code5}
C {lab_pin.sym} 220 2100 0 0 {name=l52 lab=code4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2220 0 0 {name=MNO5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2220 0 0 {name=MNO4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2220 0 0 {name=l53 lab=code5}
C {lab_pin.sym} 460 2220 0 0 {name=l54 lab=code4}
C {lab_wire.sym} 620 2160 0 0 {name=l55 lab=therm0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPIT0 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2210 0 0 {name=MNIT0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2160 0 1 {name=l56 lab=therm0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2160 0 1 {name=MNST0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2160 0 0 {name=MPST0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2160 0 0 {name=MPUT0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2100 0 0 {name=l57 lab=bias}
C {lab_pin.sym} 1920 2220 0 1 {name=l58 lab=gt0}
C {sg13g2_pr/cap_cpara.sym} 1380 2250 0 0 {name=CGT0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 2160 0 1 {name=l59 lab=therm0}
C {lab_pin.sym} 1520 2160 0 0 {name=l60 lab=therm0_n}
C {lab_pin.sym} 1780 2160 0 0 {name=l61 lab=therm0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2160 0 0 {name=MT0[15:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2160 0 0 {name=l62 lab=gt0}
C {lab_pin.sym} 100 2490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 100 2790 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2580 0 0 {name=MPIC5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2690 0 0 {name=MNIC5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2640 0 1 {name=l65 lab=code5_n}
C {lab_pin.sym} 140 2640 0 0 {name=l66 lab=code5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2640 0 1 {name=MNST1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2640 0 0 {name=MPST1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2640 0 0 {name=MPUT1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2580 0 0 {name=l67 lab=bias}
C {lab_pin.sym} 1920 2700 0 1 {name=l68 lab=gt1}
C {sg13g2_pr/cap_cpara.sym} 1380 2730 0 0 {name=CGT1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 2640 0 1 {name=l69 lab=code5}
C {lab_pin.sym} 1520 2640 0 0 {name=l70 lab=code5_n}
C {lab_pin.sym} 1780 2640 0 0 {name=l71 lab=code5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2640 0 0 {name=MT1[15:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2640 0 0 {name=l72 lab=gt1}
C {lab_pin.sym} 100 2910 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 100 3330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3060 0 0 {name=MPA5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3060 0 0 {name=MPA4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3060 0 0 {name=l75 lab=code5}
C {lab_pin.sym} 460 3060 0 0 {name=l76 lab=code4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3180 0 0 {name=MNA5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3280 0 0 {name=MNA4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 3230 0 0 {name=l77 lab=nand_mid}
C {lab_pin.sym} 220 3180 0 0 {name=l78 lab=code5}
C {lab_pin.sym} 220 3280 0 0 {name=l79 lab=code4}
C {lab_wire.sym} 620 3120 0 0 {name=l80 lab=therm2_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3060 0 0 {name=MPIT2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3170 0 0 {name=MNIT2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3120 0 1 {name=l81 lab=therm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 3120 0 1 {name=MNST2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 3120 0 0 {name=MPST2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3120 0 0 {name=MPUT2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3060 0 0 {name=l82 lab=bias}
C {lab_pin.sym} 1920 3180 0 1 {name=l83 lab=gt2}
C {sg13g2_pr/cap_cpara.sym} 1380 3210 0 0 {name=CGT2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 3120 0 1 {name=l84 lab=therm2}
C {lab_pin.sym} 1520 3120 0 0 {name=l85 lab=therm2_n}
C {lab_pin.sym} 1780 3120 0 0 {name=l86 lab=therm2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3120 0 0 {name=MT2[15:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 3120 0 0 {name=l87 lab=gt2}
C {sg13g2_pr/cap_cpara.sym} 2720 3240 0 0 {name=COUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2720 3270 0 0 {name=l88 lab=vss}
