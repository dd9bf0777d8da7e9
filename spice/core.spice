.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec

* WINNER-TAKE-ALLS
xwta_even vdd vss vbn en_b ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 y_e
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 wta8
xwta_odd vdd vss vbn en_b ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7 y_o
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 wta8

* COMPARATOR
xcmp vdd vss cmp_clk en_b y_o y_e dec strongarm

.ends
