v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -680 -470 0 0 0.5 0.5 {}
T {cm_pre parks cmc at vbcm here and both outputs at vcm in menca_network, so Cc and Cs wake with the right charge} -680 -430 0 0 0.25 0.25 {}
C {iopin.sym} -400 170 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 320 0 1 {name=p2 lab=vss}
C {iopin.sym} -680 -300 0 1 {name=p3 lab=outp}
C {iopin.sym} 680 -300 0 0 {name=p4 lab=outn}
C {opin.sym} 0 -380 3 0 {name=p5 lab=cmc}
C {ipin.sym} -680 50 0 0 {name=p6 lab=vcm}
C {ipin.sym} -80 110 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -360 245 0 0 {name=p8 lab=phi1}
C {ipin.sym} -80 245 0 0 {name=p9 lab=phi2}
C {ipin.sym} 200 245 0 0 {name=p10 lab=cm_pre}

T {150 fF: CM divider gain 0.9 against the cmc gate load} -620 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 1 0 {name=Ccp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -300 3 0 {name=Ccn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N -680 -300 -560 -300 {lab=outp}
N -560 -300 -330 -300 {lab=outp}
N -560 -300 -560 -170 {lab=outp}
N 330 -300 560 -300 {lab=outn}
N 560 -300 680 -300 {lab=outn}
N 560 -300 560 -170 {lab=outn}
N -270 -300 0 -300 {lab=cmc}
N 0 -300 270 -300 {lab=cmc}
N 0 -380 0 -300 {lab=cmc}
N 0 -300 0 -200 {lab=cmc}
N 0 -200 0 -70 {lab=cmc}
N -260 -200 0 -200 {lab=cmc}
N 0 -200 260 -200 {lab=cmc}
N -260 -200 -260 -170 {lab=cmc}
N 260 -200 260 -170 {lab=cmc}

T {TG at the output level, 40 fF settles in well under 1 ns} -540 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -140 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -140 0 0 {name=l1 lab=phi1}
C {lab_pin.sym} -560 -140 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -140 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -140 0 0 {name=l3 lab=phi1b}
C {lab_pin.sym} -400 -140 0 1 {name=l4 lab=vdd}
N -560 -170 -400 -170 {lab=outp}
N -560 -110 -400 -110 {lab=sp_o}
N -400 -110 -400 -60 {lab=sp_o}
N -400 -60 -400 -10 {lab=sp_o}
N -400 -60 -360 -60 {lab=sp_o}
N -560 -10 -400 -10 {lab=sp_o}
C {lab_pin.sym} -560 -110 0 0 {name=l39 lab=sp_o}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 20 2 1 {name=M5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 20 0 0 {name=l5 lab=phi2}
C {lab_pin.sym} -560 20 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 20 2 1 {name=M5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 20 0 0 {name=l7 lab=phi2b}
C {lab_pin.sym} -400 20 0 1 {name=l8 lab=vdd}
N -680 50 -560 50 {lab=vcm}
N -560 50 -400 50 {lab=vcm}

T {Cs 40 fF (Cc/4) keeps the output load small} -380 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -330 -60 1 0 {name=Csp model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 330 -60 3 0 {name=Csn model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}

T {NMOS alone: cmc sits near vbcm, well below vdd - VTN} 20 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -140 0 0 {name=M2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -140 0 0 {name=l9 lab=phi1}
C {lab_pin.sym} -260 -140 0 1 {name=l10 lab=vss}
N -260 -110 -260 -60 {lab=sp_c}
N -260 -60 -260 -10 {lab=sp_c}
N -300 -60 -260 -60 {lab=sp_c}
C {lab_pin.sym} -260 -60 0 1 {name=l40 lab=sp_c}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 20 2 1 {name=M6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 20 0 0 {name=l11 lab=phi2}
C {lab_pin.sym} -260 20 0 1 {name=l12 lab=vss}
N -260 50 0 50 {lab=vbcm}
N 0 50 260 50 {lab=vbcm}
N 0 -10 0 50 {lab=vbcm}
N 0 50 0 110 {lab=vbcm}
N -80 110 0 110 {lab=vbcm}

T {cmc to vbcm: minimum width, the half-size dummy on preb takes back its charge} 20 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=M11n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -40 0 0 {name=l13 lab=cm_pre}
C {lab_pin.sym} 0 -40 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -40 0 0 {name=M11d l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -40 0 0 {name=l15 lab=preb}
C {lab_pin.sym} 160 -40 0 1 {name=l16 lab=vss}
N 0 -70 160 -70 {lab=cmc}
N 160 -70 200 -70 {lab=cmc}
N 200 -70 200 -10 {lab=cmc}
N 200 -10 160 -10 {lab=cmc}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 -140 0 1 {name=M4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -140 0 1 {name=l17 lab=phi1}
C {lab_pin.sym} 260 -140 0 0 {name=l18 lab=vss}
N 260 -110 260 -60 {lab=sn_c}
N 260 -60 260 -10 {lab=sn_c}
N 260 -60 300 -60 {lab=sn_c}
C {lab_pin.sym} 260 -60 0 0 {name=l41 lab=sn_c}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 20 2 0 {name=M8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 20 0 1 {name=l19 lab=phi2}
C {lab_pin.sym} 260 20 0 0 {name=l20 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 580 -140 0 1 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -140 0 1 {name=l21 lab=phi1}
C {lab_pin.sym} 560 -140 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -140 0 1 {name=M3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l23 lab=phi1b}
C {lab_pin.sym} 400 -140 0 0 {name=l24 lab=vdd}
N 400 -170 560 -170 {lab=outn}
N 400 -110 560 -110 {lab=sn_o}
N 400 -110 400 -60 {lab=sn_o}
N 400 -60 400 -10 {lab=sn_o}
N 360 -60 400 -60 {lab=sn_o}
N 400 -10 560 -10 {lab=sn_o}
C {lab_pin.sym} 560 -110 0 1 {name=l42 lab=sn_o}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 20 2 0 {name=M7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l25 lab=phi2}
C {lab_pin.sym} 560 20 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 20 2 0 {name=M7p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 20 0 1 {name=l27 lab=phi2b}
C {lab_pin.sym} 400 20 0 0 {name=l28 lab=vdd}
N 400 50 560 50 {lab=vcm}
N 560 50 680 50 {lab=vcm}
C {lab_pin.sym} 680 50 0 1 {name=l29 lab=vcm}

T {phase inverters, minimum size: they drive switch gates only} -400 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 200 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 290 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 290 0 1 {name=l31 lab=vss}
N -260 230 -260 245 {lab=phi1b}
N -260 245 -260 260 {lab=phi1b}
N -260 245 -220 245 {lab=phi1b}
C {lab_pin.sym} -220 245 0 1 {name=l32 lab=phi1b}
N -300 200 -320 200 {lab=phi1}
N -320 200 -320 245 {lab=phi1}
N -320 245 -320 290 {lab=phi1}
N -320 290 -300 290 {lab=phi1}
N -360 245 -320 245 {lab=phi1}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=vss}
N 20 230 20 245 {lab=phi2b}
N 20 245 20 260 {lab=phi2b}
N 20 245 60 245 {lab=phi2b}
C {lab_pin.sym} 60 245 0 1 {name=l35 lab=phi2b}
N -20 200 -40 200 {lab=phi2}
N -40 200 -40 245 {lab=phi2}
N -40 245 -40 290 {lab=phi2}
N -40 290 -20 290 {lab=phi2}
N -80 245 -40 245 {lab=phi2}

C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 290 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l37 lab=vss}
N 300 230 300 245 {lab=preb}
N 300 245 300 260 {lab=preb}
N 300 245 340 245 {lab=preb}
C {lab_pin.sym} 340 245 0 1 {name=l38 lab=preb}
N 260 200 240 200 {lab=cm_pre}
N 240 200 240 245 {lab=cm_pre}
N 240 245 240 290 {lab=cm_pre}
N 240 290 260 290 {lab=cm_pre}
N 200 245 240 245 {lab=cm_pre}

N -400 170 -260 170 {lab=vdd}
N -260 170 20 170 {lab=vdd}
N 20 170 300 170 {lab=vdd}
N -400 320 -260 320 {lab=vss}
N -260 320 20 320 {lab=vss}
N 20 320 300 320 {lab=vss}
