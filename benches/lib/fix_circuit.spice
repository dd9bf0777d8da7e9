* SUPPLY
vsupply vdd 0 {vdd}

* SPOT
vspot spot_value 0 {spot}
xpd0 pd0 0 photodiode pixel=0 spot={spot} gain={gain} light_off={light_off}
xpd1 pd1 0 photodiode pixel=1 spot={spot} gain={gain} light_off={light_off}
xpd2 pd2 0 photodiode pixel=2 spot={spot} gain={gain} light_off={light_off}
xpd3 pd3 0 photodiode pixel=3 spot={spot} gain={gain} light_off={light_off}
xpd4 pd4 0 photodiode pixel=4 spot={spot} gain={gain} light_off={light_off}
xpd5 pd5 0 photodiode pixel=5 spot={spot} gain={gain} light_off={light_off}
xpd6 pd6 0 photodiode pixel=6 spot={spot} gain={gain} light_off={light_off}
xpd7 pd7 0 photodiode pixel=7 spot={spot} gain={gain} light_off={light_off}
xpd8 pd8 0 photodiode pixel=8 spot={spot} gain={gain} light_off={light_off}
xpd9 pd9 0 photodiode pixel=9 spot={spot} gain={gain} light_off={light_off}
xpd10 pd10 0 photodiode pixel=10 spot={spot} gain={gain} light_off={light_off}
xpd11 pd11 0 photodiode pixel=11 spot={spot} gain={gain} light_off={light_off}
xpd12 pd12 0 photodiode pixel=12 spot={spot} gain={gain} light_off={light_off}
xpd13 pd13 0 photodiode pixel=13 spot={spot} gain={gain} light_off={light_off}
xpd14 pd14 0 photodiode pixel=14 spot={spot} gain={gain} light_off={light_off}
xpd15 pd15 0 photodiode pixel=15 spot={spot} gain={gain} light_off={light_off}

* SLICE
xslice vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level slice

* CONTROLLER
* clock, reset and start from the host, through bridges
vclk clk_host 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vrst reset_host 0 pwl(0 0 20n 0 22n {vdd} 0.2u {vdd} 0.202u 0)
vstart start_host 0 pwl(0 0 0.3u 0 0.302u {vdd} 0.5u {vdd} 0.502u 0)
vfast fast_host 0 {fast*vdd}
vauto auto_host 0 {auto*vdd}
ahost [clk_host reset_host start_host fast_host auto_host] [clk_d reset_d start_d fast_d auto_d] sense
* controller inputs: about 10 fF of wire and gate on each line
xload_e0 win_e0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e1 win_e1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e2 win_e2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e3 win_e3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e4 win_e4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e5 win_e5 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e6 win_e6 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_e7 win_e7 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o0 win_o0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o1 win_o1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o2 win_o2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o3 win_o3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o4 win_o4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o5 win_o5 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o6 win_o6 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_o7 win_o7 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_dec dec 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_clip clip 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xload_level level 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
asense [win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec clip level] [we0_d we1_d we2_d we3_d we4_d we5_d we6_d we7_d
+ wo0_d wo1_d wo2_d wo3_d wo4_d wo5_d wo6_d wo7_d dec_d clip_d level_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

actrl [clk_d reset_d start_d fast_d auto_d we7_d we6_d we5_d we4_d we3_d we2_d we1_d we0_d
+ wo7_d wo6_d wo5_d wo4_d wo3_d wo2_d wo1_d wo0_d dec_d clip_d level_d]
+ [en_d rst_d sel_d smp_d az_d arm_d cmp_clk_d n4_d n3_d n2_d n1_d n0_d valid_d busy_d error_d bright_d
+ e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spotloc_cosim.vvp"]

* controller lines to the slice's drivers: 2 ns edges through 1 kOhm
* Until the controller's reset reaches the bridges their outputs are unknown;
* they then hold the sleep levels, so the slice starts asleep.
adrive_low [en_d sel_d smp_d az_d arm_d cmp_clk_d] [en_o sel_o smp_o az_o arm_o cmp_clk_o] drive_low
adrive_high [rst_d] [rst_o] drive_high
.model drive_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model drive_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=2n t_fall=2n)
ren en_o en 1k
rrst rst_o rst 1k
rsel sel_o sel 1k
rsmp smp_o smp 1k
raz az_o az 1k
rarm arm_o arm 1k
rcmp_clk cmp_clk_o cmp_clk 1k

* result lines, read only by the measures
aresult [n4_d n3_d n2_d n1_d n0_d valid_d error_d bright_d] [n4 n3 n2 n1 n0 valid error bright] drive_low
aexpo [e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d] [expo8 expo7 expo6 expo5 expo4 expo3 expo2 expo1 expo0] drive_low
rn4 n4 0 1meg
rn3 n3 0 1meg
rn2 n2 0 1meg
rn1 n1 0 1meg
rn0 n0 0 1meg
rvalid valid 0 1meg
rerror error 0 1meg
rbright bright 0 1meg
rexpo8 expo8 0 1meg
rexpo7 expo7 0 1meg
rexpo6 expo6 0 1meg
rexpo5 expo5 0 1meg
rexpo4 expo4 0 1meg
rexpo3 expo3 0 1meg
rexpo2 expo2 0 1meg
rexpo1 expo1 0 1meg
rexpo0 expo0 0 1meg
* valid through 100 ns, to end the run once the result lines have settled
rvalid_late valid valid_late 100k
cvalid_late valid_late 0 1p

* PIXELS HELD IN RESET
* The bridges give 0 V at the operating point, so the reset line is low there
* and the photocurrent alone would set pd, below ground. Start every pd at vdd,
* as after sleep.
.ic v(pd0)={vdd} v(pd1)={vdd} v(pd2)={vdd} v(pd3)={vdd} v(pd4)={vdd} v(pd5)={vdd} v(pd6)={vdd} v(pd7)={vdd} v(pd8)={vdd} v(pd9)={vdd} v(pd10)={vdd} v(pd11)={vdd} v(pd12)={vdd} v(pd13)={vdd} v(pd14)={vdd} v(pd15)={vdd}
