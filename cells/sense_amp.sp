* StrongARM sense amplifier on DL/DLB, SR latch and Q driver
.subckt sense_amp dl dlb se q vdd vss

* INPUT PAIR AND TAIL
XN1 x1 dl tail vss sg13_lv_nmos w=4.00u l=0.30u  $ 1.2 um2 each, 5 mV sigma of the pair
XN2 x2 dlb tail vss sg13_lv_nmos w=4.00u l=0.30u
XN0 tail se vss vss sg13_lv_nmos w=2.00u l=0.13u  $ weak tail keeps the pair's gain up through the decision

* LATCH
XN3 outn outp x1 vss sg13_lv_nmos w=3.00u l=0.35u  $ 1.05 um2, its offset divides by the pair gain only
XN4 outp outn x2 vss sg13_lv_nmos w=3.00u l=0.35u
XP1 outn outp vdd vdd sg13_lv_pmos w=2.00u l=0.30u  $ 0.6 um2
XP2 outp outn vdd vdd sg13_lv_pmos w=2.00u l=0.30u

* RESET WHILE SE IS LOW
XP3 outn se vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XP4 outp se vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XP5 x1 se vdd vdd sg13_lv_pmos w=0.50u l=0.13u  $ internal nodes too, so no memory of the last decision
XP6 x2 se vdd vdd sg13_lv_pmos w=0.50u l=0.13u

* SR LATCH AND Q DRIVER
xs0 qi outn qi_n vdd vss sg13g2_nand2_1
xs1 qi_n outp qi vdd vss sg13g2_nand2_1
xq0 q qi vdd vss sg13g2_buf_2
.ends
