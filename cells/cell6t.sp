* 6T reference cell for the critical-charge rows, q low for a stored 0
.subckt cell6t bl blb wl vdd vss
XNA q wl bl vss sg13_lv_nmos w=0.30u l=0.13u  $ same access width as quatro10t N5
XNB qb wl blb vss sg13_lv_nmos w=0.30u l=0.13u
XND1 q qb vss vss sg13_lv_nmos w=0.50u l=0.13u  $ same pull-down width as quatro10t N1
XND2 qb q vss vss sg13_lv_nmos w=0.50u l=0.13u
XPU1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum pull-up
XPU2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
