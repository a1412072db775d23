v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist coil l=@l"
template="name=L1
l=300p"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
A 4 0 -15 7.5 270 180 {}
A 4 0 0 7.5 270 180 {}
A 4 0 15 7.5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout sim_pinnumber=2}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -3.75 0 0 0.2 0.2 {layer=13}
T {a} -10 -30 0 1 0.15 0.15 {layer=7}
T {b} -10 20 0 1 0.15 0.15 {layer=7}
