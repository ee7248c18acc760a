v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate unit, one per unit capacitor; clk high closes it} -120 -440 0 0 0.4 0.4 {}
C {iopin.sym} 200 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 600 60 0 0 {name=p2 lab=b}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=clk}
C {iopin.sym} -100 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=vss}

T {local inverter} 180 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=Mip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=Min l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -360 120 -360 {lab=vdd}
N 120 -360 120 -330 {lab=vdd}
N 120 -300 160 -300 {lab=vdd}
N 160 -300 160 -360 {lab=vdd}
N 120 -360 160 -360 {lab=vdd}
N -100 -240 40 -240 {lab=clk}
N 80 -300 40 -300 {lab=clk}
N 40 -300 40 -240 {lab=clk}
N 40 -240 40 -180 {lab=clk}
N 40 -180 80 -180 {lab=clk}
N 120 -270 120 -240 {lab=clkb}
N 120 -240 120 -210 {lab=clkb}
N 120 -240 520 -240 {lab=clkb}
N 120 -150 120 -120 {lab=vss}
N -100 -120 120 -120 {lab=vss}
N 120 -180 160 -180 {lab=vss}
N 160 -180 160 -120 {lab=vss}
N 120 -120 160 -120 {lab=vss}

T {gate} 360 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mn l=0.35u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=vss}
T {0.35u: most conductance per fF of gate at 0.6 V, slow_cold} 150 120 0 0 0.2 0.2 {}
T {(the longer 0.65u peak is per um, not per fF)} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 1 {name=Mp l=0.18u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l2 lab=vdd}
T {15u/0.18u with 6u N: 2.5 kOhm at worst (0.55 to 0.6 V, slow_cold)} 150 170 0 0 0.2 0.2 {}
T {against the 3 kOhm budget, 57 fF of gate} 150 190 0 0 0.2 0.2 {}
N 200 -60 320 -60 {lab=a}
N 320 -60 440 -60 {lab=a}
N 320 -60 320 -30 {lab=a}
N 440 -60 440 -30 {lab=a}
N 320 30 320 60 {lab=b}
N 440 30 440 60 {lab=b}
N 320 60 440 60 {lab=b}
N 440 60 600 60 {lab=b}
N 40 -180 40 0 {lab=clk}
N 40 0 280 0 {lab=clk}
N 480 0 520 0 {lab=clkb}
N 520 0 520 -240 {lab=clkb}
C {lab_pin.sym} 520 -240 0 1 {name=l3 lab=clkb}
