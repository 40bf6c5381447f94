v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lshift: EN and TRIM3..0 from DVDD logic to AUX logic, true and complement; DVDD_ok forces ENA low while DVDD is absent} -60 -420 0 0 0.45 0.45 {}
T {Per bit: lv inverter on DVDD, hv cross-coupled PMOS latch on AUX pulled by hv NMOS gated by the bit and its complement, hv output inverters.} -60 -370 0 0 0.3 0.3 {}
T {Static AUX current: the DVDD_ok pull-up only (latches and inverters rest with no path); DVDD_ok trips at about DVDD 0.8 V, above the latch flip point.} -60 -340 0 0 0.3 0.3 {}
C {iopin.sym} -40 -240 0 0 {name=p1 lab=DVDD}
C {iopin.sym} 70 -240 0 0 {name=p2 lab=AUX}
C {iopin.sym} 180 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} 290 -240 0 0 {name=p4 lab=EN}
C {ipin.sym} 400 -240 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} 510 -240 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 620 -240 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} 730 -240 0 0 {name=p8 lab=TRIM0}
C {opin.sym} 840 -240 0 0 {name=p9 lab=ENA}
C {opin.sym} 950 -240 0 0 {name=p10 lab=ENAB}
C {opin.sym} 1060 -240 0 0 {name=p11 lab=T3}
C {opin.sym} 1170 -240 0 0 {name=p12 lab=T3B}
C {opin.sym} 1280 -240 0 0 {name=p13 lab=T2}
C {opin.sym} 1390 -240 0 0 {name=p14 lab=T2B}
C {opin.sym} 1500 -240 0 0 {name=p15 lab=T1}
C {opin.sym} 1610 -240 0 0 {name=p16 lab=T1B}
C {opin.sym} 1720 -240 0 0 {name=p17 lab=T0}
C {opin.sym} 1830 -240 0 0 {name=p18 lab=T0B}
T {bit EN} -60 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l20 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=INB_E}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=DVDD}
T {lv input inverter on DVDD: minimum L, P twice N for a mid-rail trip; it only drives one hv gate} 130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNIE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 140 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 110 0 1 {name=l24 sig_type=std_logic lab=INB_E}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MNAE
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 280 0 0 {name=l27 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=QB_E}
C {lab_pin.sym} 20 310 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {latch pull-down, gate at DVDD level: W/L 9 sinks about 6x the latch PMOS at DVDD 1.08 V, ss, -40 C, and flips the latch below the DVDD_ok trip} 130 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MNBE
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 420 0 0 {name=l31 sig_type=std_logic lab=INB_E}
C {lab_pin.sym} 20 390 0 1 {name=l32 sig_type=std_logic lab=Q_E}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MPAE
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 560 0 0 {name=l35 sig_type=std_logic lab=Q_E}
C {lab_pin.sym} 20 530 0 1 {name=l36 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 590 0 1 {name=l37 sig_type=std_logic lab=QB_E}
C {lab_pin.sym} 20 560 0 1 {name=l38 sig_type=std_logic lab=AUX}
T {cross-coupled latch PMOS, long and narrow (about 7 uA at full gate drive) so the DVDD-level NMOS wins; rise time a few ns} 130 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPBE
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 700 0 0 {name=l39 sig_type=std_logic lab=QB_E}
C {lab_pin.sym} 20 670 0 1 {name=l40 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 730 0 1 {name=l41 sig_type=std_logic lab=Q_E}
C {lab_pin.sym} 20 700 0 1 {name=l42 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MNRE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 840 0 0 {name=l43 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 20 810 0 1 {name=l44 sig_type=std_logic lab=Q_E}
C {lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {reset while DVDD is absent (DOKB high): both latch NMOS are then off and Q, QB would float high, leaving the output inverters half on; this sets bit low} 130 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MPN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 980 0 0 {name=l47 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 20 950 0 1 {name=l48 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 1010 0 1 {name=l49 sig_type=std_logic lab=NOR_X}
C {lab_pin.sym} 20 980 0 1 {name=l50 sig_type=std_logic lab=AUX}
T {ENA = NOR(QB_E, DOKB): high only when EN is high and DVDD is present} 130 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MPN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1120 0 0 {name=l51 sig_type=std_logic lab=QB_E}
C {lab_pin.sym} 20 1090 0 1 {name=l52 sig_type=std_logic lab=NOR_X}
C {lab_pin.sym} 20 1150 0 1 {name=l53 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 1120 0 1 {name=l54 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MNN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1260 0 0 {name=l55 sig_type=std_logic lab=QB_E}
C {lab_pin.sym} 20 1230 0 1 {name=l56 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 1290 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1260 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1400 0 0 {name=l59 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 20 1370 0 1 {name=l60 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 1430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MPEB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1540 0 0 {name=l63 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 1510 0 1 {name=l64 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 1570 0 1 {name=l65 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 20 1540 0 1 {name=l66 sig_type=std_logic lab=AUX}
T {ENAB = not ENA, so DVDD absent gives ENAB high} 130 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=MNEB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1680 0 0 {name=l67 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 1650 0 1 {name=l68 sig_type=std_logic lab=ENAB}
C {lab_pin.sym} 20 1710 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {bit TRIM3} 840 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPI3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 0 0 0 {name=l71 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 -30 0 1 {name=l72 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 920 30 0 1 {name=l73 sig_type=std_logic lab=INB_3}
C {lab_pin.sym} 920 0 0 1 {name=l74 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MNI3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 140 0 0 {name=l75 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 110 0 1 {name=l76 sig_type=std_logic lab=INB_3}
C {lab_pin.sym} 920 170 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 140 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 280 0 0 {name=MNA3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 280 0 0 {name=l79 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 250 0 1 {name=l80 sig_type=std_logic lab=QB_3}
C {lab_pin.sym} 920 310 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 280 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MNB3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 420 0 0 {name=l83 sig_type=std_logic lab=INB_3}
C {lab_pin.sym} 920 390 0 1 {name=l84 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 450 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 420 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 560 0 0 {name=MPA3
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 560 0 0 {name=l87 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 530 0 1 {name=l88 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 920 590 0 1 {name=l89 sig_type=std_logic lab=QB_3}
C {lab_pin.sym} 920 560 0 1 {name=l90 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MPB3
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 700 0 0 {name=l91 sig_type=std_logic lab=QB_3}
C {lab_pin.sym} 920 670 0 1 {name=l92 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 920 730 0 1 {name=l93 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 700 0 1 {name=l94 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 840 0 0 {name=MNR3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 840 0 0 {name=l95 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 920 810 0 1 {name=l96 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 870 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 840 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 980 0 0 {name=MPT3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 980 0 0 {name=l99 sig_type=std_logic lab=QB_3}
C {lab_pin.sym} 920 950 0 1 {name=l100 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 920 1010 0 1 {name=l101 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 980 0 1 {name=l102 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1120 0 0 {name=MNT3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1120 0 0 {name=l103 sig_type=std_logic lab=QB_3}
C {lab_pin.sym} 920 1090 0 1 {name=l104 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1150 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1120 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1260 0 0 {name=MPTB3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 1260 0 0 {name=l107 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 1230 0 1 {name=l108 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 920 1290 0 1 {name=l109 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 920 1260 0 1 {name=l110 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MNTB3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 1400 0 0 {name=l111 sig_type=std_logic lab=Q_3}
C {lab_pin.sym} 920 1370 0 1 {name=l112 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 920 1430 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {bit TRIM2} 1740 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPI2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l115 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1820 -30 0 1 {name=l116 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1820 30 0 1 {name=l117 sig_type=std_logic lab=INB_2}
C {lab_pin.sym} 1820 0 0 1 {name=l118 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=MNI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 140 0 0 {name=l119 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1820 110 0 1 {name=l120 sig_type=std_logic lab=INB_2}
C {lab_pin.sym} 1820 170 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 0 0 {name=MNA2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 280 0 0 {name=l123 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1820 250 0 1 {name=l124 sig_type=std_logic lab=QB_2}
C {lab_pin.sym} 1820 310 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 280 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=MNB2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 420 0 0 {name=l127 sig_type=std_logic lab=INB_2}
C {lab_pin.sym} 1820 390 0 1 {name=l128 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 450 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 420 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 560 0 0 {name=MPA2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 560 0 0 {name=l131 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 530 0 1 {name=l132 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1820 590 0 1 {name=l133 sig_type=std_logic lab=QB_2}
C {lab_pin.sym} 1820 560 0 1 {name=l134 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MPB2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 700 0 0 {name=l135 sig_type=std_logic lab=QB_2}
C {lab_pin.sym} 1820 670 0 1 {name=l136 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1820 730 0 1 {name=l137 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 700 0 1 {name=l138 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 840 0 0 {name=MNR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 840 0 0 {name=l139 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 1820 810 0 1 {name=l140 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 870 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 840 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 980 0 0 {name=MPT2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 980 0 0 {name=l143 sig_type=std_logic lab=QB_2}
C {lab_pin.sym} 1820 950 0 1 {name=l144 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1820 1010 0 1 {name=l145 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1820 980 0 1 {name=l146 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1120 0 0 {name=MNT2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1120 0 0 {name=l147 sig_type=std_logic lab=QB_2}
C {lab_pin.sym} 1820 1090 0 1 {name=l148 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1820 1150 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1120 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1260 0 0 {name=MPTB2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1260 0 0 {name=l151 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 1230 0 1 {name=l152 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1820 1290 0 1 {name=l153 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1820 1260 0 1 {name=l154 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MNTB2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1400 0 0 {name=l155 sig_type=std_logic lab=Q_2}
C {lab_pin.sym} 1820 1370 0 1 {name=l156 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1820 1430 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {bit TRIM1} 2640 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 0 0 0 {name=l159 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2720 -30 0 1 {name=l160 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2720 30 0 1 {name=l161 sig_type=std_logic lab=INB_1}
C {lab_pin.sym} 2720 0 0 1 {name=l162 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 140 0 0 {name=MNI1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 140 0 0 {name=l163 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2720 110 0 1 {name=l164 sig_type=std_logic lab=INB_1}
C {lab_pin.sym} 2720 170 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 140 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 280 0 0 {name=MNA1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 280 0 0 {name=l167 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2720 250 0 1 {name=l168 sig_type=std_logic lab=QB_1}
C {lab_pin.sym} 2720 310 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 280 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 420 0 0 {name=MNB1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 420 0 0 {name=l171 sig_type=std_logic lab=INB_1}
C {lab_pin.sym} 2720 390 0 1 {name=l172 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 450 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 420 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 560 0 0 {name=MPA1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 560 0 0 {name=l175 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 530 0 1 {name=l176 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2720 590 0 1 {name=l177 sig_type=std_logic lab=QB_1}
C {lab_pin.sym} 2720 560 0 1 {name=l178 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 700 0 0 {name=MPB1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 700 0 0 {name=l179 sig_type=std_logic lab=QB_1}
C {lab_pin.sym} 2720 670 0 1 {name=l180 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2720 730 0 1 {name=l181 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 700 0 1 {name=l182 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 840 0 0 {name=MNR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 840 0 0 {name=l183 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 2720 810 0 1 {name=l184 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 870 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 840 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 980 0 0 {name=MPT1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 980 0 0 {name=l187 sig_type=std_logic lab=QB_1}
C {lab_pin.sym} 2720 950 0 1 {name=l188 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2720 1010 0 1 {name=l189 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2720 980 0 1 {name=l190 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1120 0 0 {name=MNT1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1120 0 0 {name=l191 sig_type=std_logic lab=QB_1}
C {lab_pin.sym} 2720 1090 0 1 {name=l192 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2720 1150 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1120 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1260 0 0 {name=MPTB1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1260 0 0 {name=l195 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 1230 0 1 {name=l196 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2720 1290 0 1 {name=l197 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2720 1260 0 1 {name=l198 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1400 0 0 {name=MNTB1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 1400 0 0 {name=l199 sig_type=std_logic lab=Q_1}
C {lab_pin.sym} 2720 1370 0 1 {name=l200 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2720 1430 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1400 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {bit TRIM0} 3540 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPI0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 0 0 0 {name=l203 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3620 -30 0 1 {name=l204 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 3620 30 0 1 {name=l205 sig_type=std_logic lab=INB_0}
C {lab_pin.sym} 3620 0 0 1 {name=l206 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 140 0 0 {name=MNI0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 140 0 0 {name=l207 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3620 110 0 1 {name=l208 sig_type=std_logic lab=INB_0}
C {lab_pin.sym} 3620 170 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 140 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 280 0 0 {name=MNA0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 280 0 0 {name=l211 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3620 250 0 1 {name=l212 sig_type=std_logic lab=QB_0}
C {lab_pin.sym} 3620 310 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 280 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 420 0 0 {name=MNB0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 420 0 0 {name=l215 sig_type=std_logic lab=INB_0}
C {lab_pin.sym} 3620 390 0 1 {name=l216 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 450 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 420 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 560 0 0 {name=MPA0
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 560 0 0 {name=l219 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 530 0 1 {name=l220 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3620 590 0 1 {name=l221 sig_type=std_logic lab=QB_0}
C {lab_pin.sym} 3620 560 0 1 {name=l222 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 700 0 0 {name=MPB0
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 700 0 0 {name=l223 sig_type=std_logic lab=QB_0}
C {lab_pin.sym} 3620 670 0 1 {name=l224 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3620 730 0 1 {name=l225 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 700 0 1 {name=l226 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 840 0 0 {name=MNR0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 840 0 0 {name=l227 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 3620 810 0 1 {name=l228 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 870 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 840 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 980 0 0 {name=MPT0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 980 0 0 {name=l231 sig_type=std_logic lab=QB_0}
C {lab_pin.sym} 3620 950 0 1 {name=l232 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3620 1010 0 1 {name=l233 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3620 980 0 1 {name=l234 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1120 0 0 {name=MNT0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1120 0 0 {name=l235 sig_type=std_logic lab=QB_0}
C {lab_pin.sym} 3620 1090 0 1 {name=l236 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3620 1150 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1120 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1260 0 0 {name=MPTB0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1260 0 0 {name=l239 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 1230 0 1 {name=l240 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3620 1290 0 1 {name=l241 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3620 1260 0 1 {name=l242 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1400 0 0 {name=MNTB0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 1400 0 0 {name=l243 sig_type=std_logic lab=Q_0}
C {lab_pin.sym} 3620 1370 0 1 {name=l244 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3620 1430 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1400 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {DVDD_ok} 4440 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MPD
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4480 0 0 0 {name=l247 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 4520 -30 0 1 {name=l248 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 4520 30 0 1 {name=l249 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 4520 0 0 1 {name=l250 sig_type=std_logic lab=AUX}
T {DVDD_ok pull-up: gate on DVDD, so it is strong while DVDD is absent and weak (0.13 uA at ff, 105 C, AUX 3.6 V) while DVDD is present; DOKB high = DVDD absent} 4630 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 140 0 0 {name=MND
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4480 140 0 0 {name=l251 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 4520 110 0 1 {name=l252 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 4520 170 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 140 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {DVDD sensor: long so that it overpowers the pull-up only above DVDD about 0.8 V (0.7-0.85 V over corners), above the latch flip point} 4630 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 280 0 0 {name=MNC
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4480 280 0 0 {name=l255 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 4520 250 0 1 {name=l256 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 4520 310 0 1 {name=l257 sig_type=std_logic lab=DOKB}
C {lab_pin.sym} 4520 280 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {NMOS capacitor, gate on AUX, channel on DOKB: while AUX rises faster than the weak pull-up can follow, it couples DOKB up with AUX (about 70 fF), so ENA does not follow AUX up} 4630 260 0 0 0.25 0.25 {}
