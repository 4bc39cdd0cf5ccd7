v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=NE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=enable_n
}
C {lab_pin.sym} 220 70 2 1 {name=l1 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=WE}
C {lab_pin.sym} 220 130 2 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 2 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=PE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=enable_p
}
C {lab_pin.sym} 480 70 2 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=WE}
C {lab_pin.sym} 480 130 2 1 {name=l7 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 480 100 2 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=ND
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=data_n
}
C {lab_pin.sym} 740 70 2 1 {name=l9 sig_type=std_logic lab=DB}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 130 2 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 100 2 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=PD
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=data_p
}
C {lab_pin.sym} 1000 70 2 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 1000 130 2 1 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1000 100 2 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=NB1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=drive_n
}
C {lab_pin.sym} 220 270 2 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 330 2 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 2 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=NB2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=drive_n
}
C {lab_pin.sym} 480 270 2 1 {name=l21 sig_type=std_logic lab=BL}
C {lab_pin.sym} 440 300 0 0 {name=l22 sig_type=std_logic lab=WE}
C {lab_pin.sym} 480 330 2 1 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 300 2 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=PB1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=drive_p
}
C {lab_pin.sym} 740 270 2 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 300 0 0 {name=l26 sig_type=std_logic lab=DB}
C {lab_pin.sym} 740 330 2 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 300 2 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=PB2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=drive_p
}
C {lab_pin.sym} 1000 270 2 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 300 0 0 {name=l30 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 1000 330 2 1 {name=l31 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1000 300 2 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=NC1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=drive_n
}
C {lab_pin.sym} 220 470 2 1 {name=l33 sig_type=std_logic lab=nc}
C {lab_pin.sym} 180 500 0 0 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 530 2 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 500 2 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=NC2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=drive_n
}
C {lab_pin.sym} 480 470 2 1 {name=l37 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 500 0 0 {name=l38 sig_type=std_logic lab=WE}
C {lab_pin.sym} 480 530 2 1 {name=l39 sig_type=std_logic lab=nc}
C {lab_pin.sym} 480 500 2 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 500 0 0 {name=PC1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=drive_p
}
C {lab_pin.sym} 740 470 2 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 530 2 1 {name=l43 sig_type=std_logic lab=pc}
C {lab_pin.sym} 740 500 2 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=PC2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=drive_p
}
C {lab_pin.sym} 1000 470 2 1 {name=l45 sig_type=std_logic lab=pc}
C {lab_pin.sym} 960 500 0 0 {name=l46 sig_type=std_logic lab=WEB}
C {lab_pin.sym} 1000 530 2 1 {name=l47 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1000 500 2 1 {name=l48 sig_type=std_logic lab=VDD}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=D sim_pinnumber=1}
C {iopin.sym} 40 -170 0 0 {name=p2 lab=WE sim_pinnumber=2}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=BL sim_pinnumber=3}
C {iopin.sym} 40 -110 0 0 {name=p4 lab=BLB sim_pinnumber=4}
C {iopin.sym} 40 -80 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} 40 -50 0 0 {name=p6 lab=VSS sim_pinnumber=6}
