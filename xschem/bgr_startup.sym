v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 110 100 110 {}
L 4 -100 -10 -100 110 {}
L 4 100 -10 100 110 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
L 4 -120 10 -100 10 {}
T {VDDA} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -120 30 -100 30 {}
T {VSS} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBG dir=inout}
L 4 -120 50 -100 50 {}
T {VBG} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PG dir=inout}
L 4 -120 70 -100 70 {}
T {PG} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VCASN dir=inout}
L 4 -120 90 -100 90 {}
T {VCASN} -95 84 0 0 0.2 0.2 {}
