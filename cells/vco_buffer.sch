v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO output buffer} -120 -300 0 0 0.4 0.4 {}
T {Coupling cap, about 51 fF. The gate keeps 75 to
85 percent of the tank swing, and the tank sees
9 to 14 fF through it.} -260 110 0 0 0.2 0.2 {}
T {Self-bias, about 50 kohm. It settles the input
within the duty window: at 100 kohm the duty still
drifted 0.5 points across it at slow_cold. Through
the inverter gain it loads the tank by way of C1;
at 20 kohm it cost about 3 ns of start-up at freq_low.} 20 160 0 0 0.2 0.2 {}
T {P/N 3.0 puts the first trip point
within 5 mV of vdd/2 at the five corners.} 400 -140 0 0 0.2 0.2 {}
T {L = 0.18 um gives more current per gate
area than 0.13 um near threshold at
slow_cold. A wider pair pushes the tank
load past 15 fF.} 400 60 0 0 0.2 0.2 {}
T {P/N 2.8 centres the duty over the corners
with the divider load.} 820 -140 0 0 0.2 0.2 {}
T {Of the NMOS widths simulated from 0.5
to 1 um, 0.75 um gives the most swing
at slow_cold.} 820 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -250 -30 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1100 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -250 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -250 200 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -250 260 0 0 {name=p25 lab=en}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C1
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -100 -30 0 0 {name=p5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -100 30 0 0 {name=p6 sig_type=std_logic lab=gate}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1
w=0.5e-6
l=100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=p7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 100 130 0 0 {name=p8 sig_type=std_logic lab=stage1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2
l=0.18u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -130 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=p12 sig_type=std_logic lab=stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1
l=0.18u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=p13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 70 0 0 {name=p14 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 320 100 0 0 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=p16 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=M4
l=0.18u
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 -100 0 0 {name=p17 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 740 -130 0 0 {name=p18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -100 0 0 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -70 0 0 {name=p20 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M3
l=0.18u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 0 {name=p21 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 740 70 0 0 {name=p22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 100 0 0 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 130 0 0 {name=p24 sig_type=std_logic lab=vss}
T {Enable gating} 300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MF l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_MF_t lab=foot}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_MF_g lab=en}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_MF_b lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_MF_w lab=vss}
T {footer, twice M1 so the trip point moves little} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l_MPU_t lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=l_MPU_g lab=en}
C {devices/lab_pin.sym} 720 430 0 1 {name=l_MPU_b lab=stage1}
C {devices/lab_pin.sym} 720 400 0 1 {name=l_MPU_w lab=vdd}
T {holds stage1 high and out low while disabled; R1 then carries no current} 760 390 0 0 0.2 0.2 {}
