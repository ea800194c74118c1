* Upper twelve rows of one slice
.subckt upper_rows wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 vddc0 vddc1 vdd vss
xc4_0 bl0 blb0 wl4 vddc0 vdd vss quatro10t
xc4_1 bl1 blb1 wl4 vddc1 vdd vss quatro10t
xc5_0 bl0 blb0 wl5 vddc0 vdd vss quatro10t
xc5_1 bl1 blb1 wl5 vddc1 vdd vss quatro10t
xc6_0 bl0 blb0 wl6 vddc0 vdd vss quatro10t
xc6_1 bl1 blb1 wl6 vddc1 vdd vss quatro10t
xc7_0 bl0 blb0 wl7 vddc0 vdd vss quatro10t
xc7_1 bl1 blb1 wl7 vddc1 vdd vss quatro10t
xc8_0 bl0 blb0 wl8 vddc0 vdd vss quatro10t
xc8_1 bl1 blb1 wl8 vddc1 vdd vss quatro10t
xc9_0 bl0 blb0 wl9 vddc0 vdd vss quatro10t
xc9_1 bl1 blb1 wl9 vddc1 vdd vss quatro10t
xc10_0 bl0 blb0 wl10 vddc0 vdd vss quatro10t
xc10_1 bl1 blb1 wl10 vddc1 vdd vss quatro10t
xc11_0 bl0 blb0 wl11 vddc0 vdd vss quatro10t
xc11_1 bl1 blb1 wl11 vddc1 vdd vss quatro10t
xc12_0 bl0 blb0 wl12 vddc0 vdd vss quatro10t
xc12_1 bl1 blb1 wl12 vddc1 vdd vss quatro10t
xc13_0 bl0 blb0 wl13 vddc0 vdd vss quatro10t
xc13_1 bl1 blb1 wl13 vddc1 vdd vss quatro10t
xc14_0 bl0 blb0 wl14 vddc0 vdd vss quatro10t
xc14_1 bl1 blb1 wl14 vddc1 vdd vss quatro10t
xc15_0 bl0 blb0 wl15 vddc0 vdd vss quatro10t
xc15_1 bl1 blb1 wl15 vddc1 vdd vss quatro10t
.ends
