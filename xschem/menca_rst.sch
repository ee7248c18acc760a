v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Virtual-ground reset: a T-switch from the OTA output (a) to its input (b), clk high closes it} -120 -440 0 0 0.4 0.4 {}
T {While open, the middle node sits on vcm, so the output couples to the virtual ground through well under 1 fF} -120 -410 0 0 0.3 0.3 {}
C {iopin.sym} 200 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 1000 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -100 -240 0 0 {name=p3 lab=clk}
C {iopin.sym} 500 240 0 1 {name=p4 lab=vcm}
C {iopin.sym} -100 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -120 0 0 {name=p6 lab=vss}

T {local inverter} 180 -330 0 0 0.3 0.3 {}
T {drives both PMOS gates, about 90 fF} 180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=Mip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {lab_pin.sym} 520 -240 0 1 {name=l1 lab=clkb}
N 120 -150 120 -120 {lab=vss}
N -100 -120 120 -120 {lab=vss}
N 120 -180 160 -180 {lab=vss}
N 160 -180 160 -120 {lab=vss}
N 120 -120 160 -120 {lab=vss}

T {output-side gate} 300 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mna l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 1 {name=Mpa l=0.18u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l3 lab=vdd}
N 200 -60 320 -60 {lab=a}
N 320 -60 440 -60 {lab=a}
N 320 -60 320 -30 {lab=a}
N 440 -60 440 -30 {lab=a}
N 320 30 320 60 {lab=mid}
N 440 30 440 60 {lab=mid}
N 320 60 440 60 {lab=mid}
N 40 -180 40 0 {lab=clk}
N 40 0 280 0 {lab=clk}
N 480 0 520 0 {lab=clkb}
N 520 0 520 -240 {lab=clkb}

T {virtual-ground gate} 700 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mnb l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 1 {name=Mpb l=0.18u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l5 lab=vdd}
N 720 -60 840 -60 {lab=b}
N 840 -60 1000 -60 {lab=b}
N 720 -60 720 -30 {lab=b}
N 840 -60 840 -30 {lab=b}
N 720 30 720 60 {lab=mid}
N 840 30 840 60 {lab=mid}
N 720 60 840 60 {lab=mid}
N 640 0 680 0 {lab=clk}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=clk}
N 880 0 920 0 {lab=clkb}
C {lab_pin.sym} 920 0 0 1 {name=l7 lab=clkb}
T {each gate N 10u/0.35u + P 24u/0.18u: 1.5 kOhm at 0.6 V, slow_cold,} 640 120 0 0 0.2 0.2 {}
T {so the pair stays inside the 3 kOhm the reset loop tolerates} 640 140 0 0 0.2 0.2 {}

T {middle tie} 600 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=Mt l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 1 {name=l8 lab=vss}
N 440 60 580 60 {lab=mid}
N 580 60 720 60 {lab=mid}
N 580 60 580 130 {lab=mid}
C {lab_pin.sym} 580 60 0 1 {name=l10 lab=mid}
N 580 190 580 240 {lab=vcm}
N 500 240 580 240 {lab=vcm}
N 500 160 540 160 {lab=clkb}
C {lab_pin.sym} 500 160 0 0 {name=l9 lab=clkb}
T {NMOS alone on clkb: it turns on only after both PMOS gates are off,} 640 200 0 0 0.2 0.2 {}
T {so vcm never reaches the virtual ground while phi1a opens} 640 220 0 0 0.2 0.2 {}
