v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RSEL dir=inout sim_pinnumber=1}
L 7 -80 0 -60 0 {}
T {RSEL} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=inout sim_pinnumber=2}
L 7 80 0 60 0 {}
T {WL} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout sim_pinnumber=3}
L 7 80 20 60 20 {}
T {VDD} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout sim_pinnumber=4}
L 7 80 40 60 40 {}
T {VSS} 55 34 0 1 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
