* Word line driver: NAND3 of the two predecodes and the enable, then the line inverter
.subckt wl_driver pa pb en wl vdd vss

* NAND3
XN1 nwl pa s1 vss sg13_lv_nmos w=1.20u l=0.13u mm_ok=0  $ stack of 3 at 1.2 um sinks like one 0.4 um device
XN2 s1 pb s2 vss sg13_lv_nmos w=1.20u l=0.13u mm_ok=0
XN3 s2 en vss vss sg13_lv_nmos w=1.20u l=0.13u mm_ok=0  $ enable at the bottom, its edge times the line
XP1 nwl pa vdd vdd sg13_lv_pmos w=0.60u l=0.13u mm_ok=0  $ one leg matches the stack's pull-down
XP2 nwl pb vdd vdd sg13_lv_pmos w=0.60u l=0.13u mm_ok=0
XP3 nwl en vdd vdd sg13_lv_pmos w=0.60u l=0.13u mm_ok=0

* LINE INVERTER
XN4 wl nwl vss vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0  $ 32 access gates and 40 um of wire, about 25 fF
XP4 wl nwl vdd vdd sg13_lv_pmos w=2.00u l=0.13u mm_ok=0  $ rise in about 50 ps at tt into 25 fF
.ends
