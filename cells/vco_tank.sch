v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank: varactor pair and 4-bit bank} 0 -1560 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -1480 0 0 {name=p1 lab=ind_p}
C {devices/iopin.sym} 40 -1440 0 0 {name=p2 lab=ind_n}
C {devices/ipin.sym} 40 -1400 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} 40 -1360 0 0 {name=p4 lab=vvar}
C {devices/ipin.sym} 40 -1320 0 0 {name=p5 lab=band0}
C {devices/ipin.sym} 40 -1280 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} 40 -1240 0 0 {name=p7 lab=band2}
C {devices/ipin.sym} 40 -1200 0 0 {name=p8 lab=band3}
C {devices/ipin.sym} 40 -1160 0 0 {name=p11 lab=en}
C {devices/iopin.sym} 40 -1080 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 -1040 0 0 {name=p10 lab=vss}

T {Varactor pair} 300 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1360 0 0 {name=CVP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1390 0 0 {name=l1 lab=ind_p}
C {devices/lab_pin.sym} 300 -1330 0 0 {name=l2 lab=gate_vp}
T {0.39 pF, about three times the varactor at full inversion, sets the tuning share} 340 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1200 0 0 {name=CVN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1230 0 0 {name=l3 lab=ind_n}
C {devices/lab_pin.sym} 300 -1170 0 0 {name=l4 lab=gate_vn}
T {matches CVP} 340 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -1360 0 0 {name=RVP w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -1390 0 0 {name=l5 lab=gate_vp}
C {devices/lab_pin.sym} 700 -1330 0 0 {name=l6 lab=vvar}
T {10 kohm, wRC of 50 with CVP; its noise modulates the frequency, so no larger} 740 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -1200 0 0 {name=RVN w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -1230 0 0 {name=l7 lab=gate_vn}
C {devices/lab_pin.sym} 700 -1170 0 0 {name=l8 lab=vvar}
T {matches RVP} 740 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1360 0 0 {name=MVP l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1390 0 1 {name=l9 lab=vtune}
C {devices/lab_pin.sym} 1180 -1360 0 0 {name=l10 lab=gate_vp}
C {devices/lab_pin.sym} 1220 -1330 0 1 {name=l11 lab=vtune}
C {devices/lab_pin.sym} 1220 -1360 0 1 {name=l12 lab=vtune}
T {12 um^2 of gate, 40 to 125 fF; 2u fingers keep the channel resistance low} 1260 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1200 0 0 {name=MVN l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l14 lab=gate_vn}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l15 lab=vtune}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l16 lab=vtune}
T {matches MVP} 1260 -1210 0 0 0.2 0.2 {}

T {Fixed capacitance} 1800 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -1360 0 0 {name=CF model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1390 0 0 {name=l17 lab=ind_p}
C {devices/lab_pin.sym} 1800 -1330 0 0 {name=l18 lab=ind_n}
T {0.235 pF, places band 8 at 0.6 V near 2.44 GHz on the drawn core} 1840 -1370 0 0 0.2 0.2 {}

T {Bank units, bit k repeated 2^k times} 300 -1000 0 0 0.3 0.3 {}
T {35 fF per side, 12 to 14 fF differential step per unit} 300 -970 0 0 0.2 0.2 {}
T {switch 8u, Q near 25 when on at 2.2 GHz against 8 fF of off capacitance} 300 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -840 0 0 {name=CA0 model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -870 0 0 {name=l20 lab=ind_p}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l21 lab=unit_a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l22 lab=unit_a0}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l23 lab=switch0}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l24 lab=unit_b0}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -560 0 0 {name=CB0 model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -590 0 0 {name=l26 lab=ind_n}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l27 lab=unit_b0}

C {sg13g2_pr/cap_cmim.sym} 700 -840 0 0 {name=CA1[1:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l30 lab=ind_p}
C {devices/lab_pin.sym} 700 -810 0 0 {name=l31 lab=unit_a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=MS1[1:0] l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l32 lab=unit_a1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l33 lab=switch1}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l34 lab=unit_b1}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -560 0 0 {name=CB1[1:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -590 0 0 {name=l36 lab=ind_n}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l37 lab=unit_b1}

C {sg13g2_pr/cap_cmim.sym} 1100 -840 0 0 {name=CA2[3:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -870 0 0 {name=l40 lab=ind_p}
C {devices/lab_pin.sym} 1100 -810 0 0 {name=l41 lab=unit_a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MS2[3:0] l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l42 lab=unit_a2}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l43 lab=switch2}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l44 lab=unit_b2}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -560 0 0 {name=CB2[3:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -590 0 0 {name=l46 lab=ind_n}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l47 lab=unit_b2}

C {sg13g2_pr/cap_cmim.sym} 1500 -840 0 0 {name=CA3[7:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -870 0 0 {name=l50 lab=ind_p}
C {devices/lab_pin.sym} 1500 -810 0 0 {name=l51 lab=unit_a3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MS3[7:0] l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l52 lab=unit_a3}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l53 lab=switch3}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l54 lab=unit_b3}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -560 0 0 {name=CB3[7:0] model=cap_cmim w=4.83u l=4.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -590 0 0 {name=l56 lab=ind_n}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l57 lab=unit_b3}

T {Bit drivers and off-state bias, one set per bit} 300 -400 0 0 0.3 0.3 {}
T {The second inverter feeds the divider from vdd, so the band pins drive gates only} 300 -370 0 0 0.2 0.2 {}
T {100 kohm halves hold an off switch near vdd/2, 6 uA per bit at 1 while enabled} 300 -345 0 0 0.2 0.2 {}
T {50 kohm from each switch node keeps the off unit from loading the tank} 300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPC[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l61 lab=band3,band2,band1,band0}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l62 lab=switch3,switch2,switch1,switch0}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MNC[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l64 lab=switch3,switch2,switch1,switch0}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l65 lab=band3,band2,band1,band0}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l67 lab=vss}
T {complement inverter, static load only} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPT[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l68 lab=nor3,nor2,nor1,nor0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l69 lab=switch3,switch2,switch1,switch0}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l70 lab=true3,true2,true1,true0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=MNT[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l72 lab=true3,true2,true1,true0}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l73 lab=switch3,switch2,switch1,switch0}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l75 lab=vss}
T {NOR with enb, so the dividers draw nothing while disabled} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=RT[3:0] w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l76 lab=true3,true2,true1,true0}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l77 lab=mid3,mid2,mid1,mid0}
C {sg13g2_pr/rppd.sym} 1300 -40 0 0 {name=RB[3:0] w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l78 lab=mid3,mid2,mid1,mid0}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l79 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RA[3:0] w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l80 lab=unit_a3,unit_a2,unit_a1,unit_a0}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l81 lab=mid3,mid2,mid1,mid0}
C {sg13g2_pr/rppd.sym} 1700 -40 0 0 {name=RC[3:0] w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l82 lab=unit_b3,unit_b2,unit_b1,unit_b0}
C {devices/lab_pin.sym} 1700 -10 0 0 {name=l83 lab=mid3,mid2,mid1,mid0}
T {Enable gating} 800 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPE[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_MPE[3:0]_t lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_MPE[3:0]_g lab=enb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MPE[3:0]_b lab=nor3,nor2,nor1,nor0}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_MPE[3:0]_w lab=vdd}
T {series with MPT, off while disabled} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MNE[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l_MNE[3:0]_t lab=true3,true2,true1,true0}
C {devices/lab_pin.sym} 780 360 0 0 {name=l_MNE[3:0]_g lab=enb}
C {devices/lab_pin.sym} 820 390 0 1 {name=l_MNE[3:0]_b lab=vss}
C {devices/lab_pin.sym} 820 360 0 1 {name=l_MNE[3:0]_w lab=vss}
T {holds every true bit low while disabled} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l_MEP_t lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l_MEP_g lab=en}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l_MEP_b lab=enb}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_MEP_w lab=vdd}
T {local enable inverter} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l_MEN_t lab=enb}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l_MEN_g lab=en}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l_MEN_b lab=vss}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l_MEN_w lab=vss}
