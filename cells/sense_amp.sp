* Double-tail sense amplifier on DL/DLB fired by SE, output inverters, SR latch and Q driver
.subckt sense_amp dl dlb se q vdd vss

* INPUT STAGE
* fn and fp fall from VDD at rates set by DL and DLB, and the latch below compares how fast they fall.
XN1 fn dl tail vss sg13_lv_nmos w=6.00u l=0.40u  $ 2.4 um2 each, 3.6 mV sigma of the pair; gm/ID about 11 at 55 uA, where its beta mismatch adds little
XN2 fp dlb tail vss sg13_lv_nmos w=6.00u l=0.40u
XN0 tail se vss vss sg13_lv_nmos w=0.50u l=0.50u  $ about 110 uA, which keeps the pair near gm/ID 11, so fn and fp split with gain before the latch fires
XP1 fn se vdd vdd sg13_lv_pmos w=1.50u l=0.13u  $ resets fn to 1% of VDD within 0.6 ns of SE falling at ss_cold
XP2 fp se vdd vdd sg13_lv_pmos w=1.50u l=0.13u

* LATCH STAGE
* A StrongARM of the other polarity, fed by fn and fp on its PMOS inputs. These turn on once fn or fp
* has fallen by a PMOS threshold, while the input pair still has gain. NMOS switches on fn and fp, as in
* the usual double tail, release only at an NMOS threshold, with the pair deep in triode at ff_hot.
xi0 se_n se vdd vss sg13g2_inv_1
XP5 y1 fn vdd vdd sg13_lv_pmos w=12.00u l=0.15u  $ 1.8 um2, 2.3 mV sigma of the pair; wide, so the latch fires while the input pair still has gain (0.9 at fs_hot, 0.46 at 4.00/0.30)
XP6 y2 fp vdd vdd sg13_lv_pmos w=12.00u l=0.15u
XP3 outp outn y1 vdd sg13_lv_pmos w=2.00u l=0.20u  $ 0.4 um2, divided by both stages' gain
XP4 outn outp y2 vdd sg13_lv_pmos w=2.00u l=0.20u
XN3 outp outn vss vss sg13_lv_nmos w=1.50u l=0.40u  $ 0.6 um2: XP5 and XP6 charge the outputs hard enough that their offset is divided by ten or more
XN4 outn outp vss vss sg13_lv_nmos w=1.50u l=0.40u
XN5 outp se_n vss vss sg13_lv_nmos w=0.50u l=0.13u  $ reset low while SE is low
XN6 outn se_n vss vss sg13_lv_nmos w=0.50u l=0.13u
XN7 y1 se_n vss vss sg13_lv_nmos w=0.30u l=0.13u  $ inner nodes too, so no memory of the last decision
XN8 y2 se_n vss vss sg13_lv_nmos w=0.30u l=0.13u

* OUTPUT INVERTERS, SR LATCH AND Q DRIVER
* The inverters keep the latch's state off outp and outn, so the last decision cannot shift the next one.
xi1 sp_n outp vdd vss sg13g2_inv_1
xi2 sn_n outn vdd vss sg13g2_inv_1
xs0 qi sp_n qi_n vdd vss sg13g2_nand2_1
xs1 qi_n sn_n qi vdd vss sg13g2_nand2_1
xq0 q qi vdd vss sg13g2_buf_2
.ends
