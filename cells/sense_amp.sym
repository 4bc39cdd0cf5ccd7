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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=inout sim_pinnumber=1}
L 7 -80 0 -60 0 {}
T {BL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLB dir=inout sim_pinnumber=2}
L 7 -80 20 -60 20 {}
T {BLB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SAE dir=inout sim_pinnumber=3}
L 7 -80 40 -60 40 {}
T {SAE} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout sim_pinnumber=4}
L 7 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=inout sim_pinnumber=5}
L 7 80 20 60 20 {}
T {OUTB} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout sim_pinnumber=6}
L 7 80 40 60 40 {}
T {VDD} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout sim_pinnumber=7}
L 7 80 60 60 60 {}
T {VSS} 55 54 0 1 0.15 0.15 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
