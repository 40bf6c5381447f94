v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS diode and cut mirror tree, BIAS_OK, soft-start ramp VRAMP, switched reference VREF_I, start-up BOOST} -60 -420 0 0 0.45 0.45 {}
T {IBIAS (10 uA from the bench) sinks to VSS through MN0, never from AUX. While OFF the output gate line NBON is cut from the diode and grounded,} -60 -370 0 0 0.3 0.3 {}
T {so IB_EA, IB_BUF, IB_VB, the ramp source and the comparator carry no current; BIAS_OK alone stays on the diode (OFF depends on it).} -60 -340 0 0 0.3 0.3 {}
C {iopin.sym} -40 -240 0 0 {name=p1 lab=AUX}
C {iopin.sym} 90 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} 220 -240 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 350 -240 0 0 {name=p4 lab=VREF}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=ENA}
C {ipin.sym} 610 -240 0 0 {name=p6 lab=OFF}
C {ipin.sym} 740 -240 0 0 {name=p7 lab=OFFB}
C {opin.sym} 870 -240 0 0 {name=p8 lab=VREF_I}
C {opin.sym} 1000 -240 0 0 {name=p9 lab=VRAMP}
C {opin.sym} 1130 -240 0 0 {name=p10 lab=BIAS_OK}
C {opin.sym} 1260 -240 0 0 {name=p11 lab=BOOST}
C {iopin.sym} 1390 -240 0 0 {name=p12 lab=IB_EA}
C {iopin.sym} 1520 -240 0 0 {name=p13 lab=IB_BUF}
C {iopin.sym} 1650 -240 0 0 {name=p14 lab=IB_VB}
T {IBIAS diode, cut, 5 uA sinks} -60 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0
l=4u
w=8u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {IBIAS diode, two units (10 uA): unit W/L 4u/2u runs 5 uA at Vgs about 0.85 V; L 2u for matching and output resistance} 130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MNS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l19 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 180 0 1 {name=l21 sig_type=std_logic lab=NBON}
C {lab_pin.sym} 20 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {cut switch of the output gate line, on while ON (gate at AUX, 2 V overdrive)} 130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 20 270 0 1 {name=l24 sig_type=std_logic lab=NBON}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {grounds the output gate line while OFF: zero current in every output} 130 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MNEA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l27 sig_type=std_logic lab=NBON}
C {lab_pin.sym} 20 420 0 1 {name=l28 sig_type=std_logic lab=IB_EA}
C {lab_pin.sym} 20 480 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {5 uA sinks, one unit each (half the diode); Vdsat about 0.15 V, so they hold down to 0.4 V} 130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNBUF
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=NBON}
C {lab_pin.sym} 20 570 0 1 {name=l32 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNVB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 750 0 0 {name=l35 sig_type=std_logic lab=NBON}
C {lab_pin.sym} 20 720 0 1 {name=l36 sig_type=std_logic lab=IB_VB}
C {lab_pin.sym} 20 780 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {PMOS reference, ramp} 940 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNR
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 -30 0 1 {name=l40 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1020 30 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {half a unit (2.5 uA), W/L 1 at 64 um2 for matching; on the uncut diode gate so the ramp starts without waiting for NBON to charge} 1130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MNRS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 150 0 0 {name=l43 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 120 0 1 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 180 0 1 {name=l45 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1020 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {cuts the PMOS reference branch while OFF (series switch)} 1130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MPR
l=8u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l47 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 270 0 1 {name=l48 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 330 0 1 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 300 0 1 {name=l50 sig_type=std_logic lab=AUX}
T {PMOS reference diode, two units of 2u/8u at 1.25 uA each; 16 um2 a unit for matching (ramp mirror about 1% sigma), long for output resistance} 1130 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 450 0 0 {name=MPRAMP
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 0 0 {name=l51 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 420 0 1 {name=l52 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 1020 480 0 1 {name=l53 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 1020 450 0 1 {name=l54 sig_type=std_logic lab=AUX}
T {ramp source, one unit (1.25 uA): it charges CR at about 0.75 V/us and saturates near AUX} 1130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CR
model=cap_cmim
w=32.5u
l=32.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 570 0 1 {name=l55 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 1000 630 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {ramp capacitor, cap_cmim 1.7 pF: slope = I(MPRAMP)/(CR + the EA input), 0.75 V/us at tt} 1130 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 750 0 0 {name=MNRR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l57 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1020 720 0 1 {name=l58 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 1020 780 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds VRAMP at VSS while OFF; discharges CR from AUX in a few ns} 1130 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MNVS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 900 0 0 {name=l61 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 1020 870 0 1 {name=l62 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1020 930 0 1 {name=l63 sig_type=std_logic lab=VREF_I}
C {lab_pin.sym} 1020 900 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {VREF switch, on while ON: Ron about 2 kOhm at 0.6 V; no DC path, so no current from VREF} 1130 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1050 0 0 {name=MNVR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1050 0 0 {name=l65 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1020 1020 0 1 {name=l66 sig_type=std_logic lab=VREF_I}
C {lab_pin.sym} 1020 1080 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1050 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {holds VREF_I at VSS while OFF} 1130 1030 0 0 0.25 0.25 {}
T {BOOST comparator and gate} 1940 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPT
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 0 0 0 {name=l69 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 -30 0 1 {name=l70 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2020 30 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 0 0 1 {name=l72 sig_type=std_logic lab=AUX}
T {comparator tail, a small 1u/4u device (about 1.2 uA); its accuracy does not matter} 2130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 150 0 0 {name=MPCA
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 150 0 0 {name=l73 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 2020 120 0 1 {name=l74 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 180 0 1 {name=l75 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2020 150 0 1 {name=l76 sig_type=std_logic lab=TAIL}
T {PMOS input pair: works with inputs at 0 to 0.6 V; bulk on its own source node} 2130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPCB
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 300 0 0 {name=l77 sig_type=std_logic lab=VREF_I}
C {lab_pin.sym} 2020 270 0 1 {name=l78 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 330 0 1 {name=l79 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2020 300 0 1 {name=l80 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 450 0 0 {name=MNCA
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 450 0 0 {name=l81 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2020 420 0 1 {name=l82 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2020 480 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {mirror load: CMP goes high once VRAMP has passed VREF_I} 2130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNCB
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 600 0 0 {name=l85 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2020 570 0 1 {name=l86 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2020 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 750 0 0 {name=MNC2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 750 0 0 {name=l89 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2020 720 0 1 {name=l90 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2020 780 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 750 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {second stage, twice the mirror-load device: CMPB low when CMP is high} 2130 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MPL
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 900 0 0 {name=l93 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 870 0 1 {name=l94 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2020 930 0 1 {name=l95 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=AUX}
T {second-stage load, 1u/4u (about 1.2 uA)} 2130 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1050 0 0 {name=MNCR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1050 0 0 {name=l97 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2020 1020 0 1 {name=l98 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2020 1080 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1050 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {while OFF: CMP low and CMPB high, so each start begins with BOOST wanted and no node floats} 2130 1030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPCR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1200 0 0 {name=l101 sig_type=std_logic lab=OFFB}
C {lab_pin.sym} 2020 1170 0 1 {name=l102 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2020 1230 0 1 {name=l103 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2020 1200 0 1 {name=l104 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1350 0 0 {name=MPBA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1350 0 0 {name=l105 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2020 1320 0 1 {name=l106 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2020 1380 0 1 {name=l107 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 1350 0 1 {name=l108 sig_type=std_logic lab=AUX}
T {BOOST = CMPB (two minimum inverters): CMPB is held high while OFF (MPCR), so BOOST stays high through OFF and buf's MPTS keeps the transient pull-up MPT2 off;
ANDed with OFFB, BOOST fell while OFF, MPT2 fought the VG clamp as VOUT fell, and at release lifted VG and VOUT (design failures, F20)} 2130 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1650 0 0 {name=MNBA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1650 0 0 {name=l113 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 2020 1620 0 1 {name=l114 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 1680 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1650 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1950 0 0 {name=MPBO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1950 0 0 {name=l121 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 1920 0 1 {name=l122 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 2020 1980 0 1 {name=l123 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2020 1950 0 1 {name=l124 sig_type=std_logic lab=AUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MNBO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 2100 0 0 {name=l125 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 2070 0 1 {name=l126 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2020 2130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {BIAS_OK} 2940 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPOK
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2980 0 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -30 0 1 {name=l130 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3020 30 0 1 {name=l131 sig_type=std_logic lab=BOKN}
C {lab_pin.sym} 3020 0 0 1 {name=l132 sig_type=std_logic lab=AUX}
T {weak pull-up (about 0.4 uA at tt): BIAS_OK needs IBIAS above about 2 uA} 3130 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 150 0 0 {name=MNOE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 150 0 0 {name=l133 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 3020 120 0 1 {name=l134 sig_type=std_logic lab=BOKN}
C {lab_pin.sym} 3020 180 0 1 {name=l135 sig_type=std_logic lab=NOK}
C {lab_pin.sym} 3020 150 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {powers the copy only while ENA is high; with ENA low BOKN rests high at no current} 3130 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MNOC
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 300 0 0 {name=l137 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3020 270 0 1 {name=l138 sig_type=std_logic lab=NOK}
C {lab_pin.sym} 3020 330 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {half-unit copy of IBIAS (2.5 uA) on the uncut diode gate, not gated by OFF} 3130 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 450 0 0 {name=MPOI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2980 450 0 0 {name=l141 sig_type=std_logic lab=BOKN}
C {lab_pin.sym} 3020 420 0 1 {name=l142 sig_type=std_logic lab=AUX}
C {lab_pin.sym} 3020 480 0 1 {name=l143 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 3020 450 0 1 {name=l144 sig_type=std_logic lab=AUX}
T {BIAS_OK = not BOKN} 3130 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MNOI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 600 0 0 {name=l145 sig_type=std_logic lab=BOKN}
C {lab_pin.sym} 3020 570 0 1 {name=l146 sig_type=std_logic lab=BIAS_OK}
C {lab_pin.sym} 3020 630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=l148 sig_type=std_logic lab=VSS}
