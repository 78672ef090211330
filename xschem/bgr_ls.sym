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
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
L 4 -120 10 -100 10 {}
T {VDDA} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDDD dir=inout}
L 4 -120 30 -100 30 {}
T {VDDD} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -120 50 -100 50 {}
T {VSS} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=IN dir=inout}
L 4 -120 70 -100 70 {}
T {IN} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=OUT dir=inout}
L 4 -120 90 -100 90 {}
T {OUT} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=OUT_B dir=inout}
L 4 -120 110 -100 110 {}
T {OUT_B} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=FRC0 dir=inout}
L 4 -120 130 -100 130 {}
T {FRC0} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=FRC1 dir=inout}
L 4 -120 150 -100 150 {}
T {FRC1} -95 144 0 0 0.2 0.2 {}
