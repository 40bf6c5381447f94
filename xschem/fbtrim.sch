v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbtrim: feedback string and 4-bit trim tree of scirail (design review R7).
VOUT - Rtop (110 tiles) - 15 unit segments (16 taps) - Rbot (111 tiles) - VSS, 236 tiles in all.
Code c = T3..T0 (T3 the MSB) selects tap tp[c], which has R_below = 111 + (15 - c) tiles:
VOUT(c) = VFB * 236 / (126 - c); code 8 gives VOUT = 2 VFB; code 0 -6.35 %, code 15 +6.31 %,
largest step 0.949 % of VOUT at mid-code. FBT drives only a MOS gate, so no current flows
in the tree and switch resistance adds no DC error.} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VOUT}
C {opin.sym} -600 -450 0 0 {name=p2 lab=FBT}
C {iopin.sym} -600 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=T3}
C {ipin.sym} -600 -350 0 0 {name=p5 lab=T3B}
C {ipin.sym} -600 -320 0 0 {name=p6 lab=T2}
C {ipin.sym} -600 -290 0 0 {name=p7 lab=T2B}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=T1}
C {ipin.sym} -600 -230 0 0 {name=p9 lab=T1B}
C {ipin.sym} -600 -200 0 0 {name=p10 lab=T0}
C {ipin.sym} -600 -170 0 0 {name=p11 lab=T0B}
T {T3..T0 and their complements come from the level shifter at AUX level (3.0-3.6 V).} -600 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=RT[109:0]
w=2e-6
l=4.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -490 0 0 {name=l1 lab=VOUT,rt[109:1]}
C {lab_pin.sym} 0 -430 0 0 {name=l2 lab=rt[109:1],tp[0]}
T {Rtop: 110 unit tiles, each a separate instance (own mismatch draw).
Unit tile rppd w = 2 um, l = 4.65 um: 2.32 squares at 260 Ohm/sq
plus two 17.5 Ohm heads, about 636 Ohm; 236 tiles give about
150 kOhm, 8.0 uA at VOUT = 1.2 V (quiescent budget: divider 8 uA).
w = 2 um keeps the 1.5 % sheet mismatch small per tile; one tile
everywhere keeps the heads in the same ratio at every corner.} 40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RS[14:0]
w=2e-6
l=4.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l3 lab=tp[14:0]}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=tp[15:1]}
T {15 unit segments, one tile each: RS[k] from tp[k] to tp[k+1].
One segment is 1/236 = 0.424 % of the string (R7).} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=RB[110:0]
w=2e-6
l=4.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l5 lab=tp[15],rb[110:1]}
C {lab_pin.sym} 0 -50 0 0 {name=l6 lab=rb[110:1],VSS}
T {Rbot: 111 unit tiles (Rbot/unit = 111, R7): code 8 sits at
R_below = 118 of 236 tiles, VOUT = 2 VFB exactly.} 40 -100 0 0 0.2 0.2 {}
T {Trim tree: 30 sg13_hv_nmos switches, w = 1 um, l = 0.45 um (minimum l).
Gates at AUX (>= 3.0 V), channels near 0.6 V: Vgs >= 2.4 V, so one NMOS passes
the tap without a PMOS. About 1.8 kOhm each: four in series add 6.3-8.0 kOhm
to the 34-41 kOhm of the tap at mid-code (ss_cold to ff_hot), while the tree
adds only about 6 fF at FBT (the string's own body capacitance, about 120 fF
seen at FBT, dominates). Narrower switches would raise the series resistance
faster than they cut capacitance. Body at VSS.} 500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -560 0 0 {name=M1E[7:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -590 0 0 {name=l7 lab=tp[14],tp[12],tp[10],tp[8],tp[6],tp[4],tp[2],tp[0]}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=T0B}
C {lab_pin.sym} 580 -530 0 0 {name=l9 lab=a[7:0]}
C {lab_pin.sym} 580 -560 0 0 {name=l10 lab=VSS}
T {Level 1 (T0): even taps to a[j] while T0 is low} 620 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -440 0 0 {name=M1O[7:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -470 0 0 {name=l11 lab=tp[15],tp[13],tp[11],tp[9],tp[7],tp[5],tp[3],tp[1]}
C {lab_pin.sym} 540 -440 0 0 {name=l12 lab=T0}
C {lab_pin.sym} 580 -410 0 0 {name=l13 lab=a[7:0]}
C {lab_pin.sym} 580 -440 0 0 {name=l14 lab=VSS}
T {Level 1 (T0): odd taps to a[j] while T0 is high: a[j] = tp[2j + T0]} 620 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -320 0 0 {name=M2E[3:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l15 lab=a[6],a[4],a[2],a[0]}
C {lab_pin.sym} 540 -320 0 0 {name=l16 lab=T1B}
C {lab_pin.sym} 580 -290 0 0 {name=l17 lab=b[3:0]}
C {lab_pin.sym} 580 -320 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -200 0 0 {name=M2O[3:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -230 0 0 {name=l19 lab=a[7],a[5],a[3],a[1]}
C {lab_pin.sym} 540 -200 0 0 {name=l20 lab=T1}
C {lab_pin.sym} 580 -170 0 0 {name=l21 lab=b[3:0]}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=VSS}
T {Level 2 (T1): b[k] = a[2k + T1]} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -80 0 0 {name=M3E[1:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -110 0 0 {name=l23 lab=b[2],b[0]}
C {lab_pin.sym} 540 -80 0 0 {name=l24 lab=T2B}
C {lab_pin.sym} 580 -50 0 0 {name=l25 lab=c[1:0]}
C {lab_pin.sym} 580 -80 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 40 0 0 {name=M3O[1:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 10 0 0 {name=l27 lab=b[3],b[1]}
C {lab_pin.sym} 540 40 0 0 {name=l28 lab=T2}
C {lab_pin.sym} 580 70 0 0 {name=l29 lab=c[1:0]}
C {lab_pin.sym} 580 40 0 0 {name=l30 lab=VSS}
T {Level 3 (T2): c[m] = b[2m + T2]} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 160 0 0 {name=M4E
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 130 0 0 {name=l31 lab=c[0]}
C {lab_pin.sym} 540 160 0 0 {name=l32 lab=T3B}
C {lab_pin.sym} 580 190 0 0 {name=l33 lab=FBT}
C {lab_pin.sym} 580 160 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 280 0 0 {name=M4O
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=c[1]}
C {lab_pin.sym} 540 280 0 0 {name=l36 lab=T3}
C {lab_pin.sym} 580 310 0 0 {name=l37 lab=FBT}
C {lab_pin.sym} 580 280 0 0 {name=l38 lab=VSS}
T {Level 4 (T3): FBT = c[T3] = tp[8 T3 + 4 T2 + 2 T1 + T0] = tp[code]} 620 220 0 0 0.2 0.2 {}
