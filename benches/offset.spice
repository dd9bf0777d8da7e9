* trip point of the core, one winner ramped against the other
.param vdd=1.8
.param vref={vdd/2}
.param spot=7.5 top=0.25
.param peak={top*exp((8-spot)*(8-spot)/2)}
.param span=0.03 start=1u rate=5e3
.func lit(p) {vref+peak*exp(-(p-spot)*(p-spot)/2)}

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
* The slice's own bias cell sets vbn, so the tails follow its reference current at each corner
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref_bias vlevel bias
* 10 MHz with 2 ns edges, first rising edge at 0.95 us
vclk clk_source 0 pulse(0 {vdd} 0.95u 2n 2n 48n 100n)
rclk clk_source cmp_clk 1k

* RAMP
* The two winners move apart symmetrically, y_O - y_E from -span/2 to +span/2
* at 5 mV/us, so a decision every 100 ns resolves 0.5 mV and their lags cancel.
vramp ramp 0 pwl(0 {-span/2} {start} {-span/2} {start+span/rate} {span/2})
bwin_o so3 0 v={lit(8) + v(ramp)/2}
bwin_e se4 0 v={lit(8) - v(ramp)/2}

* EVEN INPUTS
ve0 se0 0 {lit(0)}
ve1 se1 0 {lit(2)}
ve2 se2 0 {lit(4)}
ve3 se3 0 {lit(6)}
ve5 se5 0 {lit(10)}
ve6 se6 0 {lit(12)}
ve7 se7 0 {lit(14)}
re0 se0 ine0 10k
re1 se1 ine1 10k
re2 se2 ine2 10k
re3 se3 ine3 10k
re4 se4 ine4 10k
re5 se5 ine5 10k
re6 se6 ine6 10k
re7 se7 ine7 10k

* ODD INPUTS
vo0 so0 0 {lit(1)}
vo1 so1 0 {lit(3)}
vo2 so2 0 {lit(5)}
vo4 so4 0 {lit(9)}
vo5 so5 0 {lit(11)}
vo6 so6 0 {lit(13)}
vo7 so7 0 {lit(15)}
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

* SR LATCH STATE
.ic v(xcore.xcmp.q)=0 v(xcore.xcmp.q_b)={vdd}

* DECISION READOUT
* dec can spike for a nanosecond at a clock edge, so it is read through a 10 ns
* filter that loads nothing; a held decision passes it within 20 ns.
bread held 0 v=v(dec)
rread held held_f 10k
cread held_f 0 1p

.save v(held_f) v(y_e) v(y_o) v(vdd) v(ramp)
.control
* 0.5 ns steps, as in the decide bench
tran 1n 7.3u 0 0.5n
meas tran vdd_now find v(vdd) at=7.2u
let half = vdd_now / 2
meas tran dec_start find v(held_f) at=0.99u
meas tran t_flip when v(held_f)=$&half rise=1 from=1u

* The decision that set dec was taken at the last clock edge before t_flip;
* the trip lies halfway between that edge's ramp value and the one before.
let t_edge = 0.95e-6 + 100e-9 * floor((t_flip - 0.95e-6) / 100e-9)
let t_before = t_edge - 1e-9
let t_trip = t_edge - 50e-9
meas tran trip find v(ramp) at=$&t_trip
meas tran y_odd find v(y_o) at=$&t_before
meas tran y_even find v(y_e) at=$&t_before
meas tran ramp_edge find v(ramp) at=$&t_before

* dec must start low, or the trip lies below the ramp
let started_low = dec_start lt half
let offset_mv = 1000 * trip / started_low
let y_diff = y_odd - y_even
let comparator_mv = 1000 * (y_diff - 2.5e-4)
let wta_mv = 1000 * (y_diff - ramp_edge)
print offset_mv comparator_mv wta_mv
.endc
.end
