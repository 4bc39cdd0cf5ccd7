v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=PP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=precharge
}
C {lab_pin.sym} 220 70 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 220 130 2 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 100 2 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=PP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=precharge
}
C {lab_pin.sym} 480 70 2 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 480 130 2 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 480 100 2 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=PEQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=equaliser
}
C {lab_pin.sym} 740 70 2 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 740 130 2 1 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 740 100 2 1 {name=l12 sig_type=std_logic lab=VDD}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=BL sim_pinnumber=1}
C {iopin.sym} 40 -170 0 0 {name=p2 lab=BLB sim_pinnumber=2}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=PCB sim_pinnumber=3}
C {iopin.sym} 40 -110 0 0 {name=p4 lab=VDD sim_pinnumber=4}
