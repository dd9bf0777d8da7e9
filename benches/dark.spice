* core in the dark, every input at vref
.param vdd=1.8
.param vref={vdd/2}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
* The slice's own bias cell sets vbn, so the tails follow its reference current at each corner
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref_bias vlevel bias
vclk cmp_clk 0 0

* INPUTS
* every CDS output at vref, each through 10 kOhm
vin dark 0 {vref}
re0 dark ine0 10k
re1 dark ine1 10k
re2 dark ine2 10k
re3 dark ine3 10k
re4 dark ine4 10k
re5 dark ine5 10k
re6 dark ine6 10k
re7 dark ine7 10k
ro0 dark ino0 10k
ro1 dark ino1 10k
ro2 dark ino2 10k
ro3 dark ino3 10k
ro4 dark ino4 10k
ro5 dark ino5 10k
ro6 dark ino6 10k
ro7 dark ino7 10k

* CORE
xcore vdd 0 vbn en_b cmp_clk ine0 ine1 ine2 ine3 ine4 ine5 ine6 ine7 ino0 ino1 ino2 ino3 ino4 ino5 ino6 ino7
+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7 win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec core
.include ../spice/core.spice

* SR LATCH STATE
.ic v(xcore.xcmp.q)=0 v(xcore.xcmp.q_b)={vdd}

.save v(vdd) v(win_e0) v(win_e1) v(win_e2) v(win_e3) v(win_e4) v(win_e5) v(win_e6) v(win_e7)
+ v(win_o0) v(win_o1) v(win_o2) v(win_o3) v(win_o4) v(win_o5) v(win_o6) v(win_o7)
.control
* the lines settle within 0.5 us of the bias; read them after 2 us
tran 2n 2u 0 10n
meas tran vdd_now find v(vdd) at=1.95u
let half = vdd_now / 2
meas tran line_e0 find v(win_e0) at=1.95u
meas tran line_e1 find v(win_e1) at=1.95u
meas tran line_e2 find v(win_e2) at=1.95u
meas tran line_e3 find v(win_e3) at=1.95u
meas tran line_e4 find v(win_e4) at=1.95u
meas tran line_e5 find v(win_e5) at=1.95u
meas tran line_e6 find v(win_e6) at=1.95u
meas tran line_e7 find v(win_e7) at=1.95u
meas tran line_o0 find v(win_o0) at=1.95u
meas tran line_o1 find v(win_o1) at=1.95u
meas tran line_o2 find v(win_o2) at=1.95u
meas tran line_o3 find v(win_o3) at=1.95u
meas tran line_o4 find v(win_o4) at=1.95u
meas tran line_o5 find v(win_o5) at=1.95u
meas tran line_o6 find v(win_o6) at=1.95u
meas tran line_o7 find v(win_o7) at=1.95u
let hot_even = (line_e0 gt half) + (line_e1 gt half) + (line_e2 gt half) + (line_e3 gt half)
+ + (line_e4 gt half) + (line_e5 gt half) + (line_e6 gt half) + (line_e7 gt half)
let hot_odd = (line_o0 gt half) + (line_o1 gt half) + (line_o2 gt half) + (line_o3 gt half)
+ + (line_o4 gt half) + (line_o5 gt half) + (line_o6 gt half) + (line_o7 gt half)
let hot_lines = hot_even + hot_odd
print hot_even hot_odd hot_lines
.endc
.end
