* Stand-in slice for the sleep measures. No line is hot, so a fix ends in error.
* Each block draws a known current through its supply strap: 50 uA while en is
* high, and in sleep 1.6 uA (pixels), 0.8 uA (cds), 0.5 uA (core), 0.25 uA (clip),
* 0.4 uA (level), 1.0 uA (bias) and 2.0 uA (drivers), 6.55 uA in all. Every pd
* hangs from the pixels' strap, so light left on in sleep would add to their share.
.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

rstrap_drivers vdd vdd_drivers 1
rstrap_bias vdd vdd_bias 1
rstrap_pixels vdd vdd_pixels 1
rstrap_cds vdd vdd_cds 1
rstrap_core vdd vdd_core 1
rstrap_clip vdd vdd_clip 1
rstrap_level vdd vdd_level 1
bdrivers vdd_drivers vss i = v(en) > 0.9 ? 50u : 2.0u
bbias vdd_bias vss i = v(en) > 0.9 ? 50u : 1.0u
bpixels vdd_pixels vss i = v(en) > 0.9 ? 50u : 1.6u
bcds vdd_cds vss i = v(en) > 0.9 ? 50u : 0.8u
bcore vdd_core vss i = v(en) > 0.9 ? 50u : 0.5u
bclip vdd_clip vss i = v(en) > 0.9 ? 50u : 0.25u
blevel vdd_level vss i = v(en) > 0.9 ? 50u : 0.4u
rpd0 vdd_pixels pd0 100k
rpd1 vdd_pixels pd1 100k
rpd2 vdd_pixels pd2 100k
rpd3 vdd_pixels pd3 100k
rpd4 vdd_pixels pd4 100k
rpd5 vdd_pixels pd5 100k
rpd6 vdd_pixels pd6 100k
rpd7 vdd_pixels pd7 100k
rpd8 vdd_pixels pd8 100k
rpd9 vdd_pixels pd9 100k
rpd10 vdd_pixels pd10 100k
rpd11 vdd_pixels pd11 100k
rpd12 vdd_pixels pd12 100k
rpd13 vdd_pixels pd13 100k
rpd14 vdd_pixels pd14 100k
rpd15 vdd_pixels pd15 100k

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
rlevel level vss 10k
.ends slice
