.SUBCKT chain a y VDD VSS
MN0 m a VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 m a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 y m VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 y m VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
