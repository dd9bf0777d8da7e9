Loop stability of the CDS stage and the winner-take-all output
.param vdd=1.8
.option gmin=1e-15

* SUPPLY, BIAS AND CDS PHASE LEVELS
* The slice's own bias cell gives vbn and vref, so both loops run at each
* corner's unit current.
vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
xbias vdd 0 en en_b vbn vref vlevel bias
vpd pd 0 dc {vdd} ac 0
vrst rst_b 0 {vdd}
vsel sel 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0
vaz az 0 {vdd}
vazb az_b 0 0

* CELLS
xpix vdd 0 pd rst_b sel col pixel
xc vdd 0 col out vref vbn smp smp_b az az_b en_b cds

* LOOP BREAK AT THE INVERTING INPUT GATE
* The loop closes inside the cell, so the cell's M_INM is scaled to nothing below and this
* replica of it takes the injected gate. Keep its size equal to M_INM's (checked below).
xrep out gate xc.tail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
lbreak xc.x gate 1e9
cbreak gate inject 1
vinject inject 0 dc 0 ac 1
* gate load that the network side loses, set from the cell's own M_INM
cgs_copy xc.x xc.tail 1f
cgd_copy xc.x out 1f
cgb_copy xc.x 0 1f
* DC path for x in the amplify phase, out sits vshift above x
lhold out hold 1e9
vshift hold xc.x 0

* CORE WITH THE COMPARATOR INPUT AS LOAD
* The CDS output drives the even group's winner, so the CDS sees the real
* winner-take-all input with its tail, and the winner-take-all loop is driven
* through the CDS. The other even inputs sit at vdd/2 and the odd ones 0.3 V
* above it, each through 10 kOhm, so y_o rests there as the comparator's other input.
vclk cmp_clk 0 0
vrest rest_source 0 {vdd/2}
vother other_source 0 {vdd/2+0.3}
rrest1 rest_source in1 10k
rrest2 rest_source in2 10k
rrest3 rest_source in3 10k
rrest4 rest_source in4 10k
rrest5 rest_source in5 10k
rrest6 rest_source in6 10k
rrest7 rest_source in7 10k
rother0 other_source other0 10k
rother1 other_source other1 10k
rother2 other_source other2 10k
rother3 other_source other3 10k
rother4 other_source other4 10k
rother5 other_source other5 10k
rother6 other_source other6 10k
rother7 other_source other7 10k
xcore vdd 0 vbn en_b cmp_clk out in1 in2 in3 in4 in5 in6 in7 other0 other1 other2 other3 other4 other5 other6 other7
+ y y_o w0 w1 w2 w3 w4 w5 w6 w7 v0 v1 v2 v3 v4 v5 v6 v7 dec core

.control
* CDS LOOP, AUTOZERO AND AMPLIFY
op
let supply = v(vdd)
set supply = "$&supply"
let pd_low = supply - 0.4
set pd_low = "$&pd_low"
set worst = 360

foreach phase 0 1 2
  if $phase = 0
    echo "AUTOZERO PHASE"
    alter vaz dc = $supply
    alter vazb dc = 0
    alter vpd dc = $supply
    alter vshift dc = 0
  end
  if $phase = 1
    echo "AMPLIFY PHASE, dark"
    alter vaz dc = 0
    alter vazb dc = $supply
    alter vpd dc = $supply
    alter vshift dc = 0
  end
  if $phase = 2
    echo "AMPLIFY PHASE, out 0.3 V above x"
    alter vaz dc = 0
    alter vazb dc = $supply
    alter vpd dc = $pd_low
    alter vshift dc = 0.3
  end

  * operating point with the cell's own M_INM, then its gate load copied and the device scaled away
  alter @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[m] = 1
  op
  let wc = @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[w]
  let lc = @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[l]
  let wr = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[w]
  let lr = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[l]
  if abs(wc - wr) > 1e-9 or abs(lc - lr) > 1e-9
    echo "replica size differs from M_INM"
    quit 1
  end
  let capgs = @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgso] - @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgs]
  let capgd = @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgdo] - @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let capgb = @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgbo] - @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[cgb]
  set cgs_value = "$&capgs"
  set cgd_value = "$&capgd"
  set cgb_value = "$&capgb"
  alter cgs_copy = $cgs_value
  alter cgd_copy = $cgd_value
  alter cgb_copy = $cgb_value
  alter @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-9
  op
  let out_v = v(out)
  let x_v = v(xc.x)
  let col_v = v(col)
  let vref_v = v(vref)
  let tail_v = v(xcore.xwta_even.tail)
  echo "col $&col_v out $&out_v x $&x_v vref $&vref_v wta tail $&tail_v cgs $cgs_value cgd $cgd_value cgb $cgb_value"

  ac dec 40 1k 10g
  let loop = -v(xc.x)/v(gate)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  * a failed measure keeps the value set here
  let f_unity = 0
  let phase_unity = 0
  meas ac dc_gain_db find mag at=1k
  meas ac f_unity when mag=0 fall=1
  meas ac phase_unity find phase when mag=0 fall=1
  if f_unity = 0 or phase_unity = 0
    echo "no unity crossing"
    quit 1
  end
  let f_beyond = 2*f_unity
  meas ac beyond_db max mag from=$&f_beyond to=10g
  let pm = 180 + phase_unity
  if beyond_db > 0
    echo "loop gain crosses 0 dB again above the unity frequency"
    let pm = 0
  end
  let f_unity_mhz = f_unity/1e6
  print f_unity_mhz pm
  if pm < $worst
    set worst = "$&pm"
  end
end

echo "cds_pm_deg = $worst"

* WINNER-TAKE-ALL LOOP
* The CDS stays in the amplify phase with the winner 0.3 V above vref, its
* own M_INM back in place and the replica scaled away. The light is modulated
* at pd, and the follower's closed-loop gain H = v(y)/v(out) gives the loop
* gain H/(1-H). Against a loop break at the gate of M_F it reads low, by 6 to
* 10 degrees in the block runs made while the cell was designed.
alter @m.xc.xm_inm.msky130_fd_pr__nfet_01v8_lvt[m] = 1
alter @m.xrep.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-9
alter cgs_copy = 1e-18
alter cgd_copy = 1e-18
alter cgb_copy = 1e-18
alter @vinject[acmag] = 0
alter @vpd[acmag] = 1
op
let out_v = v(out)
let y_v = v(y)
echo "winner at $&out_v V, y at $&y_v V"
ac dec 40 10k 10g
let loop = v(y)/(v(out)-v(y))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac wta_ugf_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let wta_pm_deg = 180+loop_phase
print wta_pm_deg
.endc
