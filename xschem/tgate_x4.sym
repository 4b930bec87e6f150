v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=a dir=inout}
L 4 60 0 80 0 {}
T {a} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=b dir=inout}
L 4 60 20 80 20 {}
T {b} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=in}
L 4 -80 20 -60 20 {}
T {enb} -55 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 60 40 80 40 {}
T {VDD} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 60 60 80 60 {}
T {VSS} 55 54 0 1 0.15 0.15 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
