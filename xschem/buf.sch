v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: unity-gain OTA from AMPOUT to VG (the pass gate), complementary input (NMOS pair MN1/MN2 for high common mode,
PMOS pair MP1/MP2 for VG down to 0.4 V after a re-enable, design review R3), mirrored output branches MPO/MNO into VG.
Fixed tails from IB_BUF plus load-scaled tails (MPTB from the replica mirror, MNTB from VBN_BOOST: design review R1);
start-up tail boost while BOOST is high, when MPTS also holds MPT2 off. Transient pull-up MPT2: VOUT falling couples GT down through CFT and MPT2 sources
the gate charge the pass device needs in a 10 ns load step; RT and CGB make the path a high-pass above about 4 MHz, so the loop does not see it.
Settling window WIN (VRAMP below about half AUX): MDT and MDTN sixteen-fold at the same density, so GT comes down from AUX after the soft start in about 0.6 us.} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AUX}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=AMPOUT}
C {opin.sym} -400 -310 0 0 {name=p4 lab=VG}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=IB_BUF}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=RS}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=RD}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=VBN_BOOST}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=BOOST}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=FB}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=VRAMP}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MBPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AUX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_BUF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB_BUF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AUX}
T {diode of the 5 uA IB_BUF reference} 40 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MBPB2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=AUX}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IB_BUF}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VBNB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AUX}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MBNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VBNB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBNB}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {NMOS bias diode, 5 uA} 40 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=AUX}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=IB_BUF}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=TP}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=AUX}
T {PMOS-pair tail 5 uA} 40 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPTB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=RS}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=RD}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=TP}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=AUX}
T {load-scaled PMOS tail, K5 = 1 (20 uA at 20 mA)} 40 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=TN}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VBNB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {NMOS-pair tail 5 uA} 40 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNTB l=2.5u w=26.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=TN}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=VBN_BOOST}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {load-scaled NMOS tail, 1x MNB (60 uA at 20 mA); the TBC kicks it on a step} 40 1240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNS l=2u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=TNS}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=VBNB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {start-up tail boost 30 uA (R2); 15 uA let the start-up ring with the 20 mm pass device's gate, seq_ibias_late 1.2455 V at tt (F45)} 40 1440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=TN}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=BOOST}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=TNS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=DPS}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=AMPOUT}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=TN}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VSS}
T {NMOS pair, W/L 10: active for inputs above about 1.2 V} 640 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=DP2}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=FB}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=TN}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=TP}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=AMPOUT}
C {lab_pin.sym} 620 430 0 1 {name=l47 lab=DNS}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=AUX}
T {PMOS pair, W/L 10: active for inputs below about 1.8 V} 640 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=TP}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=FB}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=DN2}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=AUX}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=DPS l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=AUX}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=DPS}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=DPS}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=AUX}
T {sums MN1 and the mirrored MP2 current; MPO copies it 4x into VG; W/L 8: Vsg 1.29 V at ss_hot and 20 mA (1.60 V at W/L 4), so MPO stays saturated with VG at 2.16 V, AUX 3.0 V (F42)} 1240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=DP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=AUX}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=DP2}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=DP2}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=AUX}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP2M l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=AUX}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=DP2}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=DNS}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=AUX}
T {MN2's current folded onto the sink side} 1240 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=DNS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=DNS}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=DNS}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VSS}
T {sums MP1 and the mirrored MN2 current; MNO copies it 4x out of VG} 1240 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=DN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 lab=DN2}
C {lab_pin.sym} 1180 800 0 0 {name=l70 lab=DN2}
C {lab_pin.sym} 1220 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l72 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MN2M l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l73 lab=DPS}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 lab=DN2}
C {lab_pin.sym} 1220 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l76 lab=VSS}
T {MP2's current folded onto the source side} 1240 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPO l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l77 lab=AUX}
C {lab_pin.sym} 1780 0 0 0 {name=l78 lab=DPS}
C {lab_pin.sym} 1820 30 0 1 {name=l79 lab=VG}
C {lab_pin.sym} 1820 0 0 1 {name=l80 lab=AUX}
T {mirrored output branch, sources into VG; W/L 32: at 16 it sat at the edge of triode at ss_hot and 20 mA, the buffer loop gain 12 dB and PSR at 1 MHz 1.6 dB lower (F42)} 1840 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNO l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l81 lab=VG}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=DNS}
C {lab_pin.sym} 1820 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l84 lab=VSS}
T {mirrored output branch, sinks from VG (also takes MPT2's idle current)} 1840 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MDT l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l85 lab=AUX}
C {lab_pin.sym} 1780 500 0 0 {name=l86 lab=GB}
C {lab_pin.sym} 1820 530 0 1 {name=l87 lab=GB}
C {lab_pin.sym} 1820 500 0 1 {name=l88 lab=AUX}
T {bias diode of MPT2 (1/20 of it); MDTN 0.85 um (0.6 before): more idle pull-up for the 20 mm pass device, 3.5 uA more quiescent current in all (F43)} 1840 540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MDTN l=4u w=0.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l89 lab=GB}
C {lab_pin.sym} 1780 700 0 0 {name=l90 lab=VBNB}
C {lab_pin.sym} 1820 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l92 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CGB model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l93 lab=GB}
C {lab_pin.sym} 1800 930 0 0 {name=l94 lab=AUX}
T {1 pF: holds GB, so GT moves alone at high frequency} 1840 940 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2200 900 0 0 {name=RT w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l95 lab=GB}
C {lab_pin.sym} 2200 930 0 0 {name=l96 lab=GT}
T {10 kOhm (19 um, 12.7 before, F43): with CFT, a high-pass corner near 1.9 MHz (4 MHz with the 6.7 kOhm and 6 pF of F11)} 2240 940 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2200 1100 0 0 {name=CFT model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=l97 lab=GT}
C {lab_pin.sym} 2200 1130 0 0 {name=l98 lab=VOUT}
T {8.2 pF from VOUT: couples a fast VOUT drop onto MPT2's gate (F11); 74 um square, 63 before, for the 20 mm pass device's gate charge, within MIM.g's 5625 um2 a device (F43)} 2240 1140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2200 500 0 0 {name=MPT2 l=0.45u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l99 lab=AUX}
C {lab_pin.sym} 2180 500 0 0 {name=l100 lab=GT}
C {lab_pin.sym} 2220 530 0 1 {name=l101 lab=VG}
C {lab_pin.sym} 2220 500 0 1 {name=l102 lab=AUX}
T {transient pull-up, 800 um (F11): deep weak inversion at its idle current (about 12 uA at tt, estimated from the quiescent row, F43), still below strong inversion at the mA that a 130 mV drop at GT gives} 2240 540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 500 0 0 {name=MPTS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l103 lab=AUX}
C {lab_pin.sym} 2580 500 0 0 {name=l104 lab=BOOSTN}
C {lab_pin.sym} 2620 530 0 1 {name=l105 lab=GT}
C {lab_pin.sym} 2620 500 0 1 {name=l106 lab=AUX}
T {holds MPT2 off (GT at AUX) while BOOST is high: through a soft start, and while AUX itself is still rising (AUX last),
when GT lags AUX by RT times CFT times the AUX slew and MPT2 would pull VG up (design failures, F10)} 2640 540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 700 0 0 {name=MIBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l107 lab=AUX}
C {lab_pin.sym} 2580 700 0 0 {name=l108 lab=BOOST}
C {lab_pin.sym} 2620 730 0 1 {name=l109 lab=BOOSTN}
C {lab_pin.sym} 2620 700 0 1 {name=l110 lab=AUX}
T {BOOSTN = not BOOST, minimum inverter} 2640 740 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 900 0 0 {name=MIBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l111 lab=BOOSTN}
C {lab_pin.sym} 2580 900 0 0 {name=l112 lab=BOOST}
C {lab_pin.sym} 2620 930 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l114 lab=VSS}

T {settling window: MDT2 and MDTN2 join MDT and MDTN while VRAMP is below about half AUX (the soft start and about 1 us after it)} 3000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MW1P l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l115 lab=AUX}
C {lab_pin.sym} 2980 0 0 0 {name=l116 lab=VRAMP}
C {lab_pin.sym} 3020 30 0 1 {name=l117 lab=WIN}
C {lab_pin.sym} 3020 0 0 1 {name=l118 lab=AUX}
T {WIN = not VRAMP, its threshold near half AUX (1.5 V at AUX 3.0, 1.8 V at 3.6): the ramp runs on 0.7 to 0.9 V/us past VREF, so the window ends
about 1.1 us after BOOST falls at ss_hot and 1.3 us at tt (WS-7); L 1 um for a small crowbar current while VRAMP crosses} 3040 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MW1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l119 lab=WIN}
C {lab_pin.sym} 2980 200 0 0 {name=l120 lab=VRAMP}
C {lab_pin.sym} 3020 230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l122 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MW2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l123 lab=AUX}
C {lab_pin.sym} 2980 400 0 0 {name=l124 lab=WIN}
C {lab_pin.sym} 3020 430 0 1 {name=l125 lab=WINB}
C {lab_pin.sym} 3020 400 0 1 {name=l126 lab=AUX}
T {WINB = not WIN, minimum inverter} 3040 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MW2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l127 lab=WINB}
C {lab_pin.sym} 2980 600 0 0 {name=l128 lab=WIN}
C {lab_pin.sym} 3020 630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=l130 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 3000 800 0 0 {name=MW3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l147 lab=AUX}
C {lab_pin.sym} 2980 800 0 0 {name=l148 lab=WINB}
C {lab_pin.sym} 3020 830 0 1 {name=l149 lab=WN}
C {lab_pin.sym} 3020 800 0 1 {name=l150 lab=AUX}
T {WN = not WINB, MSWN's gate, minimum inverter} 3040 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1000 0 0 {name=MW3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l151 lab=WN}
C {lab_pin.sym} 2980 1000 0 0 {name=l152 lab=WINB}
C {lab_pin.sym} 3020 1030 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3020 1000 0 1 {name=l154 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1200 0 0 {name=MW4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l155 lab=AUX}
C {lab_pin.sym} 2980 1200 0 0 {name=l156 lab=WN}
C {lab_pin.sym} 3020 1230 0 1 {name=l157 lab=WP}
C {lab_pin.sym} 3020 1200 0 1 {name=l158 lab=AUX}
T {WP = not WN, MSWP's gate: one gate later, so the sink lets go of GB before the diode does; with both on WIN and WINB
the diode let go some 30 ns first and the sink pulled GB 76 mV below its bias, VOUT 9 mV up (ss_hot)} 3040 1240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1400 0 0 {name=MW4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l159 lab=WP}
C {lab_pin.sym} 2980 1400 0 0 {name=l160 lab=WN}
C {lab_pin.sym} 3020 1430 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 3020 1400 0 1 {name=l162 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=MDT2 l=0.45u w=600u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l131 lab=AUX}
C {lab_pin.sym} 3380 0 0 0 {name=l132 lab=GB}
C {lab_pin.sym} 3420 30 0 1 {name=l133 lab=XW}
C {lab_pin.sym} 3420 0 0 1 {name=l134 lab=AUX}
T {fifteen MDT (600 um): with MDTN2 the bias diode runs sixteen-fold at MDT's own density, so GB keeps its bias and MPT2 its idle current,
while GB and GT sink 16 MDTN currents (GT at 2.533 V 0.55 us after BOOST falls at ss_hot, its bias 2.52 V, WS-3); eight-fold left GT 60 mV high at ss_cold 2 us after EN} 3440 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 200 0 0 {name=MSWP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l135 lab=XW}
C {lab_pin.sym} 3380 200 0 0 {name=l136 lab=WP}
C {lab_pin.sym} 3420 230 0 1 {name=l137 lab=GB}
C {lab_pin.sym} 3420 200 0 1 {name=l138 lab=AUX}
T {MDT2's drain switch: its drop leaves MDT2 saturated, so the density holds} 3440 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=MSWN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l139 lab=GB}
C {lab_pin.sym} 3380 400 0 0 {name=l140 lab=WN}
C {lab_pin.sym} 3420 430 0 1 {name=l141 lab=YW}
C {lab_pin.sym} 3420 400 0 1 {name=l142 lab=VSS}
T {MDTN2's drain switch} 3440 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 600 0 0 {name=MDTN2 l=4u w=12.75u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=l143 lab=YW}
C {lab_pin.sym} 3380 600 0 0 {name=l144 lab=VBNB}
C {lab_pin.sym} 3420 630 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l146 lab=VSS}
T {fifteen MDTN (12.75 um at MDTN's 4 um length), in three 4.25 um fingers: fifteen 0.85 um fingers would have lengthened the core's longest row by 75 um;
no current while OFF, when VBNB is cut} 3440 640 0 0 0.2 0.2 {}

T {Hand-over sink at VG (design failures, F58): while the window is open MHI copies MPT2's idle current from GB, so the buffer needs no offset for it;
after the window CHS holds HS and MHF lets it fall, so MHI fades over a few us and the unboosted error amplifier takes over MPT2's idle at light load} 3800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=MHR l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l163 lab=AUX}
C {lab_pin.sym} 3780 0 0 0 {name=l164 lab=GB}
C {lab_pin.sym} 3820 30 0 1 {name=l165 lab=HD}
C {lab_pin.sym} 3820 0 0 1 {name=l166 lab=AUX}
T {two MDT (80 um): MPT2's idle over ten, about 2.9 uA at tt, so HS follows GB while the window is open; no current after it, HD at AUX} 3840 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3800 200 0 0 {name=MHD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l167 lab=HD}
C {lab_pin.sym} 3780 200 0 0 {name=l168 lab=HS}
C {lab_pin.sym} 3820 230 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3820 200 0 1 {name=l170 lab=VSS}
T {the mirror's diode while the window is open (MHS on); MHI is ten of it} 3840 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=MHS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l171 lab=HD}
C {lab_pin.sym} 3780 400 0 0 {name=l172 lab=WN}
C {lab_pin.sym} 3820 430 0 1 {name=l173 lab=HS}
C {lab_pin.sym} 3820 400 0 1 {name=l174 lab=VSS}
T {least switch: about 0.4 fC into CHS as WN falls, under 1 mV (estimated)} 3840 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3800 600 0 0 {name=MHI l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=l175 lab=VG}
C {lab_pin.sym} 3780 600 0 0 {name=l176 lab=HS}
C {lab_pin.sym} 3820 630 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 3820 600 0 1 {name=l178 lab=VSS}
T {ten MHD: MPT2's whole idle (twenty MDT) while the window is open; off at DC, HS at VSS} 3840 640 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3800 800 0 0 {name=MHF1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l179 lab=HS}
C {lab_pin.sym} 3780 800 0 0 {name=l180 lab=VBNB}
C {lab_pin.sym} 3820 830 0 1 {name=l181 lab=HF}
C {lab_pin.sym} 3820 800 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 900 0 0 {name=MHF2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 870 0 1 {name=l185 lab=HF}
C {lab_pin.sym} 3780 900 0 0 {name=l186 lab=VBNB}
C {lab_pin.sym} 3820 930 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3820 900 0 1 {name=l188 lab=VSS}
T {HS's floor, 0.3/40 um in two halves: tens of nA from MDTN's bias; HS falls 20 to 30 mV/us after the window, so MHI halves about each us, and HS rests at VSS,
its DC defined (F58: a diode 0.3/10 um in its place left HS nearly floating at DC, and loop's operating point at ss_cold, 0.1 mA, was not found;
with MHF it is found, but only by ngspice's transient fallback; 0.3/10 um here faded too fast, 3.09 us at ff_hot)} 3940 940 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3800 1000 0 0 {name=CHS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 970 0 0 {name=l183 lab=HS}
C {lab_pin.sym} 3800 1030 0 0 {name=l184 lab=VSS}
T {1 pF: holds HS after the window against coupling from WN and WP (30 fF of either would move HS 90 mV; 0.2 fF each as drawn)} 3840 1040 0 0 0.2 0.2 {}
