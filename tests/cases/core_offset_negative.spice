* Stand-in core for the offset measures: y_O leads its input by 1 mV and dec
* rises as soon as y_O - y_E passes -4 mV, at -5 mV of ramp (3.0 us). The edge
* before is at 2.95 us, so the measure reads the ramp at 2.90 us, -5.5 mV.
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
beven y_e vss v=v(ine4, vss)
bodd y_o vss v=v(ino3, vss) + 1m
bdec dec vss v=v(vdd, vss) * (v(y_o, y_e) > -4m)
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
