v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB: Cc senses the output CM on cmc, Cs refreshes it with vcm - vbcm each frame} -400 -520 0 0 0.4 0.4 {}
T {cm_pre parks cmc at vbcm here and both outputs at vcm in menca_network, so Cc and Cs start at the right charge} -400 -490 0 0 0.4 0.4 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -340 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -320 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=phi1}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=phi2}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=cm_pre}

T {phase inverters} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=phi1b}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=phi1}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=phi1b}
C {lab_pin.sym} 20 -380 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l9 lab=phi2b}
C {lab_pin.sym} 140 -300 0 0 {name=l10 lab=phi2}
C {lab_pin.sym} 180 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -410 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 140 -380 0 0 {name=l14 lab=phi2}
C {lab_pin.sym} 180 -350 0 0 {name=l15 lab=phi2b}
C {lab_pin.sym} 180 -380 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l17 lab=preb}
C {lab_pin.sym} 300 -300 0 0 {name=l18 lab=cm_pre}
C {lab_pin.sym} 340 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 -300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -410 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 300 -380 0 0 {name=l22 lab=cm_pre}
C {lab_pin.sym} 340 -350 0 0 {name=l23 lab=preb}
C {lab_pin.sym} 340 -380 0 0 {name=l24 lab=vdd}

T {sense caps, top plate on the high-impedance cmc} 0 -160 0 0 0.3 0.3 {}
T {150 fF: CM divider gain 0.9 against the cmc gate load} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=Ccp model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l25 lab=cmc}
C {lab_pin.sym} 0 -30 0 0 {name=l26 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 120 -60 0 0 {name=Ccn model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 0 {name=l27 lab=cmc}
C {lab_pin.sym} 120 -30 0 0 {name=l28 lab=outn}

T {refresh caps, Cc/4, so the output load stays small} 300 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=Csp model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l29 lab=sp_c}
C {lab_pin.sym} 300 -30 0 0 {name=l30 lab=sp_o}
C {sg13g2_pr/cap_cmim.sym} 420 -60 0 0 {name=Csn model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l31 lab=sn_c}
C {lab_pin.sym} 420 -30 0 0 {name=l32 lab=sn_o}

T {phi1: Cs across output and cmc} 0 60 0 0 0.3 0.3 {}
T {TG at the output level, 40 fF settles in well under 1 ns} 0 85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=phi1}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=sp_o}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 160 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 130 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 100 160 0 0 {name=l38 lab=phi1b}
C {lab_pin.sym} 140 190 0 0 {name=l39 lab=sp_o}
C {lab_pin.sym} 140 160 0 0 {name=l40 lab=vdd}
T {NMOS alone: cmc sits near vbcm, well below vdd - VTN} 240 85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=M2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l41 lab=cmc}
C {lab_pin.sym} 220 160 0 0 {name=l42 lab=phi1}
C {lab_pin.sym} 260 190 0 0 {name=l43 lab=sp_c}
C {lab_pin.sym} 260 160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 340 160 0 0 {name=l46 lab=phi1}
C {lab_pin.sym} 380 190 0 0 {name=l47 lab=sn_o}
C {lab_pin.sym} 380 160 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=M3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 460 160 0 0 {name=l50 lab=phi1b}
C {lab_pin.sym} 500 190 0 0 {name=l51 lab=sn_o}
C {lab_pin.sym} 500 160 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l53 lab=cmc}
C {lab_pin.sym} 580 160 0 0 {name=l54 lab=phi1}
C {lab_pin.sym} 620 190 0 0 {name=l55 lab=sn_c}
C {lab_pin.sym} 620 160 0 0 {name=l56 lab=vss}

T {phi2: Cs charged to vcm - vbcm} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} -20 340 0 0 {name=l58 lab=phi2}
C {lab_pin.sym} 20 370 0 0 {name=l59 lab=sp_o}
C {lab_pin.sym} 20 340 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 340 0 0 {name=M5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 310 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 100 340 0 0 {name=l62 lab=phi2b}
C {lab_pin.sym} 140 370 0 0 {name=l63 lab=sp_o}
C {lab_pin.sym} 140 340 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=M6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l65 lab=vbcm}
C {lab_pin.sym} 220 340 0 0 {name=l66 lab=phi2}
C {lab_pin.sym} 260 370 0 0 {name=l67 lab=sp_c}
C {lab_pin.sym} 260 340 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=M7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 340 340 0 0 {name=l70 lab=phi2}
C {lab_pin.sym} 380 370 0 0 {name=l71 lab=sn_o}
C {lab_pin.sym} 380 340 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 340 0 0 {name=M7p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 460 340 0 0 {name=l74 lab=phi2b}
C {lab_pin.sym} 500 370 0 0 {name=l75 lab=sn_o}
C {lab_pin.sym} 500 340 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l77 lab=vbcm}
C {lab_pin.sym} 580 340 0 0 {name=l78 lab=phi2}
C {lab_pin.sym} 620 370 0 0 {name=l79 lab=sn_c}
C {lab_pin.sym} 620 340 0 0 {name=l80 lab=vss}

T {precharge in power-down and the 25-cycle wait} 0 440 0 0 0.3 0.3 {}
T {outputs to vcm: two menca_tg cells in menca_network, because a plain gate here lets the waking OTA pull them off vcm} 0 465 0 0 0.25 0.25 {}
T {cmc to vbcm: minimum width, and a half-size dummy on preb takes back its charge} 480 465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=M11n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 510 0 0 {name=l97 lab=cmc}
C {lab_pin.sym} 460 540 0 0 {name=l98 lab=cm_pre}
C {lab_pin.sym} 500 570 0 0 {name=l99 lab=vbcm}
C {lab_pin.sym} 500 540 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=M11d l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l101 lab=cmc}
C {lab_pin.sym} 580 540 0 0 {name=l102 lab=preb}
C {lab_pin.sym} 620 570 0 0 {name=l103 lab=cmc}
C {lab_pin.sym} 620 540 0 0 {name=l104 lab=vss}
