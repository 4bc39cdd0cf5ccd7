** sense_amp without its right tail device
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
*.PININFO BL:B BLB:B SAE:B OUT:B OUTB:B VDD:B VSS:B
XNT1 tail SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNI1 xl BL tail VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XNI2 xr BLB tail VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XNL1 OUTB OUT xl VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XNL2 OUT OUTB xr VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XPL1 OUTB OUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPL2 OUT OUTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPC1 OUTB SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPC2 OUT SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPX1 xl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPX2 xr SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPE OUT SAE OUTB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
