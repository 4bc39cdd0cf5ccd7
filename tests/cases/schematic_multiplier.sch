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
m=2
model=sg13_lv_nmos
spiceprefix=X
group=access_n
}
C {lab_pin.sym} 220 70 2 1 {name=l7 sig_type=std_logic lab=BL}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=BL sim_pinnumber=1}
