* Row decoder: 2-to-4 predecoders on RA[1:0] and RA[3:2], a wl_driver per row
.subckt row_decoder ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* ADDRESS COMPLEMENTS
xi0 ra0_n ra0 vdd vss sg13g2_inv_1
xi1 ra1_n ra1 vdd vss sg13g2_inv_1
xi2 ra2_n ra2 vdd vss sg13g2_inv_1
xi3 ra3_n ra3 vdd vss sg13g2_inv_1

* PREDECODE RA[1:0]
xna0 pa0_n ra1_n ra0_n vdd vss sg13g2_nand2_1
xna1 pa1_n ra1_n ra0 vdd vss sg13g2_nand2_1
xna2 pa2_n ra1 ra0_n vdd vss sg13g2_nand2_1
xna3 pa3_n ra1 ra0 vdd vss sg13g2_nand2_1
xia0 pa0 pa0_n vdd vss sg13g2_inv_2
xia1 pa1 pa1_n vdd vss sg13g2_inv_2
xia2 pa2 pa2_n vdd vss sg13g2_inv_2
xia3 pa3 pa3_n vdd vss sg13g2_inv_2

* PREDECODE RA[3:2]
xnb0 pb0_n ra3_n ra2_n vdd vss sg13g2_nand2_1
xnb1 pb1_n ra3_n ra2 vdd vss sg13g2_nand2_1
xnb2 pb2_n ra3 ra2_n vdd vss sg13g2_nand2_1
xnb3 pb3_n ra3 ra2 vdd vss sg13g2_nand2_1
xib0 pb0 pb0_n vdd vss sg13g2_inv_2
xib1 pb1 pb1_n vdd vss sg13g2_inv_2
xib2 pb2 pb2_n vdd vss sg13g2_inv_2
xib3 pb3 pb3_n vdd vss sg13g2_inv_2

* ROW DRIVERS, row = 4 * RA[3:2] + RA[1:0]
xw0 pa0 pb0 wlen wl0 vdd vss wl_driver
xw1 pa1 pb0 wlen wl1 vdd vss wl_driver
xw2 pa2 pb0 wlen wl2 vdd vss wl_driver
xw3 pa3 pb0 wlen wl3 vdd vss wl_driver
xw4 pa0 pb1 wlen wl4 vdd vss wl_driver
xw5 pa1 pb1 wlen wl5 vdd vss wl_driver
xw6 pa2 pb1 wlen wl6 vdd vss wl_driver
xw7 pa3 pb1 wlen wl7 vdd vss wl_driver
xw8 pa0 pb2 wlen wl8 vdd vss wl_driver
xw9 pa1 pb2 wlen wl9 vdd vss wl_driver
xw10 pa2 pb2 wlen wl10 vdd vss wl_driver
xw11 pa3 pb2 wlen wl11 vdd vss wl_driver
xw12 pa0 pb3 wlen wl12 vdd vss wl_driver
xw13 pa1 pb3 wlen wl13 vdd vss wl_driver
xw14 pa2 pb3 wlen wl14 vdd vss wl_driver
xw15 pa3 pb3 wlen wl15 vdd vss wl_driver
.ends
