* core decision, 15 mV between the group winners, both signs
.param vdd=1.8
.param vref={vdd/2}
.param spot=7.5 top=0.25 step=0.015
.param peak={top*exp((8-spot)*(8-spot)/2)}
.func lit(p) {vref+peak*exp(-(p-spot)*(p-spot)/2)}

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
* The slice's own bias cell sets vbn, so the tails follow its reference current at each corner
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref_bias vlevel bias
vclk clk_source 0 pwl 0 0 1.05u 0 1.053u {vdd} 1.25u {vdd} 1.253u 0 2.35u 0 2.353u {vdd} 2.55u {vdd} 2.553u 0
rclk clk_source cmp_clk 1k

* EVEN INPUTS
ve0 se0 0 pwl 0 {vref} 50n {vref} 55n {lit(0)}
ve1 se1 0 pwl 0 {vref} 50n {vref} 55n {lit(2)}
ve2 se2 0 pwl 0 {vref} 50n {vref} 55n {lit(4)}
ve3 se3 0 pwl 0 {vref} 50n {vref} 55n {lit(6)}
ve4 se4 0 pwl 0 {vref} 50n {vref} 55n {lit(8)}
ve5 se5 0 pwl 0 {vref} 50n {vref} 55n {lit(10)}
ve6 se6 0 pwl 0 {vref} 50n {vref} 55n {lit(12)}
ve7 se7 0 pwl 0 {vref} 50n {vref} 55n {lit(14)}
re0 se0 ine0 10k
re1 se1 ine1 10k
re2 se2 ine2 10k
re3 se3 ine3 10k
re4 se4 ine4 10k
re5 se5 ine5 10k
re6 se6 ine6 10k
re7 se7 ine7 10k

* ODD INPUTS
* The odd winner (pixel 7) is set 15 mV above the even winner, then 15 mV below it.
vo0 so0 0 pwl 0 {vref} 50n {vref} 55n {lit(1)}
vo1 so1 0 pwl 0 {vref} 50n {vref} 55n {lit(3)}
vo2 so2 0 pwl 0 {vref} 50n {vref} 55n {lit(5)}
vo3 so3 0 pwl 0 {vref} 50n {vref} 55n {lit(8)+step} 1.35u {lit(8)+step} 1.355u {lit(8)-step}
vo4 so4 0 pwl 0 {vref} 50n {vref} 55n {lit(9)}
vo5 so5 0 pwl 0 {vref} 50n {vref} 55n {lit(11)}
vo6 so6 0 pwl 0 {vref} 50n {vref} 55n {lit(13)}
vo7 so7 0 pwl 0 {vref} 50n {vref} 55n {lit(15)}
ro0 so0 ino0 10k
ro1 so1 ino1 10k
ro2 so2 ino2 10k
ro3 so3 ino3 10k
ro4 so4 ino4 10k
ro5 so5 ino5 10k
ro6 so6 ino6 10k
ro7 so7 ino7 10k

* CORE
xcore vdd 0 vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec core
.include ../spice/core.spice

.save v(dec) v(y_e) v(y_o) v(vdd)
+ v(win_e0) v(win_e1) v(win_e2) v(win_e3) v(win_e4) v(win_e5) v(win_e6) v(win_e7)
+ v(win_o0) v(win_o1) v(win_o2) v(win_o3) v(win_o4) v(win_o5) v(win_o6) v(win_o7)
+ v(xcore.xwta_even.tail) v(xcore.xwta_odd.tail)
+ v(xcore.xwta_even.sense0) v(xcore.xwta_even.sense1) v(xcore.xwta_even.sense2) v(xcore.xwta_even.sense3)
+ v(xcore.xwta_even.sense4) v(xcore.xwta_even.sense5) v(xcore.xwta_even.sense6) v(xcore.xwta_even.sense7)
+ v(xcore.xwta_odd.sense0) v(xcore.xwta_odd.sense1) v(xcore.xwta_odd.sense2) v(xcore.xwta_odd.sense3)
+ v(xcore.xwta_odd.sense4) v(xcore.xwta_odd.sense5) v(xcore.xwta_odd.sense6) v(xcore.xwta_odd.sense7)
.control
* The step is held to 0.5 ns because at 2 ns the latch decision picked up an offset of several mV.
tran 1n 2.65u 0 0.5n
meas tran ye_before find v(y_e) at=1.045u
meas tran yo_before find v(y_o) at=1.045u
meas tran dec_first find v(dec) at=1.3u
meas tran dec_second find v(dec) at=2.6u
meas tran vdd_now find v(vdd) at=2.6u
* A measure that fails leaves its vector undefined, so correct and diff_mv are then not printed.
let correct = (dec_first gt vdd_now/2) + (dec_second lt vdd_now/2)
let diff_mv = 1000*(yo_before-ye_before)
print correct diff_mv

* DETECTORS AND TAILS BEFORE THE FIRST DECISION
* Each detector node against the line inverter's nominal trip at half the
* supply: a hot line's node must sit high above it and every other one low.
let half = vdd_now / 2
let hot = vector(16)
let sense = vector(16)
meas tran tail_even find v(xcore.xwta_even.tail) at=1.045u
meas tran tail_odd find v(xcore.xwta_odd.tail) at=1.045u
meas tran line_e0 find v(win_e0) at=1.045u
meas tran line_e1 find v(win_e1) at=1.045u
meas tran line_e2 find v(win_e2) at=1.045u
meas tran line_e3 find v(win_e3) at=1.045u
meas tran line_e4 find v(win_e4) at=1.045u
meas tran line_e5 find v(win_e5) at=1.045u
meas tran line_e6 find v(win_e6) at=1.045u
meas tran line_e7 find v(win_e7) at=1.045u
meas tran line_o0 find v(win_o0) at=1.045u
meas tran line_o1 find v(win_o1) at=1.045u
meas tran line_o2 find v(win_o2) at=1.045u
meas tran line_o3 find v(win_o3) at=1.045u
meas tran line_o4 find v(win_o4) at=1.045u
meas tran line_o5 find v(win_o5) at=1.045u
meas tran line_o6 find v(win_o6) at=1.045u
meas tran line_o7 find v(win_o7) at=1.045u
meas tran sense_e0 find v(xcore.xwta_even.sense0) at=1.045u
meas tran sense_e1 find v(xcore.xwta_even.sense1) at=1.045u
meas tran sense_e2 find v(xcore.xwta_even.sense2) at=1.045u
meas tran sense_e3 find v(xcore.xwta_even.sense3) at=1.045u
meas tran sense_e4 find v(xcore.xwta_even.sense4) at=1.045u
meas tran sense_e5 find v(xcore.xwta_even.sense5) at=1.045u
meas tran sense_e6 find v(xcore.xwta_even.sense6) at=1.045u
meas tran sense_e7 find v(xcore.xwta_even.sense7) at=1.045u
meas tran sense_o0 find v(xcore.xwta_odd.sense0) at=1.045u
meas tran sense_o1 find v(xcore.xwta_odd.sense1) at=1.045u
meas tran sense_o2 find v(xcore.xwta_odd.sense2) at=1.045u
meas tran sense_o3 find v(xcore.xwta_odd.sense3) at=1.045u
meas tran sense_o4 find v(xcore.xwta_odd.sense4) at=1.045u
meas tran sense_o5 find v(xcore.xwta_odd.sense5) at=1.045u
meas tran sense_o6 find v(xcore.xwta_odd.sense6) at=1.045u
meas tran sense_o7 find v(xcore.xwta_odd.sense7) at=1.045u
let hot[0] = line_e0 gt half
let hot[1] = line_e1 gt half
let hot[2] = line_e2 gt half
let hot[3] = line_e3 gt half
let hot[4] = line_e4 gt half
let hot[5] = line_e5 gt half
let hot[6] = line_e6 gt half
let hot[7] = line_e7 gt half
let hot[8] = line_o0 gt half
let hot[9] = line_o1 gt half
let hot[10] = line_o2 gt half
let hot[11] = line_o3 gt half
let hot[12] = line_o4 gt half
let hot[13] = line_o5 gt half
let hot[14] = line_o6 gt half
let hot[15] = line_o7 gt half
let sense[0] = sense_e0
let sense[1] = sense_e1
let sense[2] = sense_e2
let sense[3] = sense_e3
let sense[4] = sense_e4
let sense[5] = sense_e5
let sense[6] = sense_e6
let sense[7] = sense_e7
let sense[8] = sense_o0
let sense[9] = sense_o1
let sense[10] = sense_o2
let sense[11] = sense_o3
let sense[12] = sense_o4
let sense[13] = sense_o5
let sense[14] = sense_o6
let sense[15] = sense_o7
let hot_lines = 16 * mean(hot)
let high_min = vecmin(sense * hot + vdd_now * (1 - hot))
let low_max = vecmax(sense * (1 - hot))
let detector_margin_v = high_min - half
if half - low_max lt detector_margin_v
  let detector_margin_v = half - low_max
end
print hot_lines detector_margin_v tail_even tail_odd
.endc
.end
