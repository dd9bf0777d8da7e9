* Stand-in slice for the fix measures: even line 1, odd line 1, dec 0, so n_I = 4.
* 18 kOhm across the supply draws 100 uA, 0.18 mW at 1.8 V.
.include slice_levels.spice

.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

re0 win_e0 vss 10k
re1 win_e1 vdd 10k
re2 win_e2 vss 10k
re3 win_e3 vss 10k
re4 win_e4 vss 10k
re5 win_e5 vss 10k
re6 win_e6 vss 10k
re7 win_e7 vss 10k
ro0 win_o0 vss 10k
ro1 win_o1 vdd 10k
ro2 win_o2 vss 10k
ro3 win_o3 vss 10k
ro4 win_o4 vss 10k
ro5 win_o5 vss 10k
ro6 win_o6 vss 10k
ro7 win_o7 vss 10k
rdec dec vss 10k
rclip clip vss 10k
* levels for the diagnostic measures
xlevels vss y_e y_o col0 stand_in_levels
xouts vss out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 outs_peak5
rload vdd vss 18k
rlevel level vss 10k
.ends slice
