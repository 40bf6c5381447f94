v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sink: release sink. An NMOS from VOUT to VSS that conducts only while VOUT stands above its band after a load release,\nand fully on while OFF (design review R22, R23). The detector compares FBF with VREF_I: FBF follows FBT through RF at DC,\nscaled by RG to 28/29 (a threshold of FBT/29, 20.7 mV at 0.6 V, 41 mV at VOUT, tracking the trim code), and VOUT through CC\nfor fast edges (FBT lags VOUT by some 15 ns). Its bias is the boost diode of varbias (IBN = VBN_BOOST), held by RH and CH.} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=AUX}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 0 0 0 {name=p4 lab=FBT}
C {ipin.sym} -400 700 0 0 {name=p5 lab=VREF_I}
C {ipin.sym} -400 450 0 0 {name=p6 lab=IBN}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=IB_VB}
C {ipin.sym} -400 650 0 0 {name=p8 lab=OFFB}
C {sg13g2_pr/rhigh.sym} 100 30 0 0 {name=RF
w=0.5u
l=31.25u
model=rhigh
body=VSS
spiceprefix=X
b=4
m=1
}
T {RF: 0.5 MOhm, 5 rhigh segments; the unit of RG} 130 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 230 0 0 {name=RG
w=0.5u
l=31.25u
model=rhigh
body=VSS
spiceprefix=X
b=139
m=1
}
T {RG: 140 segments = 28 x RF: FBF = 28/29 FBT at DC;\nFBT carries 21 nA into RF + RG (about 0.2 % of VOUT, trimmed)} 130 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -60 0 0 {name=CC
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
T {CC: 350 fF, about 1.4 x the rest of FBF (RG end,\npair gate): FBF gains 0.59 x VOUT on fast edges} 250 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 480 0 0 {name=RH
w=0.5u
l=62.5u
model=rhigh
body=VSS
spiceprefix=X
b=4
m=1
}
T {RH, CH: about 1 MOhm x 1.4 pF, 1.4 us: NH holds\nits 20 mA value through a release (R22)} 330 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=CH
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNK
l=2.5u
w=13.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MNK: half of MNB, 41 uA at 20 mA (tt); less MPSUB\n(5 uA) into MPB: zero below about 2.5 mA} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MPB
l=1u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
T {MPB: the expanded bias, SB} 300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPSUB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MPSUB: 5 uA, the IB_VB unit} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPTL
l=0.5u
w=4u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
T {MPTL: cap of the tail, W/L 80 x the IB_VB unit; with MPT\nit holds the tail to 314 uA at ff_hot, 258 uA at tt} 1040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=MPT
l=1u
w=4u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
T {MPT: tail, 10 x SB, 260 uA at 20 mA (tt)} 700 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MPT0
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MPT0: floor, 0.6 uA, keeps the pair\ndefined at light load} 1240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MP1, MP2: 10 um2 each, 3 mV sigma;\nmoderate inversion at 130 uA} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MP2
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MND1
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MND1, MN2: W/L 20 keeps D1 low (MP1 saturated);\nMN2 3 % wider: the pair's CLM (MP2 sees more Vsd)} 700 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 250 0 0 {name=MN2
l=1u
w=20.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MFL
l=0.5u
w=1u
ng=1
m=20
model=sg13_hv_nmos
spiceprefix=X
}
T {MFL: 20 units: floor of X, takes the\npair's rest difference} 1150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MPR
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MPR: about 1/160 of an MPT unit} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MFLR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MFLR, MXDR: replica of one MFL unit on\nMXD: X rests where MXD carries m Ir^2/Idef} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MXDR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 250 0 0 {name=MXD
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MXD: rectifier, carries I2 - I1 past the threshold} 1520 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MNY
l=0.5u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
T {MNY: 5 x MXD} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -250 0 0 {name=MPZD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MPZD, MPD: 8 x, into G} 1620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -250 0 0 {name=MPD
l=0.45u
w=4u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -250 0 0 {name=MPO
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MPO: while OFF, G to AUX: MSK fully on,\ndischarging VOUT (R23)} 2120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 250 0 0 {name=MD
l=0.45u
w=1.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MD: MSK / 35} 1760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MNSW
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MNSW: cuts MD while OFF\n(no AUX current)} 1720 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 400 0 0 {name=MNGD
l=2.5u
w=3.3u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
T {MNGD: 60 uA at 20 mA: holds G low\nagainst MPD's rest current} 2120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MSK
l=0.45u
w=10u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
T {MSK: 60 um, 9.3 mA at Vgs 2 V, VOUT 1.25 V (ss_hot);\n35 x MD} 2340 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 260 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 590 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -430 0 1 {name=l5 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 420 -400 0 1 {name=l6 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 620 -430 0 1 {name=l7 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 620 -400 0 1 {name=l8 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 -430 0 1 {name=l9 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 -400 0 1 {name=l10 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 -250 0 1 {name=l11 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1220 -280 0 1 {name=l12 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1220 -250 0 1 {name=l13 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1120 0 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -30 0 1 {name=l20 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1300 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l22 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1420 -250 0 1 {name=l23 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1420 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 20 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 280 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -280 0 1 {name=l31 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1700 -250 0 1 {name=l32 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1900 -280 0 1 {name=l33 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1900 -250 0 1 {name=l34 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2100 -280 0 1 {name=l35 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2100 -250 0 1 {name=l36 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1900 250 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 430 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 400 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 130 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 60 0 1 {name=l44 sig_type=std_logic lab=FBF}
C {lab_pin.sym} 300 510 0 1 {name=l45 sig_type=std_logic lab=NH}
C {lab_pin.sym} 420 -370 0 1 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 -370 0 1 {name=l47 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1020 -220 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 30 0 1 {name=l49 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1120 30 0 1 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l51 sig_type=std_logic lab=VFL}
C {lab_pin.sym} 1420 -70 0 1 {name=l52 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1700 -220 0 1 {name=l53 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1900 -220 0 1 {name=l54 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 280 0 1 {name=l55 sig_type=std_logic lab=MSW}
N -400 0 100 0 {}
N 100 60 100 130 {}
N 100 130 100 200 {}
N 220 -30 220 130 {}
N 100 130 220 130 {}
N 220 130 760 130 {}
N 760 130 760 0 {}
N 760 0 880 0 {}
N -400 -700 220 -700 {}
N 220 -700 2320 -700 {}
N 220 -700 220 -90 {}
N -400 450 300 450 {}
N 300 510 300 530 {}
N 300 530 200 530 {}
N 300 530 450 530 {}
N 450 530 450 400 {}
N 450 400 580 400 {}
N 450 530 2000 530 {}
N 2000 530 2000 400 {}
N 2000 400 2060 400 {}
N 420 -370 420 -330 {}
N 420 -330 620 -330 {}
N 620 -370 620 -330 {}
N 380 -400 360 -400 {}
N 360 -400 360 -330 {}
N 360 -330 420 -330 {}
N 620 -330 620 -250 {}
N 620 -250 620 -180 {}
N 620 -180 620 370 {}
N 620 -250 980 -250 {}
N 620 -180 1360 -180 {}
N 1360 -180 1360 -250 {}
N 1360 -250 1380 -250 {}
N -400 -500 560 -500 {}
N 560 -500 960 -500 {}
N 960 -500 1160 -500 {}
N 560 -500 560 -400 {}
N 560 -400 580 -400 {}
N 960 -500 960 -400 {}
N 960 -400 980 -400 {}
N 1160 -500 1160 -250 {}
N 1160 -250 1180 -250 {}
N 1020 -370 1020 -280 {}
N 1020 -220 1020 -100 {}
N 920 -30 920 -100 {}
N 920 -100 1020 -100 {}
N 1020 -100 1120 -100 {}
N 1120 -100 1120 -30 {}
N 1120 -100 1220 -100 {}
N 1220 -100 1220 -220 {}
N -400 700 1060 700 {}
N 1060 700 1060 0 {}
N 1060 0 1080 0 {}
N 920 30 920 150 {}
N 920 150 920 220 {}
N 920 150 1000 150 {}
N 1000 150 1000 250 {}
N 1000 250 1080 250 {}
N 880 250 860 250 {}
N 860 250 860 150 {}
N 860 150 920 150 {}
N 1120 30 1120 130 {}
N 1120 130 1120 220 {}
N 1120 130 1300 130 {}
N 1300 130 1500 130 {}
N 1500 130 1620 130 {}
N 1620 130 1620 400 {}
N 1620 400 1660 400 {}
N 1300 30 1300 130 {}
N 1420 -220 1420 -190 {}
N 1420 -190 1420 -160 {}
N 1420 -160 1420 -130 {}
N 1380 -100 1360 -100 {}
N 1360 -100 1360 -160 {}
N 1360 -160 1420 -160 {}
N 1420 -190 1240 -190 {}
N 1240 -190 1240 0 {}
N 1240 0 1260 0 {}
N 1420 -70 1420 -40 {}
N 1420 -40 1420 -10 {}
N 1380 20 1360 20 {}
N 1360 20 1360 -40 {}
N 1360 -40 1420 -40 {}
N 1500 130 1500 180 {}
N 1500 180 1500 220 {}
N 1460 250 1440 250 {}
N 1440 250 1440 180 {}
N 1440 180 1500 180 {}
N 1700 -220 1700 -160 {}
N 1700 -160 1700 -120 {}
N 1700 -120 1700 370 {}
N 1660 -250 1640 -250 {}
N 1640 -250 1640 -160 {}
N 1640 -160 1700 -160 {}
N 1700 -120 1820 -120 {}
N 1820 -120 1820 -250 {}
N 1820 -250 1860 -250 {}
N 1900 -220 1900 0 {}
N 1900 0 1900 180 {}
N 1900 180 1900 220 {}
N 1860 250 1840 250 {}
N 1840 250 1840 180 {}
N 1840 180 1900 180 {}
N 1900 0 2100 0 {}
N 2100 -220 2100 0 {}
N 2100 0 2100 100 {}
N 2100 100 2100 370 {}
N 2100 100 2280 100 {}
N 1900 280 1900 370 {}
N -400 650 1840 650 {}
N 1840 650 2040 650 {}
N 1840 650 1840 400 {}
N 1840 400 1860 400 {}
N 2040 650 2040 -250 {}
N 2040 -250 2060 -250 {}
N 2320 -700 2320 70 {}
