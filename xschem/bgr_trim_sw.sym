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
L 4 -100 470 100 470 {}
L 4 -100 -10 -100 470 {}
L 4 100 -10 100 470 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 4 -120 10 -100 10 {}
T {VSS} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=L0 dir=inout}
L 4 -120 30 -100 30 {}
T {L0} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=L1 dir=inout}
L 4 -120 50 -100 50 {}
T {L1} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=L2 dir=inout}
L 4 -120 70 -100 70 {}
T {L2} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=L3 dir=inout}
L 4 -120 90 -100 90 {}
T {L3} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=L4 dir=inout}
L 4 -120 110 -100 110 {}
T {L4} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=L5 dir=inout}
L 4 -120 130 -100 130 {}
T {L5} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=L6 dir=inout}
L 4 -120 150 -100 150 {}
T {L6} -95 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=L7 dir=inout}
L 4 -120 170 -100 170 {}
T {L7} -95 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=L8 dir=inout}
L 4 -120 190 -100 190 {}
T {L8} -95 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=L9 dir=inout}
L 4 -120 210 -100 210 {}
T {L9} -95 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=L10 dir=inout}
L 4 -120 230 -100 230 {}
T {L10} -95 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=G0 dir=inout}
L 4 -120 250 -100 250 {}
T {G0} -95 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=G1 dir=inout}
L 4 -120 270 -100 270 {}
T {G1} -95 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=G2 dir=inout}
L 4 -120 290 -100 290 {}
T {G2} -95 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=G3 dir=inout}
L 4 -120 310 -100 310 {}
T {G3} -95 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=G4 dir=inout}
L 4 -120 330 -100 330 {}
T {G4} -95 324 0 0 0.2 0.2 {}
B 5 -102.5 347.5 -97.5 352.5 {name=G5 dir=inout}
L 4 -120 350 -100 350 {}
T {G5} -95 344 0 0 0.2 0.2 {}
B 5 -102.5 367.5 -97.5 372.5 {name=G6 dir=inout}
L 4 -120 370 -100 370 {}
T {G6} -95 364 0 0 0.2 0.2 {}
B 5 -102.5 387.5 -97.5 392.5 {name=G7 dir=inout}
L 4 -120 390 -100 390 {}
T {G7} -95 384 0 0 0.2 0.2 {}
B 5 -102.5 407.5 -97.5 412.5 {name=G8 dir=inout}
L 4 -120 410 -100 410 {}
T {G8} -95 404 0 0 0.2 0.2 {}
B 5 -102.5 427.5 -97.5 432.5 {name=G9 dir=inout}
L 4 -120 430 -100 430 {}
T {G9} -95 424 0 0 0.2 0.2 {}
B 5 -102.5 447.5 -97.5 452.5 {name=G10 dir=inout}
L 4 -120 450 -100 450 {}
T {G10} -95 444 0 0 0.2 0.2 {}
