* Stand-in cells for the sleep measures, each a known load across its supply:
* slice 1.0 uA, pixel 0.1 uA (1.6 uA for 16), cds 0.05 uA (0.8 uA for 16),
* core 0.5 uA, clip 0.25 uA, level 0.4 uA, bias 1.0 uA and drivers 2.0 uA, all at 1.8 V.
.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level
rload vdd vss 1.8meg
.ends slice
.subckt pixel vdd vss pd rst_b sel col
rload vdd vss 18meg
.ends pixel
.subckt cds vdd vss col out vref vbn smp smp_b az az_b en_b
rload vdd vss 36meg
.ends cds
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
rload vdd vss 3.6meg
.ends core
.subckt clip vdd vss vbn en_b y_e y_o clip
rload vdd vss 7.2meg
.ends clip
.subckt level vdd vss vbn en_b y_e y_o vlevel level
rload vdd vss 4.5meg
.ends level
.subckt bias vdd vss en en_b vbn vref vlevel
rload vdd vss 1.8meg
.ends bias
.subckt drivers vdd vss en_in rst_in sel_in smp_in az_in clk_in arm_in level en en_b rst_b sel smp smp_b az az_b cmp_clk
rload vdd vss 0.9meg
.ends drivers
