v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil l=@l"
template="name=L1 l=10n spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 0 -22.5 0 {}
L 4 22.5 0 40 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
A 4 -15 0 7.5 0 180 {}
A 4 0 0 7.5 0 180 {}
A 4 15 0 7.5 0 180 {}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {coil l=@l} 0 12 0 0 0.2 0.2 {hcenter=true}
