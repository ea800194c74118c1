* Column periphery of one slice: precharge-equalize, 2:1 mux onto DL/DLB, write driver, rail assist per column
.subckt column_io bl0 blb0 bl1 blb1 vddc0 vddc1 dl dlb pre_n sel0 sel1 wden wd wa vlow vdd vss

* PRECHARGE AND EQUALIZE
XP0 bl0 pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0  $ 15 fF bit line back to VDD well inside the restore phase
XP1 blb0 pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XP2 bl0 pre_n blb0 vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok=0  $ equalize only, half width
XP3 bl1 pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XP4 blb1 pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XP5 bl1 pre_n blb1 vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok=0
XP6 dl pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0  $ the data line carries the SA input, about 15 fF
XP7 dlb pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XP8 dl pre_n dlb vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok=0

* COLUMN MUX, sel1 is the complement of sel0
XN0 bl0 sel0 dl vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0  $ passes the write 0; small next to the cell's read resistance
XQ0 bl0 sel1 dl vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0  $ keeps the path whole near VDD, where the NMOS fades
XN1 blb0 sel0 dlb vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0
XQ1 blb0 sel1 dlb vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XN2 bl1 sel1 dl vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0
XQ2 bl1 sel0 dl vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XN3 blb1 sel1 dlb vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0
XQ3 blb1 sel0 dlb vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0

* WRITE DRIVER, DL to WD and DLB to its complement while WDEN
* The enable devices sit next to DL and DLB, so an idle driver shows both lines the same off drain
* whatever WD holds. vlow is the low rail of the driver (VSS in the macro).
xiw0 wd_n wd vdd vss sg13g2_inv_1
xiw1 wden_n wden vdd vss sg13g2_inv_1
XN4 dl wden sd0 vss sg13_lv_nmos w=1.50u l=0.13u mm_ok=0  $ stack pulls BL under 0.1 V within 0.3 ns through the mux
XN5 sd0 wd_n vlow vss sg13_lv_nmos w=1.50u l=0.13u mm_ok=0
XQ4 dl wden_n su0 vdd sg13_lv_pmos w=1.50u l=0.13u mm_ok=0  $ holds the high side at VDD against the cell's pull
XQ5 su0 wd_n vdd vdd sg13_lv_pmos w=1.50u l=0.13u mm_ok=0
XN6 dlb wden sd1 vss sg13_lv_nmos w=1.50u l=0.13u mm_ok=0
XN7 sd1 wd vlow vss sg13_lv_nmos w=1.50u l=0.13u mm_ok=0
XQ6 dlb wden_n su1 vdd sg13_lv_pmos w=1.50u l=0.13u mm_ok=0
XQ7 su1 wd vdd vdd sg13_lv_pmos w=1.50u l=0.13u mm_ok=0

* RAIL ASSIST, column 0
xna0 off0_n wa sel0 vdd vss sg13g2_nand2_1
xia0 off0 off0_n vdd vss sg13g2_inv_1
XH0 vddc0 off0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u mm_ok=0  $ header: the rail of 16 cells is 95% back 1.6 ns after wa falls at tt; the cells' high nodes follow it
XS0 vddc0 off0 sc0 vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0  $ pulls the rail to about 0.65 V within the 5 ns of CLK high at tt
XC0 sc0 vddc0 vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0  $ diode: the pull stops about Vtn above ground

* RAIL ASSIST, column 1
xna1 off1_n wa sel1 vdd vss sg13g2_nand2_1
xia1 off1 off1_n vdd vss sg13g2_inv_1
XH1 vddc1 off1 vdd vdd sg13_lv_pmos w=2.00u l=0.13u mm_ok=0
XS1 vddc1 off1 sc1 vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XC1 sc1 vddc1 vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
.ends
