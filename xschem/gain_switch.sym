v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 330 -100 330 -100 -10 {}
T {@symname} 0 335 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=seg0 dir=in}
T {seg0} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=seg1 dir=in}
T {seg1} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=seg2 dir=in}
T {seg2} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=seg3 dir=in}
T {seg3} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=seg4 dir=in}
T {seg4} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=seg5 dir=in}
T {seg5} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=seg6 dir=in}
T {seg6} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vcas2 dir=in}
T {vcas2} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vmir dir=in}
T {vmir} -95 164 0 0 0.2 0.2 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=vdd_logic dir=in}
T {vdd_logic} -95 184 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=sl0 dir=out}
T {sl0} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=sl1 dir=out}
T {sl1} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=sl2 dir=out}
T {sl2} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=sl3 dir=out}
T {sl3} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=sl4 dir=out}
T {sl4} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=sl5 dir=out}
T {sl5} 95 104 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=sl6 dir=out}
T {sl6} 95 124 0 1 0.2 0.2 {}
L 7 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=sd0 dir=out}
T {sd0} 95 144 0 1 0.2 0.2 {}
L 7 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=sd1 dir=out}
T {sd1} 95 164 0 1 0.2 0.2 {}
L 7 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=sd2 dir=out}
T {sd2} 95 184 0 1 0.2 0.2 {}
L 7 100 210 120 210 {}
B 5 117.5 207.5 122.5 212.5 {name=sd3 dir=out}
T {sd3} 95 204 0 1 0.2 0.2 {}
L 7 100 230 120 230 {}
B 5 117.5 227.5 122.5 232.5 {name=sd4 dir=out}
T {sd4} 95 224 0 1 0.2 0.2 {}
L 7 100 250 120 250 {}
B 5 117.5 247.5 122.5 252.5 {name=sd5 dir=out}
T {sd5} 95 244 0 1 0.2 0.2 {}
L 7 100 270 120 270 {}
B 5 117.5 267.5 122.5 272.5 {name=sd6 dir=out}
T {sd6} 95 264 0 1 0.2 0.2 {}
L 7 100 290 120 290 {}
B 5 117.5 287.5 122.5 292.5 {name=vdd dir=inout}
T {vdd} 95 284 0 1 0.2 0.2 {}
L 7 100 310 120 310 {}
B 5 117.5 307.5 122.5 312.5 {name=vss dir=inout}
T {vss} 95 304 0 1 0.2 0.2 {}
