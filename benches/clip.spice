* clipped-winner flag against the winner's headroom and tracking
.param vdd=1.8
.param vref={vdd/2}
.param rate=1e5 start=1u lead=0.05
.param low={vref+0.1}
.param span={vdd-low}
.param t_even={start+span/rate} t_odd={2*start+span/rate}

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
* The slice's own bias cell sets vbn, so the tails follow its reference current at each corner
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref_bias vlevel bias
vclk cmp_clk 0 0

* INPUTS
* Each group's winner (input 4) ramps in turn from vref + 0.1 V to the supply
* at 0.1 V/us, and the other group's winner follows it 50 mV lower, as two
* neighbouring pixels under a growing spot do. The winner-take-all lags the
* ramp by about 5 mV. The seven others of each group sit at vref.
vwin_e lead_e 0 pwl(0 {low} {start} {low} {t_even} {vdd} {t_even+10n} {low})
vwin_o lead_o 0 pwl(0 {low} {t_even+0.5u} {low} {t_odd} {low} {t_odd+span/rate} {vdd})
bwin_e win_e 0 v={max(v(lead_e), v(lead_o) - lead)}
bwin_o win_o 0 v={max(v(lead_o), v(lead_e) - lead)}
vrest rest_source 0 {vref}
rwin_e win_e in_e 10k
rwin_o win_o in_o 10k
re0 rest_source re0 10k
re1 rest_source re1 10k
re2 rest_source re2 10k
re3 rest_source re3 10k
re5 rest_source re5 10k
re6 rest_source re6 10k
re7 rest_source re7 10k
ro0 rest_source ro0 10k
ro1 rest_source ro1 10k
ro2 rest_source ro2 10k
ro3 rest_source ro3 10k
ro5 rest_source ro5 10k
ro6 rest_source ro6 10k
ro7 rest_source ro7 10k
xcore vdd 0 vbn en_b cmp_clk re0 re1 re2 re3 in_e re5 re6 re7 ro0 ro1 ro2 ro3 in_o ro5 ro6 ro7
+ y_e y_o we0 we1 we2 we3 we4 we5 we6 we7 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 dec core
.include ../spice/core.spice

* FLAG
xclip vdd 0 vbn en_b y_e y_o clip clip

.csparam vtop={vdd} vmid={vref} t1={start} t2={t_even} t3={t_odd} t4={t_odd+span/rate}
.csparam t_quiet_e={start+0.15/rate} t_quiet_o={t_odd+0.15/rate}
.save v(clip) v(win_e) v(win_o) v(y_e) v(y_o) v(xcore.xwta_even.a4) v(xcore.xwta_even.tail) v(xcore.xwta_odd.a4) v(xcore.xwta_odd.tail)

.control
tran 2n $&t4 0 20n
let half = vtop / 2

* HEADROOM
* The flag must rise while the winner's input device still has drain-source
* voltage left, so that it fires before the winner-take-all stops following.
let vds_e = v(xcore.xwta_even.a4) - v(xcore.xwta_even.tail)
let vds_o = v(xcore.xwta_odd.a4) - v(xcore.xwta_odd.tail)
meas tran t_trip_even when v(clip)=$&half rise=1 from=$&t1 to=$&t2
meas tran t_trip_odd when v(clip)=$&half rise=1 from=$&t3 to=$&t4
meas tran trip_even_v find v(win_e) at=$&t_trip_even
meas tran trip_odd_v find v(win_o) at=$&t_trip_odd
meas tran vds_even find vds_e at=$&t_trip_even
meas tran vds_odd find vds_o at=$&t_trip_odd

* the flag must be low while each winner passes vref + 0.25 V
meas tran quiet_even find v(clip) at=$&t_quiet_e
meas tran quiet_odd find v(clip) at=$&t_quiet_o

* TRACKING LOSS
* What delta sees is y_e - y_o. With the leading winner at vref + 0.25 V both
* devices are deep in saturation, and the loss is how much of that difference
* is gone when the flag rises.
let lead_even = v(y_e) - v(y_o)
let lead_odd = v(y_o) - v(y_e)
meas tran lead_even_quiet find lead_even at=$&t_quiet_e
meas tran lead_odd_quiet find lead_odd at=$&t_quiet_o
meas tran lead_even_trip find lead_even at=$&t_trip_even
meas tran lead_odd_trip find lead_odd at=$&t_trip_odd

* A flag already high at vref + 0.25 V sends every figure out of its row,
* one way or the other, since ngspice divides by zero without an error.
let quiet_both = (quiet_even lt half) * (quiet_odd lt half)
let noisy = 1e6 * (1 - quiet_both)
let vds_even_mv = 1000 * vds_even - noisy
let vds_odd_mv = 1000 * vds_odd - noisy
let clip_vds_mv = vds_even_mv
if vds_odd_mv lt vds_even_mv
  let clip_vds_mv = vds_odd_mv
end
let loss_even_mv = 1000 * (lead_even_quiet - lead_even_trip) + noisy
let loss_odd_mv = 1000 * (lead_odd_quiet - lead_odd_trip) + noisy
let tracking_loss_mv = loss_even_mv
if loss_odd_mv gt loss_even_mv
  let tracking_loss_mv = loss_odd_mv
end
let trip_above_vref_v = trip_even_v - vmid
if trip_odd_v lt trip_even_v
  let trip_above_vref_v = trip_odd_v - vmid
end
let lead_quiet_mv = 1000 * lead_even_quiet
print trip_even_v trip_odd_v vds_even_mv vds_odd_mv clip_vds_mv trip_above_vref_v
print lead_quiet_mv loss_even_mv loss_odd_mv tracking_loss_mv
.endc
.end
