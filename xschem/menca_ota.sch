v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, main path. menca_boostn and menca_boostp drive the cascode gates from sinkp/n and foldp/n} -600 -520 0 0 0.4 0.4 {}
T {Half of each sink sits on vbn, so cmc only trims the branch current and the CM loop gain is halved} -600 -490 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=cmc}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=vbt}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vbn}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vbp}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=ncas_p}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=ncas_n}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=pcas_p}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=pcas_n}
C {opin.sym} -600 -120 0 0 {name=p15 lab=sinkp}
C {opin.sym} -600 -100 0 0 {name=p16 lab=sinkn}
C {opin.sym} -600 -80 0 0 {name=p17 lab=foldp}
C {opin.sym} -600 -60 0 0 {name=p18 lab=foldn}

N -200 -400 20 -400 {lab=vdd}
N 20 -400 380 -400 {lab=vdd}
N 20 -400 20 -360 {lab=vdd}
N 380 -400 380 -360 {lab=vdd}
C {lab_pin.sym} -200 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}

T {folded sources} 80 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=MP1 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 1 {name=MP2 l=1u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
T {75 uA at 0.5 uA/um, so source and cascode\nfit in 0.28 V at slow_hot} 480 -360 0 0 0.2 0.2 {}
N 20 -300 20 -280 {lab=foldp}
N 20 -280 20 -260 {lab=foldp}
N 20 -280 140 -280 {lab=foldp}
N 140 -280 140 -180 {lab=foldp}
C {lab_pin.sym} 20 -280 0 0 {name=l6 sig_type=std_logic lab=foldp}
N 380 -300 380 -280 {lab=foldn}
N 380 -280 380 -260 {lab=foldn}
N 260 -280 380 -280 {lab=foldn}
N 260 -280 260 -180 {lab=foldn}
C {lab_pin.sym} 380 -280 0 1 {name=l7 sig_type=std_logic lab=foldn}

T {PMOS cascodes} -200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 0 0 {name=MP3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -230 0 0 {name=l8 sig_type=std_logic lab=pcas_p}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -230 0 1 {name=MP4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l10 sig_type=std_logic lab=pcas_n}
C {lab_pin.sym} 380 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {25 uA. Boosted; 40u keeps about 100 fF of gate\non the booster, twice that halved its crossing} 480 -250 0 0 0.2 0.2 {}

N 20 -200 20 -160 {lab=outp}
N 20 -160 20 -130 {lab=outp}
C {lab_pin.sym} 20 -160 0 0 {name=l12 sig_type=std_logic lab=outp}
N 380 -200 380 -160 {lab=outn}
N 380 -160 380 -130 {lab=outn}
C {lab_pin.sym} 380 -160 0 1 {name=l13 sig_type=std_logic lab=outn}

T {input pair} 160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -150 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 1 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 -150 0 0 {name=l17 sig_type=std_logic lab=vss}
T {50 uA each, weak inversion for gm} 480 -160 0 0 0.2 0.2 {}
N 140 -120 140 -80 {lab=tail}
N 260 -120 260 -80 {lab=tail}
N 140 -80 200 -80 {lab=tail}
N 200 -80 260 -80 {lab=tail}
N 200 -80 200 -30 {lab=tail}
C {lab_pin.sym} 200 -80 0 1 {name=l18 sig_type=std_logic lab=tail}

T {tail} 220 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MT l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l19 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 200 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {100 uA at 0.625 uA/um, so it keeps its current\ndown to 0.10 V at slow_cold} 220 10 0 0 0.2 0.2 {}

T {NMOS cascodes} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l21 sig_type=std_logic lab=ncas_p}
C {lab_pin.sym} 20 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 1 {name=MN4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l23 sig_type=std_logic lab=ncas_n}
C {lab_pin.sym} 380 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {25 uA. Boosted, so L=0.5u is enough} 480 -110 0 0 0.2 0.2 {}
N 20 -70 20 0 {lab=sinkp}
N 20 0 20 30 {lab=sinkp}
N -140 0 20 0 {lab=sinkp}
N -140 0 -140 30 {lab=sinkp}
C {lab_pin.sym} -140 0 0 0 {name=l25 sig_type=std_logic lab=sinkp}
N 380 -70 380 0 {lab=sinkn}
N 380 0 380 30 {lab=sinkn}
N 380 0 540 0 {lab=sinkn}
N 540 0 540 30 {lab=sinkn}
C {lab_pin.sym} 540 0 0 1 {name=l26 sig_type=std_logic lab=sinkn}

T {sinks} -200 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 60 0 0 {name=MN1B l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 60 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1A l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l29 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 1 {name=MN2A l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l31 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 380 60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 1 {name=MN2B l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 60 0 0 {name=l34 sig_type=std_logic lab=vss}
T {12.5 uA each, L=2u for output resistance} 600 40 0 0 0.2 0.2 {}

N -200 150 -140 150 {lab=vss}
N -140 150 20 150 {lab=vss}
N 20 150 200 150 {lab=vss}
N 200 150 380 150 {lab=vss}
N 380 150 540 150 {lab=vss}
N -140 90 -140 150 {lab=vss}
N 20 90 20 150 {lab=vss}
N 200 30 200 150 {lab=vss}
N 380 90 380 150 {lab=vss}
N 540 90 540 150 {lab=vss}
C {lab_pin.sym} -200 150 0 0 {name=l35 sig_type=std_logic lab=vss}
