* Replica-column sense timer and access phases
.subckt replica_timer clk rd wr wlen dwl se pre_n wden wa vdd vss

* WRITE HOLD DELAY
* In a write the word line outlasts CLK by this chain, so that the rail assist ends while the word
* line and the drivers still hold the cell. The rail itself is back at VDD only after the word line falls.
xd0 clkd0 clk vdd vss sg13g2_dlygate4sd3_1
xd1 clkd clkd0 vdd vss sg13g2_dlygate4sd3_1

* WORD LINE ENABLE: rises with CLK, falls from the SE detector in a read, after the hold in a write
xi0 clk_n clk vdd vss sg13g2_inv_1
xi1 se_n se_raw vdd vss sg13g2_inv_1  $ from the detector, ahead of the SE buffer, so the word line comes off 0.1 ns sooner
xn0 rd_go_n clk rd se_n vdd vss sg13g2_nand3_1
xn1 hold_n clkd dwl vdd vss sg13g2_nand2_1
xn2 wr_window clk_n hold_n vdd vss sg13g2_nand2_1
xn3 wr_go_n wr wr_window vdd vss sg13g2_nand2_1
xn4 wlen_i rd_go_n wr_go_n vdd vss sg13g2_nand2_1
xb0 wlen wlen_i vdd vss sg13g2_buf_4

* ACCESS PHASE: CLK high or a word line still up
xi2 dwl_n dwl vdd vss sg13g2_inv_1
xn5 access clk_n dwl_n vdd vss sg13g2_nand2_1
* Precharge waits for WDEN too, so that a write driver and the precharge never overlap.
xn8 precharge access wden vdd vss sg13g2_nor2_2
xb1 pre_n precharge vdd vss sg13g2_inv_8
xn6 wden_n wr access vdd vss sg13g2_nand2_1
xi3 wden wden_n vdd vss sg13g2_inv_4
xn7 wa_n wr clk vdd vss sg13g2_nand2_1
xi4 wa wa_n vdd vss sg13g2_inv_2

* DUMMY ROWS, the same driver as a real row
xw0 vdd vdd wlen dwl vdd vss wl_driver
xw1 rd vdd wlen rwl vdd vss wl_driver

* DUMMY WORD LINE LOAD, 32 access gates
XL0 vss dwl vss vss sg13_lv_nmos w=9.60u l=0.30u mm_ok=0  $ 32 access gates of 0.30/0.30 um in one device
XL1 vss rwl vss vss sg13_lv_nmos w=6.00u l=0.30u mm_ok=0  $ with the 12 replica access gates, 32 in all
CW0 dwl vss 16f  $ as a real word line: 16 drawn cells, 1.0 fF each
CW1 rwl vss 16f

* REPLICA COLUMN, 12 cells read a hard-wired 0
* The detector still switches only near 0.35 V and the SE buffer adds about 0.09 ns, so with four cells the
* real split had passed 600 mV at SE. Twelve bring the split at SE to 167 mV at tt with the drawn bit line.
XA0 ra0 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0  $ copy of N5
XA1 ra1 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA2 ra2 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA3 ra3 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA4 ra4 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA5 ra5 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA6 ra6 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA7 ra7 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA8 ra8 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA9 ra9 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA10 ra10 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XA11 ra11 rwl rbl vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XI12 rbl vss vss vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0  $ the idle rows: access drains on RBL as in a real column
XI13 rbl vss vss vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XI14 rbl vss vss vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XI15 rbl vss vss vss sg13_lv_nmos w=0.30u l=0.30u mm_ok=0
XD0 ra0 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0  $ copy of N1, gate tied high
XD1 ra1 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD2 ra2 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD3 ra3 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD4 ra4 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD5 ra5 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD6 ra6 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD7 ra7 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD8 ra8 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD9 ra9 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD10 ra10 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
XD11 ra11 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u mm_ok=0
CB0 rbl vss 51f  $ as the real bit line: 16 drawn rows, 3.2 fF a row

* REPLICA OF THE SENSED LOAD: mux, data line, write driver drains, SA input
XP0 rbl pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0  $ as the bit line precharge
XN0 rbl vdd rdl vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0  $ mux gate held on
XQ0 rbl vss rdl vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XN1 vdd vss rdl vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0  $ the other column's mux, off
XQ1 vdd vdd rdl vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0
XN2 rdl vss vss vss sg13_lv_nmos w=1.50u l=0.13u mm_ok=0  $ write driver drains, off
XQ2 rdl vdd vdd vdd sg13_lv_pmos w=1.50u l=0.13u mm_ok=0
XP1 rdl pre_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u mm_ok=0  $ as the data line precharge
XN3 vss rdl vss vss sg13_lv_nmos w=6.00u l=0.40u mm_ok=0  $ SA input gate
CD0 rdl vss 5f  $ estimate: data line

* SE DETECTOR
* It watches the replica bit line, not the data line behind the mux. The mux passes one cell's current to
* the real data line but limits sixteen, and on the data line SE came 0.07 ns later even with a mux of 4 um.
XP2 se_raw rbl vdd vdd sg13_lv_pmos w=4.00u l=0.13u mm_ok=0  $ skewed high, switches near 0.35 V of RBL at tt
XN4 se_raw rbl vss vss sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
xb2 se se_raw vdd vss sg13g2_buf_8  $ eight SA tails and 20 fF of wire
.ends
