v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 60 -100 60 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rf dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=grf dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=gate_p dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=gate_n dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=mid dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vbat dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vbias dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -155 0 0 0.25 0.25 {hcenter=true}
T {rf} -92 -68 0 0 0.2 0.2 {}
T {grf} -92 -28 0 0 0.2 0.2 {}
T {vbias} -92 52 0 0 0.2 0.2 {}
T {gate_p} 92 -68 0 1 0.2 0.2 {}
T {gate_n} 92 -28 0 1 0.2 0.2 {}
T {mid} 92 12 0 1 0.2 0.2 {}
T {vbat} 92 52 0 1 0.2 0.2 {}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
