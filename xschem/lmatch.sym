v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=port dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=rf dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {port} -52 -8 0 0 0.2 0.2 {}
T {rf} 52 -8 0 1 0.2 0.2 {}
T {vss} 0 20 0 0 0.2 0.2 {hcenter=true}
