Loop stability of the CDS stage and the winner-take-all output
.param vdd=1.8
.option gmin=1e-15

* SUPPLY, BIAS AND CDS PHASE LEVELS
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ibias vdd vbn 1u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpd pd 0 {vdd}
vrst rst_b 0 {vdd}
vsel sel 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0
vaz az 0 {vdd}
vazb az_b 0 0
ven en_b 0 0

* CELLS
xpix vdd 0 pd rst_b sel col pixel
xc vdd 0 col out vref vbn smp smp_b az az_b en_b cds

* WINNER-TAKE-ALL INPUT
xma vdd out wsrc 0 sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
vwsrc wsrc 0 0.45
xwire out 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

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

* WINNER-TAKE-ALL OUTPUT LOOP
vclk cmp_clk 0 0

* INPUTS
* The winner is driven without source impedance and the others sit 0.3 V below it, so the
* cell is a unity follower of in0 and its loop gain is H/(1-H) with H = v(y)/v(in0).
* Against a loop break at the gate of M_F it reads low, by 6 to 10 degrees in
* the block runs made while the cell was designed.
vwin in0 0 dc {vdd/2+0.3} ac 1
vrest in1 0 {vdd/2}

* CORE WITH THE COMPARATOR INPUT AS LOAD
* The even winner-take-all is the loop under test. The odd inputs sit together
* 0.3 V above vref, so y_o rests there as the comparator's other input.
vother other 0 {vdd/2+0.3}
xcore vdd 0 vbn en_b cmp_clk in0 in1 in1 in1 in1 in1 in1 in1 other other other other other other other other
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
  let load_ff = 1e15*(@m.xma.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xma.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xma.msky130_fd_pr__nfet_01v8_lvt[cgso]) + 9.5
  echo "winner-take-all input and wire on out: $&load_ff fF"
  echo "col $&col_v out $&out_v x $&x_v cgs $cgs_value cgd $cgd_value cgb $cgb_value"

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
ac dec 40 10k 10g
let loop = v(y)/(1-v(y))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac wta_ugf_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let wta_pm_deg = 180+loop_phase
print wta_pm_deg
.endc
