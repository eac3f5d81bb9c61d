v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias} -400 -1560 0 0 0.5 0.5 {}
T {Control inverters} 0 -1560 0 0 0.35 0.35 {}
T {Small inverters that drive
only switch gates} 40 -1250 0 0 0.2 0.2 {}
T {Reference diode, 15 - code units} 0 -1140 0 0 0.35 0.35 {}
T {Base of 8 units of 0.27u as fingers
of one device. The code 4 diode is
MN/9.7, set for start-up gm at code 0} 40 -950 0 0 0.2 0.2 {}
T {Group of 4, same unit as fingers} 440 -950 0 0 0.2 0.2 {}
T {Source switch, full vdd drive.
4u per unit keeps MN within 0.4%
of a plain diode at every corner} 440 -770 0 0 0.2 0.2 {}
T {Enable} 1700 -1140 0 0 0.35 0.35 {}
T {Gate to drain switch. It carries
only the charging current at enable
and has no DC drop} 1740 -950 0 0 0.2 0.2 {}
T {Diode-connects the trickle
device while disabled} 1740 -770 0 0 0.2 0.2 {}
T {Dummy diode and vvar hold for en = 0} 2600 -1140 0 0 0.35 0.35 {}
T {Same switch pair as the
reference diode} 2640 -950 0 0 0.2 0.2 {}
T {Level diode of the hold, at the current
density of MNL. It holds the pin near the
running vbn while disabled} 3040 -770 0 0 0.2 0.2 {}
T {Copy of the reference at a quarter, same switched groups} 0 -640 0 0 0.35 0.35 {}
T {One unit stands for each half of
the 8-unit base. A quarter-scale copy
needs 9 devices where stacks of 4,
8 and 16 needed 36, and each device
costs the same in every transient} 40 -450 0 0 0.2 0.2 {}
T {One unit for group 4} 840 -450 0 0 0.2 0.2 {}
T {Carries below 1 uA with
under 1 mV of drop} 840 -270 0 0 0.2 0.2 {}
T {Stack of 2 is about half a
unit, for group 2} 1240 -450 0 0 0.2 0.2 {}
T {Stack of 4 is about a
quarter, for group 1} 1640 -450 0 0 0.2 0.2 {}
T {vvar generator} 0 -140 0 0 0.35 0.35 {}
T {Ten 2u/2u fingers, about 1 uA each.
L = 2u for output resistance with
0.5 V of headroom. The width divides
the copy down and sets vvar's level
within 5 mV of the 36-unit copy at
tt and freq_low} 40 50 0 0 0.2 0.2 {}
T {Fourteen fingers feed the level
and the replica} 440 50 0 0 0.2 0.2 {}
T {Four units set the replica current.
At 5 uA the output is near 15 kohm, so
vraw recovers within the bypass window} 840 50 0 0 0.2 0.2 {}
T {Level diode, two 2.3u/8u fingers at 6 uA each,
which halves the level's impedance. Its VGS
follows the replica offset from V_mid
over ss cold, tt and ff hot. It sits 25 mV
lower than 2u/8u, because the drawn
core's gate wiring flattens the low tune
step at slow_cold. An rppd level here
moved vc from 0.53 to 0.66 V over the
resistor corners} 1240 50 0 0 0.2 0.2 {}
T {Replica of the varactor, L = 0.5u
and 2u fingers with source and well
on the level. Twelve fingers at 0.4 uA
each sit near the C-V midpoint} 1740 50 0 0 0.2 0.2 {}
T {Sink pair in weak inversion, saturated
down to the 0.14 V of vvar at ss cold} 2240 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -1360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -1320 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -1280 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -400 -1240 0 0 {name=p_bias0 lab=bias0}
C {devices/ipin.sym} -400 -1200 0 0 {name=p_bias1 lab=bias1}
C {devices/ipin.sym} -400 -1160 0 0 {name=p_bias2 lab=bias2}
C {devices/opin.sym} -400 -1120 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} -400 -1080 0 0 {name=p_vvar lab=vvar}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1450 0 0 {name=MENB_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -1420 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 80 -1450 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -1450 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1300 0 0 {name=MENB_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1330 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -1270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -1300 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -1300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1450 0 0 {name=MB0N_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -1420 0 1 {name=l10 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 480 -1450 0 0 {name=l11 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 520 -1450 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1300 0 0 {name=MB0N_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1330 0 1 {name=l13 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 520 -1270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -1300 0 0 {name=l15 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 520 -1300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1450 0 0 {name=MB1N_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1480 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -1420 0 1 {name=l18 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 880 -1450 0 0 {name=l19 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 920 -1450 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1300 0 0 {name=MB1N_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1330 0 1 {name=l21 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 920 -1270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -1300 0 0 {name=l23 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 920 -1300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1450 0 0 {name=MB2N_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1480 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1420 0 1 {name=l26 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1280 -1450 0 0 {name=l27 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1320 -1450 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1300 0 0 {name=MB2N_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1330 0 1 {name=l29 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1320 -1270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l31 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1320 -1300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=MD
l=0.13u
w=2.16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l33 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MG4
l=0.13u
w=1.08u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l37 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l38 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -820 0 0 {name=MS4
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l41 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l42 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l43 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 520 -820 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1000 0 0 {name=MG2
l=0.13u
w=0.54u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l45 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l46 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -820 0 0 {name=MS2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l49 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 920 -790 0 1 {name=l50 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l51 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1000 0 0 {name=MG1
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l54 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -820 0 0 {name=MS1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -850 0 1 {name=l57 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 -790 0 1 {name=l58 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 1280 -820 0 0 {name=l59 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1000 0 0 {name=MTN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l61 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=MTP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1030 0 1 {name=l65 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2220 -970 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l67 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2220 -1000 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -820 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l69 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 -820 0 0 {name=l71 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1000 0 0 {name=MQN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l73 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l74 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l75 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1000 0 0 {name=MQP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -1030 0 1 {name=l77 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3120 -970 0 1 {name=l78 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 3080 -1000 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3120 -1000 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -820 0 0 {name=MQD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -850 0 1 {name=l81 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -820 0 0 {name=l83 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2720 -820 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -820 0 0 {name=MHL
l=8u
w=15.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -850 0 1 {name=l85 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3120 -790 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 -820 0 0 {name=l87 sig_type=std_logic lab=dg}
C {devices/lab_pin.sym} 3120 -820 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MC8A
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l89 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=MC8B
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l93 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l95 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MC4
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l97 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l98 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l99 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=MCS4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l101 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l102 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l103 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=MC2[1:0]
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l105 sig_type=std_logic lab=pg,s2}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l106 sig_type=std_logic lab=s2,c2}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=MCS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l109 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l110 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l111 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MC1[3:0]
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l113 sig_type=std_logic lab=pg,s1[2:0]}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l114 sig_type=std_logic lab=s1[2:0],c1}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l115 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -320 0 0 {name=MCS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l117 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l118 sig_type=std_logic lab=gsrc}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l119 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPM
l=2u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l122 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 0 0 0 {name=l123 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPL
l=2u
w=28u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l126 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 480 0 0 0 {name=l127 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 0 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS
l=2u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l130 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l131 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNL
l=8u
w=4.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l133 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l135 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPR
l=0.5u
w=24u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l137 sig_type=std_logic lab=lvl}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l138 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l139 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l140 sig_type=std_logic lab=lvl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNK
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l141 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l143 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNS
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l145 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l147 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Disabled trickle} 1700 -640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -540 0 0 {name=MTRK l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l_MTRK_t lab=trk}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l_MTRK_g lab=vbn}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=l_MTRK_b lab=vss}
C {devices/lab_pin.sym} 1820 -540 0 1 {name=l_MTRK_w lab=vss}
T {four diode units; MN runs near 5 uA from it while disabled, so the tank rests near 0.85 V} 1860 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -540 0 0 {name=MTS l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l_MTS_t lab=vdd}
C {devices/lab_pin.sym} 2280 -540 0 0 {name=l_MTS_g lab=en}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=l_MTS_b lab=vbn}
C {devices/lab_pin.sym} 2320 -540 0 1 {name=l_MTS_w lab=vdd}
T {long starved source, about 60 nA while disabled and off while enabled} 2360 -550 0 0 0.2 0.2 {}
T {Start-up boost} 1700 -1560 0 0 0.35 0.35 {}
T {For about 20 ns after enable the switched groups are cut off, so the
core starts on the 8-unit base (code 7 current) whatever the code} 1740 -1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -1400 0 0 {name=RB w=0.5e-6 l=114e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -1430 0 0 {name=l_RB_t lab=dlyn}
C {devices/lab_pin.sym} 2300 -1370 0 0 {name=l_RB_b lab=enb}
T {60 kohm; rppd, not rhigh, for a 10% spread.
While disabled it recharges dlyn from enb,
to 96% after 100 ns off} 2340 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -1250 0 0 {name=CB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1280 0 0 {name=l_CB_t lab=dlyn}
C {devices/lab_pin.sym} 2300 -1220 0 0 {name=l_CB_b lab=vss}
T {0.5 pF; with RB, 0.69 RC is 21 ns. A longer
boost holds the swing 7 to 10% above its final
level once growth is done, which the 10%
settling band of the start-up time then counts} 2340 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1450 0 0 {name=MBI_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1480 0 1 {name=l_MBI_P_t lab=vdd}
C {devices/lab_pin.sym} 2880 -1450 0 0 {name=l_MBI_P_g lab=dlyn}
C {devices/lab_pin.sym} 2920 -1420 0 1 {name=l_MBI_P_b lab=boostn}
C {devices/lab_pin.sym} 2920 -1450 0 1 {name=l_MBI_P_w lab=vdd}
T {trips near vdd/2 as dlyn falls} 2960 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -1300 0 0 {name=MBI_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1330 0 1 {name=l_MBI_N_t lab=boostn}
C {devices/lab_pin.sym} 2880 -1300 0 0 {name=l_MBI_N_g lab=dlyn}
C {devices/lab_pin.sym} 2920 -1270 0 1 {name=l_MBI_N_b lab=vss}
C {devices/lab_pin.sym} 2920 -1300 0 1 {name=l_MBI_N_w lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -1400 0 0 {name=MBR l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -1430 0 1 {name=l_MBR_t lab=gsrc}
C {devices/lab_pin.sym} 3380 -1400 0 0 {name=l_MBR_g lab=boostn}
C {devices/lab_pin.sym} 3420 -1370 0 1 {name=l_MBR_b lab=vss}
C {devices/lab_pin.sym} 3420 -1400 0 1 {name=l_MBR_w lab=vss}
T {common source switch of the switched groups of
the reference and of its copy; 32u adds under 0.3 mV at code 0} 3460 -1410 0 0 0.2 0.2 {}
T {vvar filter} 3400 -140 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=RF w=0.5e-6 l=3800e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l_RF_t lab=vraw}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l_RF_b lab=vvar}
T {2 Mohm. Far above the pole its own noise
falls as 1/(sqrt(R) C), so R is large} 3540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=CF[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l_CF_t lab=vvar}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l_CF_b lab=vss}
T {2 pF, a 4 us pole. The varactor gate
resistors return here. It is split in two,
as the kit's cap_cmim is at most 30 um a side} 3940 -10 0 0 0.2 0.2 {}
T {vvar hold while disabled} 0 260 0 0 0.35 0.35 {}
T {The reference current itself runs the hold, through MHL,
a copy of the replica and its sink, so the hold adds nothing
to the disabled current. dg falls to vss at enable and stops it} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=MHR l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_MHR_t lab=dg}
C {devices/lab_pin.sym} 80 520 0 0 {name=l_MHR_g lab=vraw}
C {devices/lab_pin.sym} 120 550 0 1 {name=l_MHR_b lab=vraw}
C {devices/lab_pin.sym} 120 520 0 1 {name=l_MHR_w lab=dg}
T {Copy of MPR} 100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MHN l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l_MHN_t lab=vraw}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l_MHN_g lab=dg}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l_MHN_b lab=vss}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l_MHN_w lab=vss}
T {Sink, a mirror of MHL at a ninth} 1700 620 0 0 0.2 0.2 {}
T {Filter bypass after enable} 2600 260 0 0 0.35 0.35 {}
T {The tank common mode falls about 0.3 V at enable and couples through
the varactor coupling capacitors into vvar. RF is shorted until dly2
has fallen below about vvar + Vth, 370 to 560 ns after enable, so
the generator takes that charge instead of the 4 us filter} 2640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 520 0 0 {name=MBYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 490 0 1 {name=l_MBYP_t lab=vdd}
C {devices/lab_pin.sym} 2680 520 0 0 {name=l_MBYP_g lab=en}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l_MBYP_b lab=dly2}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l_MBYP_w lab=vdd}
T {Recharges dly2 while disabled} 2700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 520 0 0 {name=RBY w=0.5e-6 l=870e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 490 0 0 {name=l_RBY_t lab=dly2}
C {devices/lab_pin.sym} 3100 550 0 0 {name=l_RBY_b lab=enb}
T {460 kohm} 3140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 520 0 0 {name=CBY[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 490 0 0 {name=l_CBY_t lab=dly2}
C {devices/lab_pin.sym} 3500 550 0 0 {name=l_CBY_b lab=vss}
T {2 pF, split in two as the kit's
cap_cmim is at most 30 um a side} 3540 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 520 0 0 {name=MBY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 490 0 1 {name=l_MBY_t lab=vraw}
C {devices/lab_pin.sym} 3880 520 0 0 {name=l_MBY_g lab=dly2}
C {devices/lab_pin.sym} 3920 550 0 1 {name=l_MBY_b lab=vvar}
C {devices/lab_pin.sym} 3920 520 0 1 {name=l_MBY_w lab=vss}
T {Bypass switch across RF} 3900 620 0 0 0.2 0.2 {}
