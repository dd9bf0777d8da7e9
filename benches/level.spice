Exposure level: trip of the level cell and the stop delay to the sampling gates
.param vdd=1.8
.param vmid={vdd/2}
.param light=30 order=0 lag=0.05
.param light_e={light*(3-order)/3} light_o={light*(2+order)/3}
.param rate=5e4 low={vmid+0.17} high={vmid+0.30} top={vmid+0.5}
.param t_rst=1u t_az=1.2u t_arm=1.3u t_smp=2u t_disarm=2.1u t_reset=2.2u
.param t_ramp=2.6u t_climb={t_ramp+(high-low)/rate} t_top={t_climb+0.2u} t_sleep={t_top+0.1u} t_end={t_sleep+0.4u}
.include ../spice/core.spice
.include lib/photodiode.spice
.csparam vtop={vdd} tstop={t_end} tarm={t_arm} tdisarm={t_disarm} tramp={t_ramp} tclimb={t_climb}
.csparam ttop={t_top} tasleep={t_end-10n}

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROL LINES
* A fix's exposure, then reset with autozero while the winners are ramped.
* 2 ns edges through 1 kOhm, as from the controller.
ven en_s 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+2n} 0)
vrst rst_s 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+2n} 0 {t_reset} 0 {t_reset+2n} {vdd})
vsel sel_s 0 {vdd}
vsmp smp_s 0 pwl(0 {vdd} {t_smp} {vdd} {t_smp+2n} 0 {t_reset} 0 {t_reset+2n} {vdd})
vaz az_s 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0 {t_reset} 0 {t_reset+2n} {vdd})
varm arm_s 0 pwl(0 0 {t_arm} 0 {t_arm+2n} {vdd} {t_disarm} {vdd} {t_disarm+2n} 0)
vclk clk_s 0 0
ren en_s en 1k
rrst rst_s rst 1k
rsel sel_s sel 1k
rsmp smp_s smp 1k
raz az_s az 1k
rarm arm_s arm 1k
rclk clk_s cmp_clk 1k

* DRIVERS AND BIAS
xdrivers vdd 0 en rst sel smp az cmp_clk arm level
+ en_int en_b rst_b sel_int smp_int smp_b az_int az_b cmp_clk_int drivers
xbias vdd 0 en_int en_b vbn vref vlevel bias

* PIXEL AND CDS OF EACH WINNER
* Each pixel sits at the centre of its spot. In the exposure the leading one
* has the full light and the other two thirds of it.
xpd_e pd_e 0 photodiode pixel=0 spot=0 gain={light_e}
xpixel_e vdd 0 pd_e rst_b sel_int col_e pixel
xcds_e vdd 0 col_e out_e vref vbn smp_int smp_b az_int az_b en_b cds
xpd_o pd_o 0 photodiode pixel=0 spot=0 gain={light_o}
xpixel_o vdd 0 pd_o rst_b sel_int col_o pixel
xcds_o vdd 0 col_o out_o vref vbn smp_int smp_b az_int az_b en_b cds

* OTHER 14 COLUMNS
* Their CDS outputs sit at vref in the dark, each through 10 kOhm. Tying the
* inputs to the bias cell's vref instead lets the winner-take-all tails pull
* vref and vlevel up by 40 mV through the losing inputs' gates.
vrest rest 0 {vmid}
rest_e0 rest in_e0 10k
rest_e1 rest in_e1 10k
rest_e2 rest in_e2 10k
rest_e5 rest in_e5 10k
rest_e6 rest in_e6 10k
rest_e7 rest in_e7 10k
rest_o0 rest in_o0 10k
rest_o1 rest in_o1 10k
rest_o2 rest in_o2 10k
rest_o5 rest in_o5 10k
rest_o6 rest in_o6 10k
rest_o7 rest in_o7 10k
* their sampling gates on smp and smp_b, the switches at a dark column's level
vcolumns columns 0 {vdd-0.8}
xgate_smp columns smp_int columns 0 sky130_fd_pr__nfet_01v8_lvt W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xgate_smp_b columns smp_b columns vdd sky130_fd_pr__pfet_01v8_lvt W=5.88 L=0.35 ad=1.705 as=1.705 pd=12.34 ps=12.34

* WINNER RAMPS
* They sit at vref in the exposure. After it the leading group's fourth input
* climbs at 0.05 V/us through the trip band and the other group's follows it
* 50 mV lower, so y_e - y_o stays flat apart from the level cell's kick. The
* ramp reads a trip about 2.5 mV above the static one.
vramp_e ramp_e 0 pwl(0 {vmid} {t_reset} {vmid} {t_reset+0.1u} {low-lag*order} {t_ramp} {low-lag*order}
+ {t_climb} {high-lag*order} {t_top} {top-lag*order})
vramp_o ramp_o 0 pwl(0 {vmid} {t_reset} {vmid} {t_reset+0.1u} {low-lag*(1-order)} {t_ramp} {low-lag*(1-order)}
+ {t_climb} {high-lag*(1-order)} {t_top} {top-lag*(1-order)})
rramp_e ramp_e in_e 10k
rramp_o ramp_o in_o 10k

* CORE, CLIP AND LEVEL
xcore vdd 0 vbn en_b cmp_clk_int in_e0 in_e1 in_e2 out_e in_e in_e5 in_e6 in_e7
+ in_o0 in_o1 in_o2 out_o in_o in_o5 in_o6 in_o7 y_e y_o
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec core
xclip vdd 0 vbn en_b y_e y_o clip clip
xlevel vdd 0 vbn en_b y_e y_o vlevel level level
* controller input on the level line
xload_level level 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.control
let half = vtop / 2
set groups = ( even odd )
set order = 0

foreach group $groups
  if $order = 1
    alterparam order=1
    reset
  end
  save level smp_int smp_b az_int vref vlevel y_e y_o in_e in_o out_e out_o col_e col_o
  save xlevel.mir_e xlevel.tail_e xlevel.mir_o xlevel.tail_o
  tran 0.5n $&tstop 0 2n
  if $order = 0
    let y_lead = v(y_e)
    let y_behind = v(y_o)
    let out_lead = v(out_e)
    let col_lead = v(col_e)
    let in_lead = v(in_e)
    let vds_lead = v(xlevel.mir_e) - v(xlevel.tail_e)
  else
    let y_lead = v(y_o)
    let y_behind = v(y_e)
    let out_lead = v(out_o)
    let col_lead = v(col_o)
    let in_lead = v(in_o)
    let vds_lead = v(xlevel.mir_o) - v(xlevel.tail_o)
  end

* TRIP ON THE RAMP
  meas tran t_trip when v(level)=$&half rise=1 from=$&tramp to=$&tclimb
  meas tran in_trip find in_lead at=$&t_trip
  meas tran vref_trip find v(vref) at=$&t_trip
  meas tran vlevel_trip find v(vlevel) at=$&t_trip
  let trip = in_trip - vref_trip
  let vt = vlevel_trip - vref_trip
  meas tran behind_trip find y_behind at=$&t_trip

* KICK
* y_e - y_o drifts by a few mV/us on the ramp as the winner-take-alls' offsets
* move with the level, so the kick is taken against the straight line through
* its values 0.1 us before and 0.3 us after the trip.
  let split = y_lead - y_behind
  let t_before = t_trip - 100n
  let t_after = t_trip + 300n
  meas tran split_before find split at=$&t_before
  meas tran split_after find split at=$&t_after
  let trend = split_before + (split_after - split_before) * (time - t_before) / (t_after - t_before)
  let kick = abs(split - trend)
  meas tran kick_max max kick from=$&t_before to=$&t_after

* INPUT DEVICE AT THE TOP OF THE RAMP
  let t_check = ttop - 10n
  meas tran vds_top find vds_lead at=$&t_check
  meas tran y_top find y_lead at=$&t_check
  meas tran vlevel_top find v(vlevel) at=$&t_check

* STOP DELAY
* The column-referred crossing is where vref + (col_reset - col) reaches vref
* + trip, col_reset being the column when az opens. Both sampling gates are
* off once smp has fallen and smp_b has risen through half the supply.
  meas tran t_open when v(az_int)=$&half fall=1
  meas tran col_reset find col_lead at=$&t_open
  let col_left = col_lead - col_reset + trip
  meas tran t_cross when col_left=0 fall=1 from=$&tarm to=$&tdisarm
  meas tran t_level when v(level)=$&half rise=1 from=$&tarm to=$&tdisarm
  let y_left = y_lead - v(vlevel)
  meas tran t_y when y_left=0 rise=1 from=$&tarm to=$&tdisarm
  meas tran behind_level find y_behind at=$&t_level
  meas tran vlevel_level find v(vlevel) at=$&t_level
  meas tran t_smp when v(smp_int)=$&half fall=1 from=$&tarm to=$&tdisarm
  meas tran t_smp_b when v(smp_b)=$&half rise=1 from=$&tarm to=$&tdisarm
  let t_off = t_smp
  if t_smp_b > t_off
    let t_off = t_smp_b
  end
  let t_slope = t_cross - 20n
  meas tran out_slope find out_lead at=$&t_slope
  meas tran out_cross find out_lead at=$&t_cross
  let t_held = t_off + 200n
  meas tran out_held find out_lead at=$&t_held
  meas tran vref_held find v(vref) at=$&t_held

* SLEEP
  meas tran level_asleep find v(level) at=$&tasleep

  let alone = (behind_trip lt vlevel_trip) * (behind_level lt vlevel_level)
  set alone_$group = "$&alone"
  set trip_$group = "$&trip"
  set vt_$group = "$&vt"
  set kick_$group = "$&kick_max"
  set vds_$group = "$&vds_top"
  set over_$group = "$&y_top"
  set vlevel_top_$group = "$&vlevel_top"
  set off_$group = "$&t_off"
  set cross_$group = "$&t_cross"
  set level_$group = "$&t_level"
  set y_$group = "$&t_y"
  set slope_$group = "$&out_slope"
  set out_cross_$group = "$&out_cross"
  set held_$group = "$&out_held"
  set vref_held_$group = "$&vref_held"
  set asleep_$group = "$&level_asleep"
  set order = 1
end

* FIGURES
* Only the leading group may have raised level, in the exposure and on the
* ramp; if the lagging one was at vlevel too, no figure is given.
let alone = $alone_even * $alone_odd
if alone > 0
  let trip_even = $trip_even
  let trip_odd = $trip_odd
  let trip_above_vref_v = min(trip_even, trip_odd)
  let trip_high_v = max(trip_even, trip_odd)
  let threshold_v = min($vt_even, $vt_odd)
  let delay_even_ns = ($off_even - $cross_even) * 1e9
  let delay_odd_ns = ($off_odd - $cross_odd) * 1e9
  let delay_ns = max(delay_even_ns, delay_odd_ns)
  let level_even_ns = ($level_even - $cross_even) * 1e9
  let level_odd_ns = ($level_odd - $cross_odd) * 1e9
  let level_ns = max(level_even_ns, level_odd_ns)
  let cell_ns = max(($off_even - $y_even) * 1e9, ($off_odd - $y_odd) * 1e9)
  let rate_even = ($out_cross_even - $slope_even) / 20e-3
  let rate_odd = ($out_cross_odd - $slope_odd) / 20e-3
  let rate_v_per_us = max(rate_even, rate_odd)
  let held_peak_v = max($held_even - $vref_held_even, $held_odd - $vref_held_odd)
  let kick_mv = max($kick_even, $kick_odd) * 1000
  let input_vds_mv = min($vds_even, $vds_odd) * 1000
  let input_y_over_vlevel_mv = min($over_even - $vlevel_top_even, $over_odd - $vlevel_top_odd) * 1000
  let level_asleep_v = max($asleep_even, $asleep_odd)
else
  echo the lagging group reached vlevel before level rose
end
print trip_even trip_odd trip_above_vref_v trip_high_v threshold_v
print delay_even_ns delay_odd_ns delay_ns level_ns cell_ns rate_v_per_us held_peak_v
print kick_mv input_vds_mv input_y_over_vlevel_mv level_asleep_v
.endc
.end
