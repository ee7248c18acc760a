v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain booster for an NMOS cascode: holds sense at ref by driving the cascode gate from out} -400 -420 0 0 0.4 0.4 {}
T {PMOS input, because the cascode sources sit near 0.2 V} -400 -390 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=sense}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ref}
C {opin.sym} -400 -220 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbp}

N -100 -300 20 -300 {lab=vdd}
N 20 -300 300 -300 {lab=vdd}
N 300 -300 600 -300 {lab=vdd}
N 20 -300 20 -140 {lab=vdd}
N 300 -300 300 -270 {lab=vdd}
N 600 -300 600 -140 {lab=vdd}
C {lab_pin.sym} -100 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}

T {tail} 320 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MT l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -240 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -240 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {One 5u finger of the OTA's sources, about 2.5 uA} 320 -230 0 0 0.2 0.2 {}
N 300 -210 300 -170 {lab=tail}
N 200 -170 300 -170 {lab=tail}
N 300 -170 400 -170 {lab=tail}
C {lab_pin.sym} 300 -170 0 1 {name=l4 sig_type=std_logic lab=tail}

T {input pair} 150 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -110 0 0 {name=MA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -110 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} 200 -110 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 200 -170 200 -140 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -110 0 1 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -110 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 400 -170 400 -140 {lab=tail}
T {weak inversion for gm} 460 -150 0 0 0.2 0.2 {}

T {mirrors} 80 160 0 0 0.3 0.3 {}
N 200 -80 200 40 {lab=da}
N 200 40 200 70 {lab=da}
N 160 40 200 40 {lab=da}
N 160 40 160 100 {lab=da}
N 60 100 160 100 {lab=da}
C {lab_pin.sym} 200 40 0 1 {name=l9 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MDA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 1 {name=MCA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l11 sig_type=std_logic lab=vss}
N 20 -80 20 0 {lab=mirror}
N 20 0 20 70 {lab=mirror}
N 20 0 60 0 {lab=mirror}
N 60 0 60 -110 {lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -110 0 1 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -110 0 1 {name=l13 sig_type=std_logic lab=mirror}
N 400 -80 400 40 {lab=db}
N 400 40 400 70 {lab=db}
N 400 40 440 40 {lab=db}
N 440 40 440 100 {lab=db}
N 440 100 560 100 {lab=db}
C {lab_pin.sym} 400 40 0 0 {name=l14 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 1 {name=MDB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {L=1u on the output pair for gain} 640 -60 0 0 0.2 0.2 {}

T {output} 620 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -110 0 0 {name=MPO l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -110 0 0 {name=l16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 600 -110 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MNO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 100 0 1 {name=l18 sig_type=std_logic lab=vss}
N 600 -80 600 0 {lab=out}
N 600 0 600 70 {lab=out}
N 600 0 700 0 {lab=out}
N 700 0 700 30 {lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l19 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=CC model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
T {85 fF: the booster loop crosses near 32 MHz\nat typical, above 60 deg at every corner} 730 40 0 0 0.2 0.2 {}

N -100 200 20 200 {lab=vss}
N 20 200 200 200 {lab=vss}
N 200 200 400 200 {lab=vss}
N 400 200 600 200 {lab=vss}
N 600 200 700 200 {lab=vss}
N 20 130 20 200 {lab=vss}
N 200 130 200 200 {lab=vss}
N 400 130 400 200 {lab=vss}
N 600 130 600 200 {lab=vss}
N 700 90 700 200 {lab=vss}
C {lab_pin.sym} -100 200 0 0 {name=l20 sig_type=std_logic lab=vss}
