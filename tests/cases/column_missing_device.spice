* write driver without XNC2
.subckt write_driver D WE BL BLB VDD VSS
*.PININFO D:B WE:B BL:B BLB:B VDD:B VSS:B
XNE WEB WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPE WEB WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XND DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPD DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNB1 nb DB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XNB2 BL WE nb VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XPB1 pb DB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPB2 BL WEB pb VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XNC1 nc D VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XPC1 pc D VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPC2 BLB WEB pc VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
