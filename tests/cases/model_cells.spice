* Stand-in cells for the model's block runs, with known answers: column
* 1.0 - 0.75 (vdd - pd), vref 0.88 V, CDS gain 1.1 with -6 mV left after
* autozero and a 1.55 V ceiling, even winner-take-all y = 0.95 m + 0.05 (+6 mV
* at vref), odd y = 1.02 m - 0.0216 (-4 mV at vref), where m is the soft maximum
* of the group's inputs, and the ceilings, tie bands, flag trips (as winner
* inputs) and comparator trip below. Above a linear level of 2.0 V the CDS
* output falls by cds_droop per volt, which the three and ten times channels
* straddle. The level cell's reference is level_trip above vref, level rises
* level_delay after the larger y crosses it, and with arm high smp and smp_b
* turn off smp_delay and smpb_delay after level, each with a 1 ns edge.
.param ceiling_even=1.47 ceiling_odd=1.45 tie_even=0.02 tie_odd=0.03
.param trip_even=1.40 trip_odd=1.42 cmp_offset=-0.003
.param gain_even=0.95 shift_even=0.05 gain_odd=1.02 shift_odd=-0.0216
.param cds_ceiling=1.55 cds_droop=0
.param level_trip=0.2 level_delay=40n smp_delay=5n smpb_delay=15n
.param slope={max(tie_even,tie_odd)/ln(2)}

.subckt drivers vdd vss en_in rst_in sel_in smp_in az_in clk_in arm_in level en en_b rst_b sel smp smp_b az az_b cmp_clk
ben en vss v = v(en_in, vss)
benb en_b vss v = v(vdd, vss) - v(en_in, vss)
brstb rst_b vss v = v(vdd, vss) - v(rst_in, vss)
bsel sel vss v = v(sel_in, vss)
bsmp smp vss v = v(smp_in, vss) * (1 - v(stop_smp, vss) / v(vdd, vss))
bsmpb smp_b vss v = v(vdd, vss) - v(smp_in, vss) * (1 - v(stop_smpb, vss) / v(vdd, vss))
baz az vss v = v(az_in, vss)
bazb az_b vss v = v(vdd, vss) - v(az_in, vss)
bclk cmp_clk vss v = v(clk_in, vss)
bstop stop vss v = v(vdd, vss) * (v(arm_in, vss) > v(vdd, vss) / 2) * (v(level, vss) > v(vdd, vss) / 2)
astop [stop] [stop_d] stop_adc
asmpdelay stop_d stop_smp_d smp_delay_model
asmpbdelay stop_d stop_smpb_d smpb_delay_model
astopdac [stop_smp_d stop_smpb_d] [stop_smp stop_smpb] stop_dac
.model stop_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model smp_delay_model d_buffer(rise_delay={smp_delay} fall_delay={smp_delay})
.model smpb_delay_model d_buffer(rise_delay={smpb_delay} fall_delay={smpb_delay})
.model stop_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.ends drivers

.subckt bias vdd vss en en_b vbn vref vlevel
bvref vref vss v = 0.88 * v(en, vss) / v(vdd, vss)
bvlevel vlevel vss v = (0.88 + level_trip) * v(en, vss) / v(vdd, vss)
bvbn vbn vss v = 0.7 * v(en, vss) / v(vdd, vss)
.ends bias

.subckt pixel vdd vss pd rst_b sel col
breset vdd pd i = v(vdd, pd) / 1k * v(vdd, rst_b) / v(vdd, vss)
bcol col vss v = (1.0 - 0.75 * v(vdd, pd)) * v(sel, vss) / v(vdd, vss)
.ends pixel

* reset and signal samples held on 1 pF, tracking through 1 kOhm
.subckt cds vdd vss col out vref vbn smp smp_b az az_b en_b
cref ref vss 1p
rref ref vss 1e12
bref vss ref i = v(col, ref) / 1k * v(az, vss) / v(vdd, vss)
csig sig vss 1p
rsig sig vss 1e12
bsig vss sig i = v(col, sig) / 1k * v(smp, vss) / v(vdd, vss)
blinear linear vss v = v(vref, vss) + 1.1 * v(ref, sig) - 0.006
rlinear linear vss 1e12
bout out vss v = v(vdd, en_b) / v(vdd, vss) * (v(az, vss) / v(vdd, vss) * v(vref, vss)
+ + v(vdd, az) / v(vdd, vss) * (min(v(linear), cds_ceiling) - cds_droop * max(v(linear) - 2.0, 0)))
.ends cds

* y follows the soft maximum of its group, with the slope that the model takes
* from the wider tie band; a line is hot within its group's tie band of the
* largest input; dec takes y_O - y_E > cmp_offset at each rising clock
.subckt core vdd vss vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec
bon on vss v = v(vdd, en_b) / v(vdd, vss)
btope top_e vss v = max(max(max(v(ine0), v(ine1)), max(v(ine2), v(ine3))), max(max(v(ine4), v(ine5)), max(v(ine6), v(ine7))))
btopo top_o vss v = max(max(max(v(ino0), v(ino1)), max(v(ino2), v(ino3))), max(max(v(ino4), v(ino5)), max(v(ino6), v(ino7))))
bsofte soft_e vss v = v(top_e) + slope * ln(exp((v(ine0) - v(top_e)) / slope) + exp((v(ine1) - v(top_e)) / slope)
+ + exp((v(ine2) - v(top_e)) / slope) + exp((v(ine3) - v(top_e)) / slope) + exp((v(ine4) - v(top_e)) / slope)
+ + exp((v(ine5) - v(top_e)) / slope) + exp((v(ine6) - v(top_e)) / slope) + exp((v(ine7) - v(top_e)) / slope))
bsofto soft_o vss v = v(top_o) + slope * ln(exp((v(ino0) - v(top_o)) / slope) + exp((v(ino1) - v(top_o)) / slope)
+ + exp((v(ino2) - v(top_o)) / slope) + exp((v(ino3) - v(top_o)) / slope) + exp((v(ino4) - v(top_o)) / slope)
+ + exp((v(ino5) - v(top_o)) / slope) + exp((v(ino6) - v(top_o)) / slope) + exp((v(ino7) - v(top_o)) / slope))
bye y_e vss v = v(on) * min(gain_even * v(soft_e) + shift_even, ceiling_even)
byo y_o vss v = v(on) * min(gain_odd * v(soft_o) + shift_odd, ceiling_odd)
bwe0 win_e0 vss v = v(vdd, vss) * v(on) * (v(ine0) > v(top_e) - tie_even)
bwe1 win_e1 vss v = v(vdd, vss) * v(on) * (v(ine1) > v(top_e) - tie_even)
bwe2 win_e2 vss v = v(vdd, vss) * v(on) * (v(ine2) > v(top_e) - tie_even)
bwe3 win_e3 vss v = v(vdd, vss) * v(on) * (v(ine3) > v(top_e) - tie_even)
bwe4 win_e4 vss v = v(vdd, vss) * v(on) * (v(ine4) > v(top_e) - tie_even)
bwe5 win_e5 vss v = v(vdd, vss) * v(on) * (v(ine5) > v(top_e) - tie_even)
bwe6 win_e6 vss v = v(vdd, vss) * v(on) * (v(ine6) > v(top_e) - tie_even)
bwe7 win_e7 vss v = v(vdd, vss) * v(on) * (v(ine7) > v(top_e) - tie_even)
bwo0 win_o0 vss v = v(vdd, vss) * v(on) * (v(ino0) > v(top_o) - tie_odd)
bwo1 win_o1 vss v = v(vdd, vss) * v(on) * (v(ino1) > v(top_o) - tie_odd)
bwo2 win_o2 vss v = v(vdd, vss) * v(on) * (v(ino2) > v(top_o) - tie_odd)
bwo3 win_o3 vss v = v(vdd, vss) * v(on) * (v(ino3) > v(top_o) - tie_odd)
bwo4 win_o4 vss v = v(vdd, vss) * v(on) * (v(ino4) > v(top_o) - tie_odd)
bwo5 win_o5 vss v = v(vdd, vss) * v(on) * (v(ino5) > v(top_o) - tie_odd)
bwo6 win_o6 vss v = v(vdd, vss) * v(on) * (v(ino6) > v(top_o) - tie_odd)
bwo7 win_o7 vss v = v(vdd, vss) * v(on) * (v(ino7) > v(top_o) - tie_odd)
bdecide decide vss v = v(vdd, vss) * (v(y_o, y_e) > cmp_offset)
abridge [decide cmp_clk en_b] [decide_d clock_d clear_d] stand_in_adc
aflop decide_d clock_d null clear_d held_d null stand_in_flop
adec [held_d] [dec] stand_in_dac
.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stand_in_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends core

* the flag watches y, so its trips are the winner inputs' mapped through y
.subckt clip vdd vss vbn en_b y_e y_o clip
bclip clip vss v = v(vdd, en_b) * ((v(y_e, vss) > gain_even * trip_even + shift_even)
+ + (v(y_o, vss) > gain_odd * trip_odd + shift_odd) > 0)
.ends clip

* level follows the larger y against vlevel, level_delay late
.subckt level vdd vss vbn en_b y_e y_o vlevel level
babove above vss v = v(vdd, en_b) * (max(v(y_e, vss), v(y_o, vss)) > v(vlevel, vss))
aabove [above] [above_d] level_adc
alate above_d late_d level_delay_model
alevel [late_d] [level] level_dac
.model level_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model level_delay_model d_buffer(rise_delay={level_delay} fall_delay={level_delay})
.model level_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.ends level
