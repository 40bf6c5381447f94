v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea: PMOS-input folded-cascode error amplifier on AUX (sg13_hv).
FBE on the output side; VREF_I and VRAMP are two + inputs in parallel, so the lower of the two wins (soft start, design review R2).
Fixed bias from IB_EA (5 uA pulled out by the bias block); load boost from the replica mirror (RS/RD, VBN_BOOST);
start-up boost of tail and sinks while BOOST is high. Output AMPOUT carries the dominant pole (Cc in core).} -40 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AUX}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=FBE}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VREF_I}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VRAMP}
C {opin.sym} -400 -250 0 0 {name=p6 lab=AMPOUT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=IB_EA}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VBN_BOOST}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=RS}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=RD}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=BOOST}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AUX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_EA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB_EA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AUX}
T {diode of the 5 uA reference; W/L 2 keeps Vsg near 1.25 V} 40 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MBP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=AUX}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IB_EA}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AUX}
T {half copy, 2.5 uA into the VBN diode} 40 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MBN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {VBN diode: 2.5 uA at W/L 1; the sinks are 2.4x} 40 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MBP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=AUX}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=IB_EA}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VCN}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=AUX}
T {2.5 uA into the NMOS cascode-bias diode} 40 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MCN l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VCN}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {W/L 0.5/9: VCN about 1.5 V, so XA and XB sit near 0.5 V and M9/M10 stay saturated at 20 mA (at 1/4 they sat at 0.17 V, in triode)} 40 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VCP}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {2.5 uA out of the PMOS cascode-bias diode} 40 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MCP l=2.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=AUX}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VCP}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=AUX}
T {W/L 1/2.5: VCP about AUX - 1.35 V, so YA and YB sit about 0.4 V below AUX: M1/M2 saturated, AMPOUT up to about AUX - 0.65 V} 40 1240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M16 l=2u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=AUX}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=IB_EA}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=AUX}
T {fixed tail 6 uA (1.2x MBP): light-load gm sets the 0.1 mA crossover} 640 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M16B l=2u w=4.8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=AUX}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=IB_EA}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=TAILB}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=AUX}
T {start-up tail boost 24 uA: slews AMPOUT behind the ramp (R2)} 640 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=TAILB}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=BOOSTB}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=AUX}
T {boost switch, on while BOOST is high} 640 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M15 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l41 lab=RS}
C {lab_pin.sym} 580 600 0 0 {name=l42 lab=RD}
C {lab_pin.sym} 620 630 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 620 600 0 1 {name=l44 lab=AUX}
T {load boost: 4x the replica current (80 uA at 20 mA) lifts the 20 mA crossover for PSR} 640 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l45 lab=AUX}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=BOOST}
C {lab_pin.sym} 620 830 0 1 {name=l47 lab=BOOSTB}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=AUX}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MINVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l49 lab=BOOSTB}
C {lab_pin.sym} 580 1000 0 0 {name=l50 lab=BOOST}
C {lab_pin.sym} 620 1030 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l52 lab=VSS}
T {minimum inverter for BOOSTB} 640 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M17 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=FBE}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=XA}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=AUX}
T {input pair, 40 um2 each: moderate inversion from 3 to 40 uA; small input C keeps the FBE pole high} 1240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M18 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=VREF_I}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=AUX}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M18B l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=VRAMP}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=XB}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=AUX}
T {second + input: the ramp; off once VRAMP is well above VREF_I} 1240 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M7 l=8u w=16.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=XA}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VSS}
T {fixed sink 6 uA, equal to the fixed tail; 16.8u/8u (134 um2, two fingers ABBA with M8): its offset reaches the input\nthrough gm7 / gm of a pair side, 0.77 at 0.1 mA against 0.37 at 2 mA where trim nulls it; at 4.8u/2u it gave the\nload term a 0.21 % sigma, now 0.08 % (design failures, F51)} 1240 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M8 l=8u w=16.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 lab=XB}
C {lab_pin.sym} 1180 800 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1220 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l72 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M9 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l73 lab=XA}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 lab=VBN_BOOST}
C {lab_pin.sym} 1220 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l76 lab=VSS}
T {NMOS load boost, 160 um2 (R8: at least 100): W/L 10 on MNB's gate, about 3.7x the replica current, so the folded branches carry about 25 uA at 20 mA; Vdsat about 0.35 V} 1240 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M10 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 lab=XB}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=VBN_BOOST}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=M7B l=2u w=4.8u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l81 lab=XA}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1820 630 0 1 {name=l83 lab=S7B}
C {lab_pin.sym} 1820 600 0 1 {name=l84 lab=VSS}
T {start-up sink boost 36 uA a side, above the 30 uA boosted tail: no starved branch while slewing} 1840 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MS7B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l85 lab=S7B}
C {lab_pin.sym} 1780 800 0 0 {name=l86 lab=BOOST}
C {lab_pin.sym} 1820 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l88 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=M8B l=2u w=4.8u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l89 lab=XB}
C {lab_pin.sym} 1780 1000 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1820 1030 0 1 {name=l91 lab=S8B}
C {lab_pin.sym} 1820 1000 0 1 {name=l92 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MS8B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=S8B}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=BOOST}
C {lab_pin.sym} 1820 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l96 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l97 lab=AMPOUT}
C {lab_pin.sym} 2380 600 0 0 {name=l98 lab=VCN}
C {lab_pin.sym} 2420 630 0 1 {name=l99 lab=XA}
C {lab_pin.sym} 2420 600 0 1 {name=l100 lab=VSS}
T {NMOS cascodes, W/L 4} 2440 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l101 lab=XD}
C {lab_pin.sym} 2380 800 0 0 {name=l102 lab=VCN}
C {lab_pin.sym} 2420 830 0 1 {name=l103 lab=XB}
C {lab_pin.sym} 2420 800 0 1 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M3 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l105 lab=YA}
C {lab_pin.sym} 2380 200 0 0 {name=l106 lab=VCP}
C {lab_pin.sym} 2420 230 0 1 {name=l107 lab=AMPOUT}
C {lab_pin.sym} 2420 200 0 1 {name=l108 lab=AUX}
T {PMOS cascodes of the low-voltage cascode mirror, W/L 32 for a low Vsg at 25 uA: AMPOUT reaches about AUX - 0.65 V} 2440 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M4 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l109 lab=YB}
C {lab_pin.sym} 2380 400 0 0 {name=l110 lab=VCP}
C {lab_pin.sym} 2420 430 0 1 {name=l111 lab=XD}
C {lab_pin.sym} 2420 400 0 1 {name=l112 lab=AUX}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=M1 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l113 lab=AUX}
C {lab_pin.sym} 2380 -200 0 0 {name=l114 lab=XD}
C {lab_pin.sym} 2420 -170 0 1 {name=l115 lab=YA}
C {lab_pin.sym} 2420 -200 0 1 {name=l116 lab=AUX}
T {mirror load, gates on the diode side's cascode drain XD; W/L 16 keeps Vdsat near 0.3 V at the 25 uA of 20 mA load} 2440 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l117 lab=AUX}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=XD}
C {lab_pin.sym} 2420 30 0 1 {name=l119 lab=YB}
C {lab_pin.sym} 2420 0 0 1 {name=l120 lab=AUX}
