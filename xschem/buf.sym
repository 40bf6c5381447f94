v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=AUX dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=AMPOUT dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VG dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VOUT dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IB_BUF dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=RS dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=RD dir=in}
B 5 97.5 77.5 102.5 82.5 {name=VBN_BOOST dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=BOOST dir=in}
B 5 97.5 17.5 102.5 22.5 {name=FB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VRAMP dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 20 -170 0 0 0.2 0.2 {}
T {AUX} 5 -135 0 0 0.15 0.15 {}
T {VSS} 5 115 0 0 0.15 0.15 {}
T {AMPOUT} -95 -110 0 0 0.15 0.15 {}
T {VG} 75 -10 0 0 0.15 0.15 {}
T {VOUT} 60 30 0 0 0.15 0.15 {}
T {IB_BUF} -95 -70 0 0 0.15 0.15 {}
T {RS} 75 -110 0 0 0.15 0.15 {}
T {RD} 75 -70 0 0 0.15 0.15 {}
T {VBN_BOOST} 30 70 0 0 0.15 0.15 {}
T {BOOST} -95 90 0 0 0.15 0.15 {}
T {FB} 80 10 0 0 0.15 0.15 {}
T {VRAMP} -95 50 0 0 0.15 0.15 {}
