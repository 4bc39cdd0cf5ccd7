* precharge with a second equalizer, which the column layout has no place for
.subckt precharge BL BLB PCB VDD
*.PININFO BL:B BLB:B PCB:B VDD:B
XPP1 BL PCB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPP2 BLB PCB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPEQ BL PCB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPEQ2 BL PCB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
