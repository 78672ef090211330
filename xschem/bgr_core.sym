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
L 4 -100 410 100 410 {}
L 4 -100 -10 -100 410 {}
L 4 100 -10 100 410 {}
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
B 5 -102.5 67.5 -97.5 72.5 {name=VB dir=inout}
L 4 -120 70 -100 70 {}
T {VB} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PG dir=inout}
L 4 -120 90 -100 90 {}
T {PG} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=PC dir=inout}
L 4 -120 110 -100 110 {}
T {PC} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=N2 dir=inout}
L 4 -120 130 -100 130 {}
T {N2} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=VCASN dir=inout}
L 4 -120 150 -100 150 {}
T {VCASN} -95 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=IPTAT dir=inout}
L 4 -120 170 -100 170 {}
T {IPTAT} -95 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=G0 dir=in}
L 4 -120 190 -100 190 {}
T {G0} -95 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=G1 dir=in}
L 4 -120 210 -100 210 {}
T {G1} -95 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=G2 dir=in}
L 4 -120 230 -100 230 {}
T {G2} -95 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=G3 dir=in}
L 4 -120 250 -100 250 {}
T {G3} -95 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=G4 dir=in}
L 4 -120 270 -100 270 {}
T {G4} -95 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=G5 dir=in}
L 4 -120 290 -100 290 {}
T {G5} -95 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=G6 dir=in}
L 4 -120 310 -100 310 {}
T {G6} -95 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=G7 dir=in}
L 4 -120 330 -100 330 {}
T {G7} -95 324 0 0 0.2 0.2 {}
B 5 -102.5 347.5 -97.5 352.5 {name=G8 dir=in}
L 4 -120 350 -100 350 {}
T {G8} -95 344 0 0 0.2 0.2 {}
B 5 -102.5 367.5 -97.5 372.5 {name=G9 dir=in}
L 4 -120 370 -100 370 {}
T {G9} -95 364 0 0 0.2 0.2 {}
B 5 -102.5 387.5 -97.5 392.5 {name=G10 dir=in}
L 4 -120 390 -100 390 {}
T {G10} -95 384 0 0 0.2 0.2 {}
