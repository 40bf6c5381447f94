v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {imon: load-current monitor. MS (forty pass fingers in pass, drain SD) carries 40/2040 = 20/1020 of the load; an OTA holds SD at VIN through the PMOS
cascode MC, so MS sees the pass device's Vds; MC's current runs in the diode MD and is mirrored 196:10 to the IMON pin: IMON = ILOAD / 1000.
MLI limits the branch at about twice its 20 mA value (design review R17). While OFF, IB_VB is at AUX (tail, MLI off) and MOFF holds MC off.} -60 -460 0 0 0.3 0.3 {}
C {iopin.sym} -40 -300 0 0 {name=p1 lab=AUX}
C {iopin.sym} 90 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 220 -300 0 0 {name=p3 lab=VIN}
C {iopin.sym} 350 -300 0 0 {name=p4 lab=SD}
C {ipin.sym} 480 -300 0 0 {name=p5 lab=SDA}
C {opin.sym} 610 -300 0 0 {name=p6 lab=IMON}
C {iopin.sym} 740 -300 0 0 {name=p7 lab=IB_VB}
C {ipin.sym} 870 -300 0 0 {name=p8 lab=OFFB}
T {sense branch and IMON mirror} -60 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MLI l=2u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AUX}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_VB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=AUX}
T {limiter: W/L 320, 160 x the 5 uA IB_VB diode (4u/2u), saturates near 800 uA, about twice the 20 mA value of MD + MO + MTA, 422 uA (R17): SD held to 10 mV up to 560 uA of sense current at AUX 3.0 V (730 uA at 3.6 V), IMON clipped at 36 to 37 uA (tt, 27 C); in triode below, RS about 0.1 V under AUX at 20 mA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MD l=2u w=1372u ng=196 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=RS}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=MDN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=MDN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=AUX}
T {sense diode, 196 units of 7u/2u, 2 uA a unit at 20 mA: Vsg under 1 V at 392 uA keeps MC saturated at AUX 3.0 V, VIN 1.6 V; 2744 um2, so MO sets the mismatch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MO l=2u w=70u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=RS}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=MDN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=MON}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=AUX}
T {IMON mirror, 10 units: 196:10, not 20:1, because MS carries 40/2040 = 20/1020 of the load (IMON = ILOAD x 20/1020 / 19.6 = ILOAD / 1000); 140 um2, about 1 % sigma at 2 mA; 20 units would take about 0.1 % off IMON's 3 % sigma for 2744 um2 more of MD} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MC l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=MDN}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=GC}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=SD}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=AUX}
T {cascode, gate from the OTA: holds SD at VIN, so MS sees the pass device's Vds; 20 units of 10u/1u, 19.6 uA a unit at 20 mA, so its Vsg and GC's swing are those of K = 100} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MCO l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=MON}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=GC}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=IMON}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=AUX}
T {output cascode, one unit of MC on the same gate, 20 uA at 20 mA against MC's 19.6 uA a unit: MON follows MDN, so MO sees MD's Vsd for any IMON pin voltage from 0 to 1.0 V} 40 840 0 0 0.2 0.2 {}
T {OTA: symmetric, PMOS input (inputs 0.9 to 1.6 V, R17); output GC} 1140 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=AUX}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=IB_VB}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=TL}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=AUX}
T {fixed tail, 1/20 of the IB_VB diode: 0.25 uA, so the OTA's gm at 0.1 mA stays under a third of MC's, a sixth with MC's 2 uA (the RHP zero gm_MC / CC above the crossing)} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MTA l=2u w=35u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=RS}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=MDN}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=TL}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=AUX}
T {load-scaled tail, 5 units of MD: I(MD) / 39 (10 uA at 20 mA, as with K = 100): the OTA's gm and slew follow the sense current, as MC's gm does; settles IMON in 0.25 to 0.5 us; twice would double the crossing while MC's second pole, gm_MC over twice the SD capacitance, stays} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=TL}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=D1}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=TL}
T {input on VIN: more current here raises GC (MC carries less, SD falls)} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l33 lab=TL}
C {lab_pin.sym} 1580 400 0 0 {name=l34 lab=SDA}
C {lab_pin.sym} 1620 430 0 1 {name=l35 lab=D2}
C {lab_pin.sym} 1620 400 0 1 {name=l36 lab=TL}
T {input on SD (SDA: the loop bench breaks the loop here, Middlebrook at SD); 20 um2 each, offset about 1 mV, which moves MS's Vds only} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 1220 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l40 lab=VSS}
T {diode of M1's side} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l41 lab=D2}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1620 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l44 lab=VSS}
T {diode of M2's side} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l45 lab=D5}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 1220 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l48 lab=VSS}
T {M1's current, 1:1, to the PMOS diode M7} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l49 lab=GC}
C {lab_pin.sym} 1580 800 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 1620 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l52 lab=VSS}
T {M2's current, 1:1, pulls GC down} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l53 lab=AUX}
C {lab_pin.sym} 1180 1000 0 0 {name=l54 lab=D5}
C {lab_pin.sym} 1220 1030 0 1 {name=l55 lab=D5}
C {lab_pin.sym} 1220 1000 0 1 {name=l56 lab=AUX}
T {PMOS diode of M1's current} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l57 lab=AUX}
C {lab_pin.sym} 1580 1000 0 0 {name=l58 lab=D5}
C {lab_pin.sym} 1620 1030 0 1 {name=l59 lab=GC}
C {lab_pin.sym} 1620 1000 0 1 {name=l60 lab=AUX}
T {M1's current pushes GC up: GC swings from about 0.2 V to AUX - 0.2 V, as MC needs over 0.1 to 20 mA and AUX 3.0 to 3.6 V} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l61 lab=AUX}
C {lab_pin.sym} 1580 1200 0 0 {name=l62 lab=OFFB}
C {lab_pin.sym} 1620 1230 0 1 {name=l63 lab=GC}
C {lab_pin.sym} 1620 1200 0 1 {name=l64 lab=AUX}
T {while OFF (OFFB low): GC to AUX, MC and MCO off, IMON zero} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l900 lab=GC}
C {lab_pin.sym} 2200 630 0 0 {name=l901 lab=SD}
T {Miller capacitor, 1 pF, GC to SD: crossing gm_OTA / (2 pi CC), 0.37 to 0.51 MHz at 0.1 mA, 2.5 to 3.8 MHz at 20 mA, PM 73 to 84 deg over the corners; kept at K = 50: MC's gm and SD's capacitance both about double, so the second pole stays and the RHP zero moves up twice (PM at 0.1 mA was 65 deg); no nulling resistor, since MC's gm spans 200:1 and an Rz right at 0.1 mA is a flat high-frequency gain at 20 mA} 2240 640 0 0 0.2 0.2 {}
