* Stand-in core and flag for the clip measures, with the groups swapped: y_e
* follows its input exactly, and y_o gives up half of every volt above 1.30 V.
* The flag rises at y_o = 1.351 V or y_e = 1.451 V. The odd winner trips at
* 1.402 V with 48 mV of headroom and a loss of 51 mV; the even winner at
* 1.451 V with 99 mV and a loss of -50.5 mV.
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
beven y_e vss v=v(ine4, vss)
bodd y_o vss v=v(ino4, vss) - 0.5 * max(v(ino4, vss) - 1.30, 0)
xwta_even ine4 vss stand_in_wta_even
xwta_odd ino4 vss stand_in_wta_odd
rdec dec vss 10k
.ends core

.subckt stand_in_wta_even in vss
va a4 vss 1.0
btail tail vss v=v(in, vss) - 0.55
.ends stand_in_wta_even

.subckt stand_in_wta_odd in vss
va a4 vss 1.0
btail tail vss v=v(in, vss) - 0.45
.ends stand_in_wta_odd

.subckt clip vdd vss vbn en_b y_e y_o clip
bflag clip vss v=v(vdd, vss) * ((v(y_o, vss) > 1.351) + (v(y_e, vss) > 1.451) > 0)
.ends clip

* Stand-in bias: the stand-in core draws nothing from vbn.
.subckt bias vdd vss en en_b vbn vref vlevel
rvbn vbn vss 1meg
rvref vref vss 1meg
rvlevel vlevel vss 1meg
.ends bias
