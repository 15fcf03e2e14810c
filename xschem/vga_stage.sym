v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 390 -100 390 -100 -10 {}
T {@symname} 0 395 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
T {inp} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
T {inn} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vb2 dir=in}
T {vb2} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vcas2 dir=in}
T {vcas2} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vtail2 dir=in}
T {vtail2} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=sl0 dir=in}
T {sl0} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=sl1 dir=in}
T {sl1} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=sl2 dir=in}
T {sl2} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=sl3 dir=in}
T {sl3} -95 164 0 0 0.2 0.2 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=sl4 dir=in}
T {sl4} -95 184 0 0 0.2 0.2 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=sl5 dir=in}
T {sl5} -95 204 0 0 0.2 0.2 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=sl6 dir=in}
T {sl6} -95 224 0 0 0.2 0.2 {}
L 7 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=sd0 dir=in}
T {sd0} -95 244 0 0 0.2 0.2 {}
L 7 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=sd1 dir=in}
T {sd1} -95 264 0 0 0.2 0.2 {}
L 7 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=sd2 dir=in}
T {sd2} -95 284 0 0 0.2 0.2 {}
L 7 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=sd3 dir=in}
T {sd3} -95 304 0 0 0.2 0.2 {}
L 7 -120 330 -100 330 {}
B 5 -122.5 327.5 -117.5 332.5 {name=sd4 dir=in}
T {sd4} -95 324 0 0 0.2 0.2 {}
L 7 -120 350 -100 350 {}
B 5 -122.5 347.5 -117.5 352.5 {name=sd5 dir=in}
T {sd5} -95 344 0 0 0.2 0.2 {}
L 7 -120 370 -100 370 {}
B 5 -122.5 367.5 -117.5 372.5 {name=sd6 dir=in}
T {sd6} -95 364 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=outp dir=out}
T {outp} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=outn dir=out}
T {outn} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=tap1p dir=inout}
T {tap1p} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=tap1n dir=inout}
T {tap1n} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=tap2p dir=inout}
T {tap2p} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=tap2n dir=inout}
T {tap2n} 95 104 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=tap3p dir=inout}
T {tap3p} 95 124 0 1 0.2 0.2 {}
L 7 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=tap3n dir=inout}
T {tap3n} 95 144 0 1 0.2 0.2 {}
L 7 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=vdd dir=inout}
T {vdd} 95 164 0 1 0.2 0.2 {}
L 7 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=vss dir=inout}
T {vss} 95 184 0 1 0.2 0.2 {}
