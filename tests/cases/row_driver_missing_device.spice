* WWL driver with the inverter's PMOS left out
.subckt wwl_driver WSEL WWL VDD VSS
XNI WSELB WSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNW WWL WSELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XPW WWL WSELB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends
