* clipped-winner flag against the winner's headroom
.param vdd=1.8
.param vref={vdd/2}

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
ibias 0 vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ven en_b 0 0
vclk cmp_clk 0 0

* INPUTS
* Each group's winner (input 4) is swept in turn while the other group's sits
* 0.3 V above vref. The seven others of each group are runners-up at vref + 0.15 V.
vwin_e win_e 0 {vref+0.3}
vwin_o win_o 0 {vref+0.3}
vrest rest 0 {vref+0.15}
xcore vdd 0 vbn en_b cmp_clk rest rest rest rest win_e rest rest rest rest rest rest rest win_o rest rest rest
+ y_e y_o we0 we1 we2 we3 we4 we5 we6 we7 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 dec core
.include ../spice/core.spice

* FLAG
xclip vdd 0 vbn en_b y_e y_o clip clip

.csparam vtop={vdd} vstart={vref+0.2} vquiet={vref+0.25} vmid={vref}

.control
let half = vtop / 2

* The flag must rise while the winner's input device still has drain-source
* voltage left, so that it fires before the winner-take-all stops following.
dc vwin_e $&vstart $&vtop 0.002
let vds = v(xcore.xwta_even.a4) - v(xcore.xwta_even.tail)
meas dc trip find v(win_e) when v(clip)=$&half rise=1
meas dc vds_trip find vds when v(clip)=$&half rise=1
meas dc quiet find v(clip) at=$&vquiet
set trip_even = "$&trip"
set vds_even = "$&vds_trip"
set quiet_even = "$&quiet"

dc vwin_o $&vstart $&vtop 0.002
let vds = v(xcore.xwta_odd.a4) - v(xcore.xwta_odd.tail)
meas dc trip find v(win_o) when v(clip)=$&half rise=1
meas dc vds_trip find vds when v(clip)=$&half rise=1
meas dc quiet find v(clip) at=$&vquiet

* the flag must be low while both winners sit at vref + 0.25 V
let trip_even_v = $trip_even
let trip_odd_v = trip
let quiet_both = ($quiet_even lt half) * (quiet lt half)
let vds_even_mv = 1000 * $vds_even / quiet_both
let vds_odd_mv = 1000 * vds_trip / quiet_both
let clip_vds_mv = vds_even_mv
if vds_odd_mv lt vds_even_mv
  let clip_vds_mv = vds_odd_mv
end
let trip_above_vref_v = trip_even_v - vmid
if trip_odd_v lt trip_even_v
  let trip_above_vref_v = trip_odd_v - vmid
end
print trip_even_v trip_odd_v vds_even_mv vds_odd_mv clip_vds_mv trip_above_vref_v
.endc
.end
