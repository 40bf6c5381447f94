v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass: sg13_hv NMOS source follower, drain VIN, gate VG, source VOUT. Drawn (layout/pass.tcl)
in twenty rows of 104 fingers in one diffusion each: dummy, pass, sense pair, pass, dummy. W = 20 mm in 2000 fingers of 10 um, L = 0.45 um:
at ss_hot, VIN 1.4 V, 105 C it carries 20 mA with VG 2.16 V, Vgs 2->20 mA = 126 mV (149 mV at 10 mm; tt 103 mV), gm/gds 17 at 20 mA
(11 at 10 mm: Vds - Vdsat grows at VIN 1.4 V, so VIN's feedthrough falls from 0.073 to 0.050 of the ripple), and VG stays below AUX - 0.35 V at ss_cold.
Twice the first cut's 10 mm (design failures, F41): the undershoot's Vgs step and PSR at ss_hot; gate capacitance 12.8 to 13.2 pF at 12 MHz (passcap, run MG-36), within its 18 pF.
MS, the IMON sense device, shares gate and source; its drain SD is held at VIN by imon.
Rows of 100 fingers, as the array is drawn: the kit draws one L offset (sigma 3 nm, not scaled by area) per instance,
and one instance of 1000 fingers against one of 10 gave IMON a sigma of 11 % at 2 mA (design failures, F25).} -40 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=VG}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=SD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPASS[19:0] l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MS[39:0] l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=SD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MDUM[19:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VOUT}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {dummies: the outer finger at each end of a row, drain and source both on VOUT, gate on the comb; drawn, so here too
(LVS keeps a dummy whose gate is not on its drain); 40 fingers, 2 % of the gate area, bootstrapped by VOUT} 640 40 0 0 0.2 0.2 {}
T {sense: forty fingers of the pass unit, two a row, K = 50 kept (40 of 2040, as 20 of 1020 before, so imon is unchanged): one finger's threshold sigma (3.3 mV)
would give IMON 8 % at 2 mA; single-finger instances, common-centroid as drawn, each with its own L offset, so that the kit's per-instance L offset
averages over forty (twenty gave IMON's sigma at 2 mA 3.0 % over the 40 samples, ten 3.5 %: F25, F26); together 40/2040 of the load current} 340 40 0 0 0.2 0.2 {}
