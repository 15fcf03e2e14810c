v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 110 -100 110 -100 -10 {}
T {@symname} 0 115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
T {inp} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
T {inn} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=det_en dir=in}
T {det_en} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vmir dir=in}
T {vmir} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vdd_logic dir=in}
T {vdd_logic} -95 84 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=det_out dir=out}
T {det_out} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vdd dir=inout}
T {vdd} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vss dir=inout}
T {vss} 95 44 0 1 0.2 0.2 {}
