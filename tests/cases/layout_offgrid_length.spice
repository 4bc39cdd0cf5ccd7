.subckt rhsp16t BL BLB WL WWL VDD VSS
*.PININFO BL:B BLB:B WL:B WWL:B VDD:B VSS:B
XN8 BL WWL Q VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XN1 BLB WWL QB VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XP8 BL WL S1 VDD sg13_lv_pmos w=0.545u l=0.13u ng=1 m=1
XP1 BLB WL S0 VDD sg13_lv_pmos w=0.545u l=0.13u ng=1 m=1
XN6 Q QB VSS VSS sg13_lv_nmos w=0.465u l=0.1325u ng=1 m=1
XN4 QB Q VSS VSS sg13_lv_nmos w=0.465u l=0.13u ng=1 m=1
XN5 Q S1 nb VSS sg13_lv_nmos w=0.175u l=0.13u ng=1 m=1
XP5 nb QB VDD VDD sg13_lv_pmos w=0.175u l=0.13u ng=1 m=1
XN3 QB S0 na VSS sg13_lv_nmos w=0.175u l=0.13u ng=1 m=1
XP4 na Q VDD VDD sg13_lv_pmos w=0.175u l=0.13u ng=1 m=1
XP6 S1 S0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP2 S0 S1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP7 S1 Q nc VDD sg13_lv_pmos w=0.565u l=0.13u ng=1 m=1
XN7 nc QB VSS VSS sg13_lv_nmos w=0.185u l=0.13u ng=1 m=1
XP3 S0 QB nd VDD sg13_lv_pmos w=0.565u l=0.13u ng=1 m=1
XN2 nd Q VSS VSS sg13_lv_nmos w=0.185u l=0.13u ng=1 m=1
.ends
