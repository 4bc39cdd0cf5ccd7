v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=N8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=access_n
}
C {lab_pin.sym} 220 70 2 1 {name=l7 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 100 0 0 {name=l8 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 220 130 2 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 100 2 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=N1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=access_n
}
C {lab_pin.sym} 480 70 2 1 {name=l12 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 440 100 0 0 {name=l13 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 480 130 2 1 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 100 2 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=P8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=access_p
}
C {lab_pin.sym} 740 70 2 1 {name=l17 sig_type=std_logic lab=S1}
C {lab_pin.sym} 700 100 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 740 130 2 1 {name=l19 sig_type=std_logic lab=BL}
C {lab_pin.sym} 740 100 2 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=P1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=access_p
}
C {lab_pin.sym} 1000 70 2 1 {name=l22 sig_type=std_logic lab=S0}
C {lab_pin.sym} 960 100 0 0 {name=l23 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1000 130 2 1 {name=l24 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1000 100 2 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=N6
l=0.13u
w=0.395u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=pulldown
}
C {lab_pin.sym} 220 270 2 1 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 300 0 0 {name=l28 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 330 2 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 2 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=N4
l=0.13u
w=0.395u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=pulldown
}
C {lab_pin.sym} 480 270 2 1 {name=l32 sig_type=std_logic lab=QB}
C {lab_pin.sym} 440 300 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 330 2 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 300 2 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=N5
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=pullup_stack
}
C {lab_pin.sym} 740 270 2 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 300 0 0 {name=l38 sig_type=std_logic lab=S1}
C {lab_pin.sym} 740 330 2 1 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 300 2 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=P5
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=pullup_stack
}
C {lab_pin.sym} 1000 270 2 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 300 0 0 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1000 330 2 1 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 300 2 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=N3
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=pullup_stack
}
C {lab_pin.sym} 220 470 2 1 {name=l47 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 500 0 0 {name=l48 sig_type=std_logic lab=S0}
C {lab_pin.sym} 220 530 2 1 {name=l49 sig_type=std_logic lab=na}
C {lab_pin.sym} 220 500 2 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=P4
l=0.29u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=pullup_stack
}
C {lab_pin.sym} 480 470 2 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 500 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 530 2 1 {name=l54 sig_type=std_logic lab=na}
C {lab_pin.sym} 480 500 2 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 500 0 0 {name=P6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=internal_pullup
}
C {lab_pin.sym} 740 470 2 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 500 0 0 {name=l58 sig_type=std_logic lab=S0}
C {lab_pin.sym} 740 530 2 1 {name=l59 sig_type=std_logic lab=S1}
C {lab_pin.sym} 740 500 2 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=P2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=internal_pullup
}
C {lab_pin.sym} 1000 470 2 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 500 0 0 {name=l63 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1000 530 2 1 {name=l64 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1000 500 2 1 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=P7
l=0.14u
w=0.49u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=read_stack
}
C {lab_pin.sym} 220 670 2 1 {name=l67 sig_type=std_logic lab=nc}
C {lab_pin.sym} 180 700 0 0 {name=l68 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 730 2 1 {name=l69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 700 2 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=N7
l=0.13u
w=0.425u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=read_partner
}
C {lab_pin.sym} 480 670 2 1 {name=l72 sig_type=std_logic lab=nc}
C {lab_pin.sym} 440 700 0 0 {name=l73 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 730 2 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 700 2 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=P3
l=0.14u
w=0.49u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
group=read_stack
}
C {lab_pin.sym} 740 670 2 1 {name=l77 sig_type=std_logic lab=nd}
C {lab_pin.sym} 700 700 0 0 {name=l78 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 730 2 1 {name=l79 sig_type=std_logic lab=S0}
C {lab_pin.sym} 740 700 2 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=N2
l=0.13u
w=0.425u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
group=read_partner
}
C {lab_pin.sym} 1000 670 2 1 {name=l82 sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 700 0 0 {name=l83 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1000 730 2 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 700 2 1 {name=l85 sig_type=std_logic lab=VSS}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=BL sim_pinnumber=1}
C {iopin.sym} 40 -170 0 0 {name=p2 lab=BLB sim_pinnumber=2}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=WL sim_pinnumber=3}
C {iopin.sym} 40 -110 0 0 {name=p4 lab=WWL sim_pinnumber=4}
C {iopin.sym} 40 -80 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} 40 -50 0 0 {name=p6 lab=VSS sim_pinnumber=6}
