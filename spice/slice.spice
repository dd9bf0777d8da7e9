.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

* SUPPLY STRAPS
* one estimated met4 strap from the macro's ring to each block, 4 um by
* 100 um (about 1 Ohm); the sleep bench reads each block's current in it
rstrap_drivers vdd vdd_drivers sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_bias vdd vdd_bias sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_pixels vdd vdd_pixels sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_cds vdd vdd_cds sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_core vdd vdd_core sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_clip vdd vdd_clip sky130_fd_pr__res_generic_m4 w=4 l=100
rstrap_level vdd vdd_level sky130_fd_pr__res_generic_m4 w=4 l=100

* CONTROL BUFFERS AND BIAS
xdrivers vdd_drivers vss en rst sel smp az cmp_clk arm level
+ en_int en_b rst_b sel_int smp_int smp_b az_int az_b cmp_clk_int drivers
xbias vdd_bias vss en_int en_b vbn vref vlevel bias

* PIXELS AND CDS
xpixel0 vdd_pixels vss pd0 rst_b sel_int col0 pixel
xpixel1 vdd_pixels vss pd1 rst_b sel_int col1 pixel
xpixel2 vdd_pixels vss pd2 rst_b sel_int col2 pixel
xpixel3 vdd_pixels vss pd3 rst_b sel_int col3 pixel
xpixel4 vdd_pixels vss pd4 rst_b sel_int col4 pixel
xpixel5 vdd_pixels vss pd5 rst_b sel_int col5 pixel
xpixel6 vdd_pixels vss pd6 rst_b sel_int col6 pixel
xpixel7 vdd_pixels vss pd7 rst_b sel_int col7 pixel
xpixel8 vdd_pixels vss pd8 rst_b sel_int col8 pixel
xpixel9 vdd_pixels vss pd9 rst_b sel_int col9 pixel
xpixel10 vdd_pixels vss pd10 rst_b sel_int col10 pixel
xpixel11 vdd_pixels vss pd11 rst_b sel_int col11 pixel
xpixel12 vdd_pixels vss pd12 rst_b sel_int col12 pixel
xpixel13 vdd_pixels vss pd13 rst_b sel_int col13 pixel
xpixel14 vdd_pixels vss pd14 rst_b sel_int col14 pixel
xpixel15 vdd_pixels vss pd15 rst_b sel_int col15 pixel
xcds0 vdd_cds vss col0 out0 vref vbn smp_int smp_b az_int az_b en_b cds
xcds1 vdd_cds vss col1 out1 vref vbn smp_int smp_b az_int az_b en_b cds
xcds2 vdd_cds vss col2 out2 vref vbn smp_int smp_b az_int az_b en_b cds
xcds3 vdd_cds vss col3 out3 vref vbn smp_int smp_b az_int az_b en_b cds
xcds4 vdd_cds vss col4 out4 vref vbn smp_int smp_b az_int az_b en_b cds
xcds5 vdd_cds vss col5 out5 vref vbn smp_int smp_b az_int az_b en_b cds
xcds6 vdd_cds vss col6 out6 vref vbn smp_int smp_b az_int az_b en_b cds
xcds7 vdd_cds vss col7 out7 vref vbn smp_int smp_b az_int az_b en_b cds
xcds8 vdd_cds vss col8 out8 vref vbn smp_int smp_b az_int az_b en_b cds
xcds9 vdd_cds vss col9 out9 vref vbn smp_int smp_b az_int az_b en_b cds
xcds10 vdd_cds vss col10 out10 vref vbn smp_int smp_b az_int az_b en_b cds
xcds11 vdd_cds vss col11 out11 vref vbn smp_int smp_b az_int az_b en_b cds
xcds12 vdd_cds vss col12 out12 vref vbn smp_int smp_b az_int az_b en_b cds
xcds13 vdd_cds vss col13 out13 vref vbn smp_int smp_b az_int az_b en_b cds
xcds14 vdd_cds vss col14 out14 vref vbn smp_int smp_b az_int az_b en_b cds
xcds15 vdd_cds vss col15 out15 vref vbn smp_int smp_b az_int az_b en_b cds

* EVEN AND ODD WINNER-TAKE-ALLS AND COMPARATOR
xcore vdd_core vss vbn en_b cmp_clk_int
+ out0 out2 out4 out6 out8 out10 out12 out14
+ out1 out3 out5 out7 out9 out11 out13 out15
+ y_e y_o
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec core

* CLIPPED-WINNER FLAG AND EXPOSURE LEVEL
xclip vdd_clip vss vbn en_b y_e y_o clip clip
xlevel vdd_level vss vbn en_b y_e y_o vlevel level level

.ends slice
