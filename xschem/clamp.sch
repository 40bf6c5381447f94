v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clamp: OFF = not(ENA and BIAS_OK and VIN_OK); while OFF, VG, AMPOUT and VBN_BOOST to VSS; weak pull-downs always, VG to VSS and AMPOUT to VG} -60 -420 0 0 0.45 0.45 {}
T {VIN_OK: VIN drives the gates of a ratioed hv inverter on AUX (no current from VIN); its NMOS leg is powered only while ENA is high, so the} -60 -370 0 0 0.3 0.3 {}
T {sensor draws nothing in power-down. Trip near VIN 1.15 V at tt (about 1.1 to 1.2 V over the corners, falling with AUX); VIN below it holds OFF high.} -60 -340 0 0 0.3 0.3 {}
C {iopin.sym} -40 -240 0 0 {name=p1 lab=AUX}
C {iopin.sym} 90 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 220 -240 0 0 {name=p3 lab=VIN}
C {ipin.sym} 350 -240 0 0 {name=p4 lab=ENA}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=BIAS_OK}
C {iopin.sym} 610 -240 0 0 {name=p6 lab=VG}
C {iopin.sym} 740 -240 0 0 {name=p7 lab=AMPOUT}
C {iopin.sym} 870 -240 0 0 {name=p8 lab=VBN_BOOST}
C {opin.sym} 1000 -240 0 0 {name=p9 lab=OFF}
C {opin.sym} 1130 -240 0 0 {name=p10 lab=OFFB}
T {VIN_OK} -60 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPV
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=VINL}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=AUX}
T {VIN sensor pull-up, gate on VIN: 0.3u/20u gives about 0.4 uA at VIN 1.5 V; as VIN rises it weakens while MNV strengthens} 130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MNV
l=8u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=VINL}
C {lab_pin.sym} 20 180 0 1 {name=l17 sig_type=std_logic lab=NV}
C {lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {VIN sensor pull-down: 0.3u/8u sets the trip near 1.15 V; both devices track in temperature} 130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNVE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=NV}
C {lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {powers the sensor only while ENA is high (VINL then rests high at no current)} 130 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MPVI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l23 sig_type=std_logic lab=VINL}
C {lab_pin.sym} 20 420 0 1 {name=l24 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 20 480 0 1 {name=l25 sig_type=std_logic lab=VIN_OK}
C {lab_pin.sym} 20 450 0 1 {name=l26 sig_type=std_logic lab=AUX}
T {VIN_OK = not VINL, minimum devices} 130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNVI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=VINL}
C {lab_pin.sym} 20 570 0 1 {name=l28 sig_type=std_logic lab=VIN_OK}
C {lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {OFF logic} 940 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPA1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l31 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 1020 -30 0 1 {name=l32 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 0 0 1 {name=l34 sig_type=std_logic lab=AUX}
T {OFF0 = NAND(ENA, BIAS_OK, VIN_OK), the unbuffered OFF; NMOS stack 2u each for a mid-rail trip} 1130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=MPA2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 150 0 0 {name=l35 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1020 120 0 1 {name=l36 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 180 0 1 {name=l37 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 150 0 1 {name=l38 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MPA3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l39 sig_type=std_logic lab=VIN_OK}
C {lab_pin.sym} 1020 270 0 1 {name=l40 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 330 0 1 {name=l41 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 300 0 1 {name=l42 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MNA1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 0 0 {name=l43 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 1020 420 0 1 {name=l44 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 480 0 1 {name=l45 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1020 450 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNA2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l47 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 1020 570 0 1 {name=l48 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 1020 630 0 1 {name=l49 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1020 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 750 0 0 {name=MNA3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l51 sig_type=std_logic lab=VIN_OK}
C {lab_pin.sym} 1020 720 0 1 {name=l52 sig_type=std_logic lab=XN2}
C {lab_pin.sym} 1020 780 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MPOB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 900 0 0 {name=l55 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 870 0 1 {name=l56 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 930 0 1 {name=l57 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 900 0 1 {name=l58 sig_type=std_logic lab=AUX}
T {OFFB and OFF buffers, 4u/2u: they drive the clamp gates (about 40 fF) and the bias and core switches} 1130 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1050 0 0 {name=MNOB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1050 0 0 {name=l59 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1020 1020 0 1 {name=l60 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 1080 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1050 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MPOF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1200 0 0 {name=l63 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 1170 0 1 {name=l64 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 1230 0 1 {name=l65 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1020 1200 0 1 {name=l66 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1350 0 0 {name=MNOF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1350 0 0 {name=l67 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 1320 0 1 {name=l68 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1020 1380 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1350 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {clamps and pull-downs} 1940 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNG
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 0 0 0 {name=l71 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2020 -30 0 1 {name=l72 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2020 30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {VG clamp: 10u/0.45u, about 150 Ohm at AUX 3.0 V, discharges 20 pF from 2.4 V in under 50 ns (ss, -40 C) and holds it} 2130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MNAO
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 150 0 0 {name=l75 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2020 120 0 1 {name=l76 sig_type=std_logic lab=AMPOUT}
C {lab_pin.sym} 2020 180 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 150 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {AMPOUT clamp: 4u/0.45u sinks over 1 mA at 0.5 V, far above the 20-50 uA amplifier output, so AMPOUT stays near VSS} 2130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNBB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 300 0 0 {name=l79 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2020 270 0 1 {name=l80 sig_type=std_logic lab=VBN_BOOST}
C {lab_pin.sym} 2020 330 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {VBN_BOOST (TBC node) reset to VSS while OFF} 2130 280 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 450 0 0 {name=RVG
w=0.5u
l=100u
model=rhigh
body=VSS
spiceprefix=X
b=24
m=1
}
C {lab_pin.sym} 2000 420 0 1 {name=l83 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2000 480 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {VG weak pull-down, rhigh 0.5u x 25 x 100u (b=24): about 8 MOhm at tt, over 4.8 MOhm at res_bcs 105 C, so under 0.5 uA at 2.4 V} 2130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=RAO
w=0.5u
l=100u
model=rhigh
body=VSS
spiceprefix=X
b=24
m=1
}
C {lab_pin.sym} 2000 570 0 1 {name=l85 sig_type=std_logic lab=AMPOUT}
C {lab_pin.sym} 2000 630 0 1 {name=l86 sig_type=std_logic lab=VG}
T {AMPOUT weak pull-down, as RVG but to VG, which RVG holds low: in regulation AMPOUT sits within the buffer offset of VG, so the amplifier output carries nA, not the 0.23 uA that RAO to VSS drew (VOUT then moved 5.7 mV from 0.1 to 20 mA; design failures, F7)} 2130 580 0 0 0.25 0.25 {}
