* Quatro-10T cell: A B C D hold 0 1 1 0 for a stored 0
* PMOS sources on the column rail vddc, wells on vdd
.subckt quatro10t bl blb wl vddc vdd vss

* ACCESS
XN5 a wl bl vss sg13_lv_nmos w=0.30u l=0.13u  $ 77 uA of read current with N1 at tt, 42 uA at ss_cold
XN6 b wl blb vss sg13_lv_nmos w=0.30u l=0.13u  $ same as N5, differential read

* DRIVERS OF A AND B
XN1 a b vss vss sg13_lv_nmos w=0.50u l=0.13u  $ cell ratio 1.67 over N5; also the bench 6T's pull-down width
XN3 b a vss vss sg13_lv_nmos w=0.50u l=0.13u  $ cell ratio 1.67 over N6
XP1 a c vddc vdd sg13_lv_pmos w=0.15u l=0.13u  $ pull-up ratio 0.5 over N5, so BL pulls A under Vt of N3
XP2 b d vddc vdd sg13_lv_pmos w=0.15u l=0.13u  $ pull-up ratio 0.5 over N6

* DRIVERS OF C AND D
* The gate area of N2 and N4 is most of the capacitance of A and B, which sets the 0-to-1 charge
* (1.0/0.13 gave 1.05 times the 6T charge at tt, 4.0/0.40 gives 2.1). W/L of 10 keeps the write pull.
XN2 c a vss vss sg13_lv_nmos w=4.00u l=0.40u  $ pulls C down with A at only VDD - Vtn in a write of 1
XN4 d b vss vss sg13_lv_nmos w=4.00u l=0.40u  $ pulls D down with B at only VDD - Vtn in a write of 0
XP3 c d vddc vdd sg13_lv_pmos w=0.15u l=1.00u  $ minimum width; at L of 0.4 N2 lost the write at ss_cold
XP4 d c vddc vdd sg13_lv_pmos w=0.15u l=1.00u  $ minimum width; at L of 0.4 N4 lost the write at ss_cold
.ends
