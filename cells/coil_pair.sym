v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist coil_pair l=@l k=@k"
template="name=T1
l=300p
k=0.7"
}
V {}
S {}
E {}
L 4 -20 -30 -20 -22.5 {}
L 4 -20 22.5 -20 30 {}
L 4 20 -30 20 -22.5 {}
L 4 20 22.5 20 30 {}
L 4 -40 -30 -20 -30 {}
L 4 -40 30 -20 30 {}
L 4 20 -30 40 -30 {}
L 4 20 30 40 30 {}
L 4 -2.5 -25 -2.5 25 {}
L 4 2.5 -25 2.5 25 {}
A 4 -20 -15 7.5 270 180 {}
A 4 -20 0 7.5 270 180 {}
A 4 -20 15 7.5 270 180 {}
A 4 20 -15 7.5 90 180 {}
A 4 20 0 7.5 90 180 {}
A 4 20 15 7.5 90 180 {}
A 4 -32.5 -22.5 2 0 360 {fill=true}
A 4 32.5 -22.5 2 0 360 {fill=true}
B 5 -42.5 -32.5 -37.5 -27.5 {name=a1 dir=inout sim_pinnumber=1}
B 5 -42.5 27.5 -37.5 32.5 {name=b1 dir=inout sim_pinnumber=2}
B 5 37.5 -32.5 42.5 -27.5 {name=a2 dir=inout sim_pinnumber=3}
B 5 37.5 27.5 42.5 32.5 {name=b2 dir=inout sim_pinnumber=4}
T {@name} -25 -50 0 0 0.2 0.2 {}
T {l=@l k=@k} -25 35 0 0 0.2 0.2 {layer=13}
T {a1} -50 -42 0 0 0.15 0.15 {layer=7}
T {b1} -50 34 0 0 0.15 0.15 {layer=7}
T {a2} 35 -42 0 0 0.15 0.15 {layer=7}
T {b2} 35 34 0 0 0.15 0.15 {layer=7}
