* Test input for the assembler: a transmission-gate 2:1 mux with output restore
* (Y = S ? B : A), written by hand; not a library cell.
.subckt t_mux2 A B S Y VDD VSS
MP0 sb S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 sb S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 A sb m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 A S m VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN2 B S m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 B sb m VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 yb m VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN3 yb m VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 Y yb VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN4 Y yb VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
