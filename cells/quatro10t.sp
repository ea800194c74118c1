* Quatro-10T cell: A B C D hold 0 1 1 0 for a stored 0
* P1 and P2 on vdd, P3 and P4 on the column rail vddc, every well on vdd
.subckt quatro10t bl blb wl vddc vdd vss

* ACCESS
XN5 a wl bl vss sg13_lv_nmos w=0.30u l=0.30u  $ long L: near threshold in a write it pulls A below P1 harder (write margin 268 mV at sf_cold, 212 at L 0.13), and the read SNM rises
XN6 b wl blb vss sg13_lv_nmos w=0.30u l=0.30u  $ same as N5, differential read

* DRIVERS OF A AND B
XN1 a b vss vss sg13_lv_nmos w=0.50u l=0.13u  $ holds A in a read against N5 (read SNM 160 mV at ff 1.08 V); also the bench 6T's pull-down width
XN3 b a vss vss sg13_lv_nmos w=0.50u l=0.13u  $ same as N1
XP1 a c vdd vdd sg13_lv_pmos w=0.15u l=0.35u  $ on VDD it fights N5 in a write, so L is long; at 0.50 the 0-to-1 charge fell to 1.36 times the 6T's
XP2 b d vdd vdd sg13_lv_pmos w=0.15u l=0.35u  $ holds B against N3 when A is struck, 1.69 times the 6T charge at ss_cold

* DRIVERS OF C AND D
* N2 and N4 set the 0-to-1 charge of A and B, and 4.0/0.40 is the best of the sizes tried: with P1 and
* P2 at 0.15/0.40 it gave 1.58 times the 6T charge at ss_cold, against 1.34 at 2.0/0.40, 1.47 at
* 3.0/0.30 and 1.42 at 6.0/0.60. W/L of 10 keeps the write pull.
XN2 c a vss vss sg13_lv_nmos w=4.00u l=0.40u  $ pulls C down with A at only VDD - Vtn in a write of 1
XN4 d b vss vss sg13_lv_nmos w=4.00u l=0.40u  $ pulls D down with B at only VDD - Vtn in a write of 0
XP3 c d vddc vdd sg13_lv_pmos w=0.15u l=1.00u  $ minimum width; at L of 0.4 N2 lost the write at ss_cold
XP4 d c vddc vdd sg13_lv_pmos w=0.15u l=1.00u  $ minimum width; at L of 0.4 N4 lost the write at ss_cold
.ends
