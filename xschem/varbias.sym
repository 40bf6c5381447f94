v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AUX dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VG dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VOUT dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=RS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=RD dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBN_BOOST dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IB_VB dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 20 -130 0 0 0.2 0.2 {}
T {AUX} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
T {VG} -95 -70 0 0 0.15 0.15 {}
T {VOUT} -95 -30 0 0 0.15 0.15 {}
T {RS} 75 -70 0 0 0.15 0.15 {}
T {RD} 75 -30 0 0 0.15 0.15 {}
T {VBN_BOOST} 30 10 0 0 0.15 0.15 {}
T {IB_VB} -95 10 0 0 0.15 0.15 {}
