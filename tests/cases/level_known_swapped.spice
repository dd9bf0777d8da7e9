* Stand-in cells for the level measures, as in level_known with the groups
* swapped: the odd comparator trips at vlevel after 30 ns and the even one 10 mV
* above it after 40 ns, so the even group reads 0.262 V and 38 ns, and the odd
* group 0.2515 V and 28.5 ns.
.param offset_even=0.01 delay_even=40n offset_odd=0 delay_odd=30n

.subckt drivers vdd vss en_in rst_in sel_in smp_in az_in clk_in arm_in level en en_b rst_b sel smp smp_b az az_b cmp_clk
ben en vss v = v(en_in, vss)
benb en_b vss v = v(vdd, vss) - v(en_in, vss)
brstb rst_b vss v = v(vdd, vss) - v(rst_in, vss)
bsel sel vss v = v(sel_in, vss)
bstop run vss v = (v(smp_in, vss) > v(vdd, vss) / 2) * (1 - (v(level, vss) > v(vdd, vss) / 2) * (v(arm_in, vss) > v(vdd, vss) / 2))
bsmp smp vss v = v(vdd, vss) * v(run, vss)
bsmpb smp_b vss v = v(vdd, vss) * (1 - v(run, vss))
baz az vss v = v(az_in, vss)
bazb az_b vss v = v(vdd, vss) - v(az_in, vss)
bclk cmp_clk vss v = v(clk_in, vss)
.ends drivers

.subckt bias vdd vss en en_b vbn vref vlevel
bvref vref vss v = 0.9 * v(en, vss) / v(vdd, vss)
bvlevel vlevel vss v = 1.15 * v(en, vss) / v(vdd, vss)
rvbn vbn vss 1meg
.ends bias

.subckt pixel vdd vss pd rst_b sel col
vhold pd vss 1.5
fcharge vss charge vhold -1
ccharge charge vss 103.2f
breset charge vss i = v(charge, vss) / 1k * (v(rst_b, vss) < v(vdd, vss) / 2)
bcol col vss v = (1.0 - v(charge, vss)) * v(sel, vss) / v(vdd, vss)
.ends pixel

* reset and signal samples of the column on 1 pF through 100 Ohm
.subckt cds vdd vss col out vref vbn smp smp_b az az_b en_b
cref ref vss 1p
bref vss ref i = v(col, ref) / 100 * (v(az, vss) > v(vdd, vss) / 2)
csig sig vss 1p
bsig vss sig i = v(col, sig) / 100 * (v(smp, vss) > v(vdd, vss) / 2)
bout out vss v = v(vdd, en_b) / v(vdd, vss) * (v(vref, vss) + (v(az, vss) < v(vdd, vss) / 2) * v(ref, sig))
.ends cds

.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
bye y_e vss v = max(max(max(v(ine0), v(ine1)), max(v(ine2), v(ine3))), max(max(v(ine4), v(ine5)), max(v(ine6), v(ine7))))
byo y_o vss v = max(max(max(v(ino0), v(ino1)), max(v(ino2), v(ino3))), max(max(v(ino4), v(ino5)), max(v(ino6), v(ino7))))
rdec dec vss 1meg
.ends core

.subckt clip vdd vss vbn en_b y_e y_o clip
rclip clip vss 1meg
.ends clip

* each comparator through a matched line of its delay
.subckt level vdd vss vbn en_b y_e y_o vlevel level
bcmp_e cmp_e vss v = v(vdd, vss) * (v(y_e, vss) > v(vlevel, vss) + offset_even)
rsource_e cmp_e line_e 1k
tline_e line_e vss late_e vss z0=1k td={delay_even}
rend_e late_e vss 1k
bcmp_o cmp_o vss v = v(vdd, vss) * (v(y_o, vss) > v(vlevel, vss) + offset_odd)
rsource_o cmp_o line_o 1k
tline_o line_o vss late_o vss z0=1k td={delay_odd}
rend_o late_o vss 1k
blevel level vss v = v(vdd, en_b) * ((v(late_e, vss) > v(vdd, vss) / 4) + (v(late_o, vss) > v(vdd, vss) / 4) > 0)
bmir_e mir_e vss v = 1.2
btail_e tail_e vss v = 0.8
bmir_o mir_o vss v = 1.2
btail_o tail_o vss v = 0.8
.ends level
