v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 190 -100 190 -100 -10 {}
T {@symname} 0 195 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=iref dir=inout}
T {iref} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vb1 dir=out}
T {vb1} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vcas1 dir=out}
T {vcas1} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vtail1 dir=out}
T {vtail1} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vb2 dir=out}
T {vb2} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vcas2 dir=out}
T {vcas2} 95 104 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=vtail2 dir=out}
T {vtail2} 95 124 0 1 0.2 0.2 {}
L 7 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=vdd dir=inout}
T {vdd} 95 144 0 1 0.2 0.2 {}
L 7 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=vss dir=inout}
T {vss} 95 164 0 1 0.2 0.2 {}
