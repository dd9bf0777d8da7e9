Sleep current of the slice in power-down, dark
.param vdd=1.8
.include ../spice/slice.spice
.include ../spice/core.spice
.include lib/photodiode.spice

* SUPPLY
vsupply vdd 0 {vdd}

* DARK PHOTODIODES
xpd0 pd0 0 photodiode pixel=0 spot=7.5 gain=0
xpd1 pd1 0 photodiode pixel=1 spot=7.5 gain=0
xpd2 pd2 0 photodiode pixel=2 spot=7.5 gain=0
xpd3 pd3 0 photodiode pixel=3 spot=7.5 gain=0
xpd4 pd4 0 photodiode pixel=4 spot=7.5 gain=0
xpd5 pd5 0 photodiode pixel=5 spot=7.5 gain=0
xpd6 pd6 0 photodiode pixel=6 spot=7.5 gain=0
xpd7 pd7 0 photodiode pixel=7 spot=7.5 gain=0
xpd8 pd8 0 photodiode pixel=8 spot=7.5 gain=0
xpd9 pd9 0 photodiode pixel=9 spot=7.5 gain=0
xpd10 pd10 0 photodiode pixel=10 spot=7.5 gain=0
xpd11 pd11 0 photodiode pixel=11 spot=7.5 gain=0
xpd12 pd12 0 photodiode pixel=12 spot=7.5 gain=0
xpd13 pd13 0 photodiode pixel=13 spot=7.5 gain=0
xpd14 pd14 0 photodiode pixel=14 spot=7.5 gain=0
xpd15 pd15 0 photodiode pixel=15 spot=7.5 gain=0

* SLICE IN POWER-DOWN
* the controller's sleep levels through 1 kOhm: en=0, rst=1, the rest 0
vhigh high 0 {vdd}
ren 0 en 1k
rrst high rst 1k
rsel 0 sel 1k
rsmp 0 smp 1k
raz 0 az 1k
rclk 0 cmp_clk 1k
rarm 0 arm 1k
xslice vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level slice

* ONE OF EACH BLOCK, EACH ON ITS OWN SUPPLY
* for the breakdown by block; inputs at their sleep levels
vpixel vdd_pixel 0 {vdd}
xpixel vdd_pixel 0 pd_alone 0 0 col_alone pixel
xpd_alone pd_alone 0 photodiode pixel=0 spot=7.5 gain=0
vcds vdd_cds 0 {vdd}
xcds vdd_cds 0 col_alone out_alone 0 0 0 vdd_cds 0 vdd_cds vdd_cds cds
vcore vdd_core 0 {vdd}
xcore vdd_core 0 0 vdd_core 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ y_e_alone y_o_alone
+ we0_alone we1_alone we2_alone we3_alone we4_alone we5_alone we6_alone we7_alone
+ wo0_alone wo1_alone wo2_alone wo3_alone wo4_alone wo5_alone wo6_alone wo7_alone
+ dec_alone core
vclip vdd_clip 0 {vdd}
xclip vdd_clip 0 0 vdd_clip 0 0 clip_alone clip
vlevel vdd_level 0 {vdd}
xlevel vdd_level 0 0 vdd_level 0 0 0 level_alone level
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 0 vdd_bias vbn_alone vref_alone vlevel_alone bias
vdrivers vdd_drivers 0 {vdd}
xdrivers vdd_drivers 0 0 vdd_drivers 0 0 0 0 0 0
+ en_alone en_b_alone rst_b_alone sel_alone smp_alone smp_b_alone az_alone az_b_alone clk_alone drivers

* RUN
* 20 us lets every node leave its initial state; the last 10 us are averaged
.control
save i(vsupply) i(vpixel) i(vcds) i(vcore) i(vclip) i(vlevel) i(vbias) i(vdrivers)
tran 10n 20u 0 50n
meas tran total avg i(vsupply) from=10u to=20u
meas tran pixel avg i(vpixel) from=10u to=20u
meas tran cds avg i(vcds) from=10u to=20u
meas tran core avg i(vcore) from=10u to=20u
meas tran clip avg i(vclip) from=10u to=20u
meas tran level avg i(vlevel) from=10u to=20u
meas tran bias avg i(vbias) from=10u to=20u
meas tran drivers avg i(vdrivers) from=10u to=20u
let i_sleep_ua = -total * 1e6
let pixels_ua = -16 * pixel * 1e6
let cds_ua = -16 * cds * 1e6
let core_ua = -core * 1e6
let clip_ua = -clip * 1e6
let level_ua = -level * 1e6
let bias_ua = -bias * 1e6
let drivers_ua = -drivers * 1e6
print i_sleep_ua pixels_ua cds_ua core_ua clip_ua level_ua bias_ua drivers_ua
.endc
