* clipped-winner flag against the winner's headroom
.param vdd=1.8
.param vref={vdd/2}
.param rate=1e5 start=1u
.param span={vdd-vref-0.2}
.param t_even={start+span/rate} t_odd={2*start+span/rate}

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
* The slice's own bias cell sets vbn, so the tails follow its reference current at each corner
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref_bias bias
vclk cmp_clk 0 0

* INPUTS
* Each group's winner (input 4) ramps in turn from vref + 0.2 V to the supply
* at 0.1 V/us while the other group's sits 0.3 V above vref; the winner-take-all
* lags the ramp by about 5 mV. The seven others of each group are runners-up
* at vref + 0.15 V.
vwin_e win_e 0 pwl(0 {vref+0.2} {start} {vref+0.2} {t_even} {vdd} {t_even+10n} {vref+0.3})
vwin_o win_o 0 pwl(0 {vref+0.3} {t_even+0.5u} {vref+0.3} {t_even+0.51u} {vref+0.2} {t_odd} {vref+0.2}
+ {t_odd+span/rate} {vdd})
vrest rest 0 {vref+0.15}
xcore vdd 0 vbn en_b cmp_clk rest rest rest rest win_e rest rest rest rest rest rest rest win_o rest rest rest
+ y_e y_o we0 we1 we2 we3 we4 we5 we6 we7 wo0 wo1 wo2 wo3 wo4 wo5 wo6 wo7 dec core
.include ../spice/core.spice

* FLAG
xclip vdd 0 vbn en_b y_e y_o clip clip

.csparam vtop={vdd} vmid={vref} t1={start} t2={t_even} t3={t_odd} t4={t_odd+span/rate}
.csparam t_quiet_e={start+0.05/rate} t_quiet_o={t_odd+0.05/rate}
.save v(clip) v(win_e) v(win_o) v(xcore.xwta_even.a4) v(xcore.xwta_even.tail) v(xcore.xwta_odd.a4) v(xcore.xwta_odd.tail)

.control
tran 2n $&t4 0 20n
let half = vtop / 2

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
let quiet_both = (quiet_even lt half) * (quiet_odd lt half)
let vds_even_mv = 1000 * vds_even / quiet_both
let vds_odd_mv = 1000 * vds_odd / quiet_both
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
