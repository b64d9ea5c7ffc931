v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and threshold mirror} -60 -460 0 0 0.4 0.4 {}
T {bias diode unit, 50 nA} 70 -326 0 0 0.2 0.2 {}
T {bias diode unit, 50 nA} 430 -326 0 0 0.2 0.2 {}
T {copies the bias into the sink diode} 790 -326 0 0 0.2 0.2 {}
T {copies the bias into the sink diode} 1150 -326 0 0 0.2 0.2 {}
T {diode unit, Vgs above 4 Ut at ff_hot} 70 214 0 0 0.2 0.2 {}
T {diode unit, Vgs above 4 Ut at ff_hot} 430 214 0 0 0.2 0.2 {}
T {diode unit, Vgs above 4 Ut at ff_hot} 790 214 0 0 0.2 0.2 {}
T {diode unit, Vgs above 4 Ut at ff_hot} 1150 214 0 0 0.2 0.2 {}
T {diode unit, Vgs above 4 Ut at ff_hot} 1510 214 0 0 0.2 0.2 {}
T {holds the sinks off in power-down} 790 34 0 0 0.2 0.2 {}
T {integrator} 1940 -460 0 0 0.4 0.4 {}
T {one unit, k = 0.2} 2070 214 0 0 0.2 0.2 {}
T {35 fF, trip and release in 1 to 3 us} 2390 230 0 0 0.2 0.2 {}
T {clears ihr in power-down, long for 1 nA} 2790 214 0 0 0.2 0.2 {}
T {hold current while tripped} 3140 -460 0 0 0.4 0.4 {}
T {about 6 nA, a third of I_th} 3270 -326 0 0 0.2 0.2 {}
T {small switch, on while tripped} 3270 -126 0 0 0.2 0.2 {}
T {held off, leaks 7 nA at ff_hot} 3630 -326 0 0 0.2 0.2 {}
T {level detector and output} 3940 -460 0 0 0.4 0.4 {}
T {off once ihr is within 0.3 V of vdd} 4070 -126 0 0 0.2 0.2 {}
T {one unit as load} 4070 214 0 0 0.2 0.2 {}
T {nor with pd, trip low in power-down} 4430 -326 0 0 0.2 0.2 {}
T {nor, drives the logic input} 4430 -126 0 0 0.2 0.2 {}
T {nor, drives the logic input} 4430 214 0 0 0.2 0.2 {}
T {nor with pd} 4790 214 0 0 0.2 0.2 {}
N -400 -80 -300 -80 {lab=ihr}
N -400 0 -300 0 {lab=pd}
N -400 80 -300 80 {lab=bias}
N -400 160 -300 160 {lab=vdd}
N -400 240 -300 240 {lab=vss}
N 5100 60 5200 60 {lab=trip}
N -20 -300 -20 -250 {lab=bias}
N -20 -250 20 -250 {lab=bias}
N 20 -270 20 -250 {lab=bias}
N 340 -300 340 -250 {lab=bias}
N 340 -250 380 -250 {lab=bias}
N 380 -270 380 -250 {lab=bias}
N 20 -250 340 -250 {lab=bias}
N 700 -300 700 -250 {lab=bias}
N 740 -270 740 -140 {lab=nd}
N 1060 -300 1060 -250 {lab=bias}
N 1100 -270 1100 -140 {lab=nd}
N 380 -250 700 -250 {lab=bias}
N 700 -250 1060 -250 {lab=bias}
N 740 -140 1100 -140 {lab=nd}
N -20 190 -20 240 {lab=nd}
N -20 190 20 190 {lab=nd}
N 20 190 20 210 {lab=nd}
N 340 190 340 240 {lab=nd}
N 340 190 380 190 {lab=nd}
N 380 190 380 210 {lab=nd}
N 700 190 700 240 {lab=nd}
N 700 190 740 190 {lab=nd}
N 740 190 740 210 {lab=nd}
N 1060 190 1060 240 {lab=nd}
N 1060 190 1100 190 {lab=nd}
N 1100 190 1100 210 {lab=nd}
N 1420 190 1420 240 {lab=nd}
N 1420 190 1460 190 {lab=nd}
N 1460 190 1460 210 {lab=nd}
N 2020 120 2020 210 {lab=ihr}
N 2020 120 2360 120 {lab=ihr}
N 2360 120 2740 120 {lab=ihr}
N 2740 120 2740 210 {lab=ihr}
N 2360 120 2360 210 {lab=ihr}
N 3220 -270 3220 -130 {lab=th}
N 4020 -70 4020 210 {lab=t1}
N 4380 -270 4380 -130 {lab=np}
N 4380 -70 4380 60 {lab=trip}
N 4380 60 4380 210 {lab=trip}
N 4380 60 4740 60 {lab=trip}
N 4740 60 4740 210 {lab=trip}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=ihr}
C {lab_pin.sym} -300 -80 0 1 {name=l1 sig_type=std_logic lab=ihr}
C {opin.sym} 5200 60 0 0 {name=p2 lab=trip}
C {ipin.sym} -400 0 0 0 {name=p3 lab=pd}
C {lab_pin.sym} -300 0 0 1 {name=l2 sig_type=std_logic lab=pd}
C {ipin.sym} -400 80 0 0 {name=p4 lab=bias}
C {lab_pin.sym} -300 80 0 1 {name=l3 sig_type=std_logic lab=bias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -300 160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -300 240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5100 60 0 0 {name=l6 sig_type=std_logic lab=trip}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mb1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=Mb2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -250 0 1 {name=l11 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=Mm1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=Mm2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -140 0 1 {name=l16 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Md1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=Md2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 240 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 190 0 1 {name=l22 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=Md3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 190 0 1 {name=l25 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=Md4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 240 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 190 0 1 {name=l28 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=Md5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 190 0 1 {name=l31 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=Mpd l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 30 0 1 {name=l33 sig_type=std_logic lab=nd}
C {lab_pin.sym} 740 90 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=Mk l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 240 0 0 {name=l36 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 240 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2360 240 0 0 {name=Cint model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2360 270 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 240 0 0 {name=Mclr l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 240 0 0 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2740 270 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 240 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 120 0 0 {name=l43 sig_type=std_logic lab=ihr}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=Mhs l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -300 0 0 {name=l44 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3220 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=Mhw l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l47 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3220 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -70 0 1 {name=l49 sig_type=std_logic lab=ihr}
C {lab_pin.sym} 3220 -200 0 1 {name=l50 sig_type=std_logic lab=th}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -300 0 0 {name=Mhl l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -300 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -330 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -300 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -270 0 1 {name=l74 sig_type=std_logic lab=th}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -100 0 0 {name=Mcs l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -100 0 0 {name=l51 sig_type=std_logic lab=ihr}
C {lab_pin.sym} 4020 -130 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 -100 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 240 0 0 {name=Mcl l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 240 0 0 {name=l54 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4020 270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 60 0 1 {name=l57 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -300 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -300 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4380 -330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -100 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -100 0 0 {name=l61 sig_type=std_logic lab=t1}
C {lab_pin.sym} 4380 -100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -200 0 1 {name=l63 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 240 0 0 {name=Min1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 240 0 0 {name=l64 sig_type=std_logic lab=t1}
C {lab_pin.sym} 4380 270 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 240 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 240 0 0 {name=Min2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 240 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4740 270 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 240 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 60 0 1 {name=l70 sig_type=std_logic lab=trip}
