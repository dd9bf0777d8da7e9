Temporal noise of one readout path, from .noise in each phase that ends in a sample
.param vdd=1.8
.option gmin=1e-15

* SUPPLY, BIAS AND PHASE LEVELS
vdd vdd 0 {vdd}
venable en 0 {vdd}
xbias vdd 0 en en_b vbn vref vlevel bias
vpd pd 0 dc {vdd} ac 1
vrst rst_b 0 {vdd}
vsel sel 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0
vaz az 0 {vdd}
vazb az_b 0 0
ven en_b 0 0
vclk cmp_clk 0 0

* PIXEL AND CDS
* The CDS output drives the even winner-take-all's first input, as in the slice.
xpix vdd 0 pd rst_b sel col pixel
xc vdd 0 col out vref vbn smp smp_b az az_b en_b cds

* DC PATH FOR X IN THE AMPLIFY PHASE
* x floats between Cs and Cf there, so out is held vshift above it at DC only
lhold out hold 1e9
vshift hold xc.x 0

* CORE
* The other inputs sit 0.3 V below the winner, so the even cell follows out alone.
vrest rest 0 {vdd/2}
vother other 0 {vdd/2+0.2}
xcore vdd 0 vbn en_b cmp_clk out rest rest rest rest rest rest rest other other other other other other other other
+ y_e y_o w0 w1 w2 w3 w4 w5 w6 w7 v0 v1 v2 v3 v4 v5 v6 v7 dec core

* COMPARATOR AT THE START OF EVALUATION
* A replica of the input pair and tail, drains at vdd as when the clock rises,
* gives the pair's Id/gm. A second latch with equal inputs, clocked once, gives
* the drain capacitance from 100 mV of its drains' fall after the 1 ns clock edge.
vcm cm 0 {vdd/2+0.25}
vclk_eval clk_eval 0 pwl(0 0 1n 0 2n {vdd})
xcmp vdd 0 clk_eval en_b cm cm dec_balanced strongarm
xpair_tail pair_tail vdd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpair_p vdd cm pair_tail 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpair_n vdd cm pair_tail 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
bkelvin kelvin 0 v = temper + 273.15

.control
op
let supply = v(vdd)
set supply = "$&supply"
let pd_lit = supply - 0.3
set pd_lit = "$&pd_lit"

* COMPARATOR INPUT PAIR
* At the start of evaluation both drains fall together until the latch takes over.
* The pair's noise over that integration is about 4 kT gamma (Id/gm) / (C_d Vtn),
* with gamma 1 for a pair near weak inversion, C_d the drain capacitance, Vtn 0.5 V.
op
let pair_id = abs(@m.xpair_p.msky130_fd_pr__nfet_01v8[id])
let pair_gm = @m.xpair_p.msky130_fd_pr__nfet_01v8[gm]
set pair_id = "$&pair_id"
set pair_gm = "$&pair_gm"
* The DC path's inductor stalls a transient, so it is a short while the clock rises.
alter lhold = 1n
tran 2p 20n
alter lhold = 1e9
let id = $pair_id
let gm = $pair_gm
let start = $supply - 0.05
let stop = $supply - 0.15
meas tran t_start when v(xcmp.drain_p)=$&start fall=1
meas tran t_stop when v(xcmp.drain_p)=$&stop fall=1
let c_drain = id * (t_stop - t_start) / 0.1
let kt = 1.380649e-23 * v(kelvin)[0]
let comparator_uv = 1e6 * sqrt(4 * kt * (id / gm) / (c_drain * 0.5))
let gm_over_id = gm / id
let c_drain_ff = c_drain * 1e15
set comparator = "$&comparator_uv"
set gm_over_id = "$&gm_over_id"
set c_drain_ff = "$&c_drain_ff"

* AUTOZERO, FROZEN WHEN AZ OPENS
* The charge left on x goes to Cf in the amplify phase. With Cs = Cf the output
* takes v(x) - v(samp) and v(x) - v(f); the two are added as if uncorrelated.
alter vaz dc = $supply
alter vazb dc = 0
alter vpd dc = $supply
op
noise v(xc.x, xc.samp) vpd dec 20 1 10g
set az_cs = "$&onoise_total"
noise v(xc.x, xc.f) vpd dec 20 1 10g
set az_cf = "$&onoise_total"

* SIGNAL SAMPLE, FROZEN WHEN SMP FALLS
* Pixel follower, column sink and sampling switch on Cs, as the output sees them.
alter vaz dc = 0
alter vazb dc = $supply
alter vpd dc = $pd_lit
alter vshift dc = 0.24
op
let lit = v(out) - v(vref)
set signal = "$&lit"
noise v(xc.samp) vpd dec 20 1 10g
set sample = "$&onoise_total"

* HOLD, LIVE AT THE DECISION
* OTA and winner-take-all noise while the comparator decides. The noise at y_e
* holds the OTA's too, so only it goes into the sum.
alter vsmp dc = 0
alter vsmpb dc = $supply
op
noise v(out) vpd dec 20 1 10g
set hold = "$&onoise_total"
noise v(y_e) vpd dec 20 1 10g
set wta = "$&onoise_total"

* AT THE DECISION
let signal_v = $signal
let az_cs_uv = 1e6 * $az_cs
let az_cf_uv = 1e6 * $az_cf
let az_uv = sqrt(az_cs_uv^2 + az_cf_uv^2)
let sample_uv = 1e6 * $sample
let hold_uv = 1e6 * $hold
let wta_uv = 1e6 * $wta
let comparator_uv = $comparator
let gm_over_id = $gm_over_id
let c_drain_ff = $c_drain_ff
* Every term above is at one group's winner input; the decision sees both groups.
let path_uv = sqrt(az_uv^2 + sample_uv^2 + wta_uv^2)
let decision_uv = sqrt(2 * path_uv^2 + comparator_uv^2)
print signal_v az_cs_uv az_cf_uv az_uv sample_uv hold_uv wta_uv gm_over_id c_drain_ff comparator_uv path_uv decision_uv
.endc
