v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: the drawn part of scirail (error amplifier, variable bias with replica and TBC, VG buffer).
CC sets the dominant pole at AMPOUT: 0.1 mA crossover about 0.7 MHz, below the output pole gm/(2 pi 200 pF) of 2-3 MHz.
TBC couples AMPOUT steps onto VBN_BOOST, the gate of the NMOS bias stage (M9/M10 in ea, MNTB in buf).} -40 -500 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=AUX}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=FBE}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=VREF_I}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=VRAMP}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=BOOST}
C {opin.sym} -500 -190 0 0 {name=p8 lab=VG}
C {iopin.sym} -500 -160 0 0 {name=p9 lab=AMPOUT}
C {iopin.sym} -500 -130 0 0 {name=p10 lab=VBN_BOOST}
C {iopin.sym} -500 -100 0 0 {name=p11 lab=IB_EA}
C {iopin.sym} -500 -70 0 0 {name=p12 lab=IB_BUF}
C {iopin.sym} -500 -40 0 0 {name=p13 lab=IB_VB}
C {ipin.sym} -500 -10 0 0 {name=p14 lab=FB}

C {ea.sym} 0 0 0 0 {name=xea}
C {lab_pin.sym} 0 -140 0 0 {name=l1 lab=AUX}
C {lab_pin.sym} 0 140 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -100 0 0 {name=l3 lab=FBE}
C {lab_pin.sym} -100 -60 0 0 {name=l4 lab=VREF_I}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=VRAMP}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=AMPOUT}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=IB_EA}
C {lab_pin.sym} 100 60 0 1 {name=l8 lab=VBN_BOOST}
C {lab_pin.sym} 100 -100 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 100 -60 0 1 {name=l10 lab=RD}
C {lab_pin.sym} -100 100 0 0 {name=l11 lab=BOOST}

C {varbias.sym} 600 400 0 0 {name=xvb}
C {lab_pin.sym} 600 300 0 0 {name=l12 lab=AUX}
C {lab_pin.sym} 600 500 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 500 340 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 500 380 0 0 {name=l15 lab=VOUT}
C {lab_pin.sym} 700 340 0 1 {name=l16 lab=RS}
C {lab_pin.sym} 700 380 0 1 {name=l17 lab=RD}
C {lab_pin.sym} 700 420 0 1 {name=l18 lab=VBN_BOOST}
C {lab_pin.sym} 500 420 0 0 {name=l19 lab=IB_VB}

C {buf.sym} 1200 0 0 0 {name=xbuf}
C {lab_pin.sym} 1200 -140 0 0 {name=l20 lab=AUX}
C {lab_pin.sym} 1200 140 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1100 -100 0 0 {name=l22 lab=AMPOUT}
C {lab_pin.sym} 1300 0 0 1 {name=l23 lab=VG}
C {lab_pin.sym} 1300 40 0 1 {name=l24 lab=VOUT}
C {lab_pin.sym} 1100 -60 0 0 {name=l25 lab=IB_BUF}
C {lab_pin.sym} 1300 -100 0 1 {name=l26 lab=RS}
C {lab_pin.sym} 1300 -60 0 1 {name=l27 lab=RD}
C {lab_pin.sym} 1300 80 0 1 {name=l28 lab=VBN_BOOST}
C {lab_pin.sym} 1100 100 0 0 {name=l29 lab=BOOST}
C {lab_pin.sym} 1300 20 0 1 {name=l34 lab=FB}
C {lab_pin.sym} 1100 60 0 0 {name=l35 lab=VRAMP}

C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CC model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l30 lab=AMPOUT}
C {lab_pin.sym} 300 -270 0 0 {name=l31 lab=VSS}
T {3.0 pF: dominant pole; with the boosted pair (40 uA a side) the 20 mA crossover is 1.4 MHz for PSR} 340 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=TBC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l32 lab=AMPOUT}
C {lab_pin.sym} 900 -270 0 0 {name=l33 lab=VBN_BOOST}
T {1.0 pF transient-boost capacitor onto the NMOS bias-stage gate} 940 -260 0 0 0.2 0.2 {}
