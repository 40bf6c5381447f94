v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varbias: replica M13 of the pass device (1/1000, two 10 um fingers of it: gate VG, source VOUT) senses the load current.
Its drain current Ir = Iload/1000 runs in the diode MR; MR's copies (common source RS) feed the boosts:
M15 in ea (4 Ir), MPTB in buf (1 Ir), MK2 (3 Ir) into the NMOS diode MNB that sets VBN_BOOST.
MLIM caps everything fed from RS at about 400 uA, so the replica branch is current-limited to about twice
its 20 mA value (design review R6): with VIN absent and VG high, AUX cannot feed VOUT through the replica.} -40 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=AUX}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=RS}
C {opin.sym} -400 -150 0 0 {name=p6 lab=RD}
C {opin.sym} -400 -120 0 0 {name=p7 lab=VBN_BOOST}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=IB_VB}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MVB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AUX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_VB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB_VB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AUX}
T {diode of the 5 uA IB_VB reference} 40 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MLIM l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=AUX}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IB_VB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=RS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AUX}
T {80x the 5 uA diode: saturates near 400 uA (R6); in triode below, RS about 0.1 V under AUX at 20 mA} 40 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=RD}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=RD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=AUX}
T {replica-current diode, 20 uA at 20 mA} 640 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M13 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=RD}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=VOUT}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=VSS}
T {replica: two fingers of the 2000-finger pass device, K1 = 1000} 640 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MK2 l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=RS}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=RD}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VBN_BOOST}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=AUX}
T {K2: 3 Ir into MNB} 1240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNB l=2.5u w=26.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l21 lab=VBN_BOOST}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=VBN_BOOST}
C {lab_pin.sym} 1220 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l24 lab=VSS}
T {NMOS boost diode, L 2.5 um like M9/M10 and the buf boost (same W/L ratios); the TBC drives this gate} 1240 240 0 0 0.2 0.2 {}
