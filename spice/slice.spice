.subckt slice vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level

* CONTROL BUFFERS AND BIAS
xdrivers vdd vss en rst sel smp az cmp_clk arm level
+ en_int en_b rst_b sel_int smp_int smp_b az_int az_b cmp_clk_int drivers
xbias vdd vss en_int en_b vbn vref vlevel bias

* PIXELS AND CDS
xpixel0 vdd vss pd0 rst_b sel_int col0 pixel
xpixel1 vdd vss pd1 rst_b sel_int col1 pixel
xpixel2 vdd vss pd2 rst_b sel_int col2 pixel
xpixel3 vdd vss pd3 rst_b sel_int col3 pixel
xpixel4 vdd vss pd4 rst_b sel_int col4 pixel
xpixel5 vdd vss pd5 rst_b sel_int col5 pixel
xpixel6 vdd vss pd6 rst_b sel_int col6 pixel
xpixel7 vdd vss pd7 rst_b sel_int col7 pixel
xpixel8 vdd vss pd8 rst_b sel_int col8 pixel
xpixel9 vdd vss pd9 rst_b sel_int col9 pixel
xpixel10 vdd vss pd10 rst_b sel_int col10 pixel
xpixel11 vdd vss pd11 rst_b sel_int col11 pixel
xpixel12 vdd vss pd12 rst_b sel_int col12 pixel
xpixel13 vdd vss pd13 rst_b sel_int col13 pixel
xpixel14 vdd vss pd14 rst_b sel_int col14 pixel
xpixel15 vdd vss pd15 rst_b sel_int col15 pixel
xcds0 vdd vss col0 out0 vref vbn smp_int smp_b az_int az_b en_b cds
xcds1 vdd vss col1 out1 vref vbn smp_int smp_b az_int az_b en_b cds
xcds2 vdd vss col2 out2 vref vbn smp_int smp_b az_int az_b en_b cds
xcds3 vdd vss col3 out3 vref vbn smp_int smp_b az_int az_b en_b cds
xcds4 vdd vss col4 out4 vref vbn smp_int smp_b az_int az_b en_b cds
xcds5 vdd vss col5 out5 vref vbn smp_int smp_b az_int az_b en_b cds
xcds6 vdd vss col6 out6 vref vbn smp_int smp_b az_int az_b en_b cds
xcds7 vdd vss col7 out7 vref vbn smp_int smp_b az_int az_b en_b cds
xcds8 vdd vss col8 out8 vref vbn smp_int smp_b az_int az_b en_b cds
xcds9 vdd vss col9 out9 vref vbn smp_int smp_b az_int az_b en_b cds
xcds10 vdd vss col10 out10 vref vbn smp_int smp_b az_int az_b en_b cds
xcds11 vdd vss col11 out11 vref vbn smp_int smp_b az_int az_b en_b cds
xcds12 vdd vss col12 out12 vref vbn smp_int smp_b az_int az_b en_b cds
xcds13 vdd vss col13 out13 vref vbn smp_int smp_b az_int az_b en_b cds
xcds14 vdd vss col14 out14 vref vbn smp_int smp_b az_int az_b en_b cds
xcds15 vdd vss col15 out15 vref vbn smp_int smp_b az_int az_b en_b cds

* EVEN AND ODD WINNER-TAKE-ALLS AND COMPARATOR
xcore vdd vss vbn en_b cmp_clk_int
+ out0 out2 out4 out6 out8 out10 out12 out14
+ out1 out3 out5 out7 out9 out11 out13 out15
+ y_e y_o
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec core

* CLIPPED-WINNER FLAG AND EXPOSURE LEVEL
xclip vdd vss vbn en_b y_e y_o clip clip
xlevel vdd vss vbn en_b y_e y_o vlevel level level

.ends slice
