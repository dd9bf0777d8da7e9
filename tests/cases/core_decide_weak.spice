* Stand-in core for the decide measures: y_O and y_E follow the two winners'
* inputs (odd 3 and even 4), dec is y_O > y_E, and those two lines are hot.
* Hot detector nodes at 1.70 and 1.20 V, the others at 0.10 V but odd 0 at
* 0.30 V, so the margin to half of 1.8 V is 0.30 V, set by the weak hot line.
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
beven y_e vss v=v(ine4, vss)
bodd y_o vss v=v(ino3, vss)
bdec dec vss v=v(vdd, vss) * (v(y_o, y_e) > 0)
re0 win_e0 vss 10k
re1 win_e1 vss 10k
re2 win_e2 vss 10k
re3 win_e3 vss 10k
re4 win_e4 vdd 10k
re5 win_e5 vss 10k
re6 win_e6 vss 10k
re7 win_e7 vss 10k
ro0 win_o0 vss 10k
ro1 win_o1 vss 10k
ro2 win_o2 vss 10k
ro3 win_o3 vdd 10k
ro4 win_o4 vss 10k
ro5 win_o5 vss 10k
ro6 win_o6 vss 10k
ro7 win_o7 vss 10k
xwta_even vss stand_in_wta_even
xwta_odd vss stand_in_wta_odd
.ends core

.subckt stand_in_wta_even vss
vtail tail vss 0.50
vsense0 sense0 vss 0.10
vsense1 sense1 vss 0.10
vsense2 sense2 vss 0.10
vsense3 sense3 vss 0.10
vsense4 sense4 vss 1.70
vsense5 sense5 vss 0.10
vsense6 sense6 vss 0.10
vsense7 sense7 vss 0.10
.ends stand_in_wta_even

.subckt stand_in_wta_odd vss
vtail tail vss 0.55
vsense0 sense0 vss 0.30
vsense1 sense1 vss 0.10
vsense2 sense2 vss 0.10
vsense3 sense3 vss 1.20
vsense4 sense4 vss 0.10
vsense5 sense5 vss 0.10
vsense6 sense6 vss 0.10
vsense7 sense7 vss 0.10
.ends stand_in_wta_odd

* Stand-in bias: the stand-in core draws nothing from vbn.
.subckt bias vdd vss en en_b vbn vref vlevel
rvbn vbn vss 1meg
rvref vref vss 1meg
rvlevel vlevel vss 1meg
.ends bias
