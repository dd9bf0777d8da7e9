* Stand-in slice for the fpn measures. vref is 0.9 V. At the end of autozero the
* outputs sit at vref + 3 mV and vref - 3 mV in turn (3 mV rms); after the
* exposure at vref + 300 mV + 2 mV and - 2 mV in turn (2 mV rms about a 300 mV mean).
* The select switch of pixel 0 drops 5 mV. The lone pixel leaks 1 pA per 10 mV
* below vdd (100 pA at 0.1 V, 400 pA at 0.4 V).
.include slice_levels.spice

.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

vvref vref vss 0.9
vout0 out0 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout1 out1 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout2 out2 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout3 out3 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout4 out4 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout5 out5 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout6 out6 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout7 out7 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout8 out8 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout9 out9 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout10 out10 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout11 out11 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout12 out12 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout13 out13 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
vout14 out14 vss pwl(0 0.9 3.0u 0.903 3.3u 0.903 13.0u 1.202)
vout15 out15 vss pwl(0 0.9 3.0u 0.897 3.3u 0.897 13.0u 1.198)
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
