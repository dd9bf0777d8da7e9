* Stand-in slice for the fpn measures whose exposure moves no output: vref is 0.9 V
* and every output stays there.
.include slice_levels.spice

.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

vvref vref vss 0.9
vout0 out0 vss 0.9
vout1 out1 vss 0.9
vout2 out2 vss 0.9
vout3 out3 vss 0.9
vout4 out4 vss 0.9
vout5 out5 vss 0.9
vout6 out6 vss 0.9
vout7 out7 vss 0.9
vout8 out8 vss 0.9
vout9 out9 vss 0.9
vout10 out10 vss 0.9
vout11 out11 vss 0.9
vout12 out12 vss 0.9
vout13 out13 vss 0.9
vout14 out14 vss 0.9
vout15 out15 vss 0.9
re0 win_e0 vss 10k
re1 win_e1 vss 10k
re2 win_e2 vss 10k
re3 win_e3 vss 10k
re4 win_e4 vss 10k
re5 win_e5 vss 10k
re6 win_e6 vss 10k
re7 win_e7 vss 10k
ro0 win_o0 vss 10k
ro1 win_o1 vss 10k
ro2 win_o2 vss 10k
ro3 win_o3 vss 10k
ro4 win_o4 vss 10k
ro5 win_o5 vss 10k
ro6 win_o6 vss 10k
ro7 win_o7 vss 10k
rdec dec vss 10k
rclip clip vss 10k
vcol0 col0 vss 1.0
xpixel0 vss stand_in_select
rlevel level vss 10k
.ends slice

.subckt stand_in_select vss
vsf sf vss 1.005
.ends stand_in_select

.subckt pixel vdd vss pd rst_b sel col
rleak vdd pd 1g
.ends pixel
