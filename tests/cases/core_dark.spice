* Stand-in core for the dark measure: odd line 5 hot, every other line low.
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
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
ro5 win_o5 vdd 10k
ro6 win_o6 vss 10k
ro7 win_o7 vss 10k
rye y_e vss 10k
ryo y_o vss 10k
rdec dec vss 10k
xcmp vss stand_in_comparator
.ends core

.subckt stand_in_comparator vss
rq q vss 1meg
rq_b q_b vss 1meg
.ends stand_in_comparator

* Stand-in bias: the stand-in core draws nothing from vbn.
.subckt bias vdd vss en en_b vbn vref vlevel
rvbn vbn vss 1meg
rvref vref vss 1meg
rvlevel vlevel vss 1meg
.ends bias
