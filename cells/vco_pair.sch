v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-reuse pair} 0 -560 0 0 0.5 0.5 {}
T {MP and MN carry the same current, so each half of the cycle reuses it.} 0 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -340 0 0 {name=p3 lab=ind_p}
C {devices/iopin.sym} 40 -300 0 0 {name=p4 lab=ind_n}
C {devices/ipin.sym} 40 -260 0 0 {name=p5 lab=vbn}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP l=0.13u w=57.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=gate_p}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=ind_p}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vdd}
T {twice MN, so both give similar gm at the shared current} 360 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN l=0.13u w=28.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=ind_n}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=gate_n}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 lab=vss}
T {9.7 times the code 4 diode of 11 units of 0.27u; sized for start-up gm, and the swing-limited current grows with it} 360 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l9 lab=ind_n}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l10 lab=gate_p}
T {0.3 pF, about three times the MP gate} 740 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=RP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l11 lab=gate_p}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l12 lab=ind_p}
T {20 kohm, wRC of 80 at 2.2 GHz for a lead under 3 degrees; loads the tank by 0.05 mS} 740 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l13 lab=ind_p}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l14 lab=gate_n}
T {0.22 pF, about four times the MN gate; a smaller CN lowers the MN gate swing and so the drain-gate stress} 1140 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RN w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l15 lab=gate_n}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l16 lab=vbn}
T {6.8 kohm, wRC of 21 at 2.2 GHz for a lead under 3 degrees; kept low because gm times RN CN slows the start-up common mode} 1140 -160 0 0 0.2 0.2 {}
