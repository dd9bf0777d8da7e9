Fixed pattern of the slice under uniform light
.param vdd=1.8
.include ../spice/slice.spice
.include ../spice/core.spice
.include lib/photodiode.spice

* SUPPLY
vsupply vdd 0 {vdd}

* UNIFORM LIGHT
* every pixel sees the spot's peak, the nominal 0.4 V swing at tt
xpd0 pd0 0 photodiode pixel=0 spot=0
xpd1 pd1 0 photodiode pixel=1 spot=1
xpd2 pd2 0 photodiode pixel=2 spot=2
xpd3 pd3 0 photodiode pixel=3 spot=3
xpd4 pd4 0 photodiode pixel=4 spot=4
xpd5 pd5 0 photodiode pixel=5 spot=5
xpd6 pd6 0 photodiode pixel=6 spot=6
xpd7 pd7 0 photodiode pixel=7 spot=7
xpd8 pd8 0 photodiode pixel=8 spot=8
xpd9 pd9 0 photodiode pixel=9 spot=9
xpd10 pd10 0 photodiode pixel=10 spot=10
xpd11 pd11 0 photodiode pixel=11 spot=11
xpd12 pd12 0 photodiode pixel=12 spot=12
xpd13 pd13 0 photodiode pixel=13 spot=13
xpd14 pd14 0 photodiode pixel=14 spot=14
xpd15 pd15 0 photodiode pixel=15 spot=15

* SLICE
xslice vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ en rst sel smp az cmp_clk arm
+ win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7
+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7
+ dec clip level slice

* RESET LEAKAGE
* two pixels held in exposure with pd forced 0.1 V and 0.4 V below vdd;
* the sources read what the reset pfet and the junctions take from pd
vleak1 pd_leak1 0 {vdd-0.1}
vleak4 pd_leak4 0 {vdd-0.4}
xleak1 vdd 0 pd_leak1 vdd 0 0 pixel
xleak4 vdd 0 pd_leak4 vdd 0 0 pixel

* CONTROL LINES
* the fix sequence from power-down release at 0.5 us: reset ends at 3.0 us,
* autozero at 3.2 us and the exposure at 13.0 us; 2 ns edges through 1 kOhm
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vrst rst_s 0 pwl(0 {vdd} 3.0u {vdd} 3.002u 0)
vsel sel_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vsmp smp_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 13.0u {vdd} 13.002u 0)
vaz az_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 3.2u {vdd} 3.202u 0)
vclk clk_s 0 0
varm arm_s 0 0
ren en_s en 1k
rrst rst_s rst 1k
rsel sel_s sel 1k
rsmp smp_s smp 1k
raz az_s az 1k
rclk clk_s cmp_clk 1k
rarm arm_s arm 1k


* RUN
.control
save xslice.xpixel0.sf xslice.col0 i(vleak1) i(vleak4) xslice.out0 xslice.out1 xslice.out2 xslice.out3 xslice.out4 xslice.out5 xslice.out6 xslice.out7 xslice.out8 xslice.out9 xslice.out10 xslice.out11 xslice.out12 xslice.out13 xslice.out14 xslice.out15 xslice.vref
tran 2n 14u 0 10n
meas tran vref_az find v(xslice.vref) at=3.19u
meas tran sel_sf find v(xslice.xpixel0.sf) at=2.99u
meas tran sel_col find v(xslice.col0) at=2.99u
meas tran leak1 avg i(vleak1) from=12u to=13u
meas tran leak4 avg i(vleak4) from=12u to=13u
meas tran az0 find v(xslice.out0) at=3.19u
meas tran az1 find v(xslice.out1) at=3.19u
meas tran az2 find v(xslice.out2) at=3.19u
meas tran az3 find v(xslice.out3) at=3.19u
meas tran az4 find v(xslice.out4) at=3.19u
meas tran az5 find v(xslice.out5) at=3.19u
meas tran az6 find v(xslice.out6) at=3.19u
meas tran az7 find v(xslice.out7) at=3.19u
meas tran az8 find v(xslice.out8) at=3.19u
meas tran az9 find v(xslice.out9) at=3.19u
meas tran az10 find v(xslice.out10) at=3.19u
meas tran az11 find v(xslice.out11) at=3.19u
meas tran az12 find v(xslice.out12) at=3.19u
meas tran az13 find v(xslice.out13) at=3.19u
meas tran az14 find v(xslice.out14) at=3.19u
meas tran az15 find v(xslice.out15) at=3.19u
meas tran out0 find v(xslice.out0) at=13.9u
meas tran out1 find v(xslice.out1) at=13.9u
meas tran out2 find v(xslice.out2) at=13.9u
meas tran out3 find v(xslice.out3) at=13.9u
meas tran out4 find v(xslice.out4) at=13.9u
meas tran out5 find v(xslice.out5) at=13.9u
meas tran out6 find v(xslice.out6) at=13.9u
meas tran out7 find v(xslice.out7) at=13.9u
meas tran out8 find v(xslice.out8) at=13.9u
meas tran out9 find v(xslice.out9) at=13.9u
meas tran out10 find v(xslice.out10) at=13.9u
meas tran out11 find v(xslice.out11) at=13.9u
meas tran out12 find v(xslice.out12) at=13.9u
meas tran out13 find v(xslice.out13) at=13.9u
meas tran out14 find v(xslice.out14) at=13.9u
meas tran out15 find v(xslice.out15) at=13.9u
let outs = vector(16)
let outs[0] = out0
let outs[1] = out1
let outs[2] = out2
let outs[3] = out3
let outs[4] = out4
let outs[5] = out5
let outs[6] = out6
let outs[7] = out7
let outs[8] = out8
let outs[9] = out9
let outs[10] = out10
let outs[11] = out11
let outs[12] = out12
let outs[13] = out13
let outs[14] = out14
let outs[15] = out15
let az_offsets = vector(16)
let az_offsets[0] = az0 - vref_az
let az_offsets[1] = az1 - vref_az
let az_offsets[2] = az2 - vref_az
let az_offsets[3] = az3 - vref_az
let az_offsets[4] = az4 - vref_az
let az_offsets[5] = az5 - vref_az
let az_offsets[6] = az6 - vref_az
let az_offsets[7] = az7 - vref_az
let az_offsets[8] = az8 - vref_az
let az_offsets[9] = az9 - vref_az
let az_offsets[10] = az10 - vref_az
let az_offsets[11] = az11 - vref_az
let az_offsets[12] = az12 - vref_az
let az_offsets[13] = az13 - vref_az
let az_offsets[14] = az14 - vref_az
let az_offsets[15] = az15 - vref_az
let az_offset_mv = 1e3 * sqrt(mean(az_offsets * az_offsets))
let signal_mv = 1e3 * (mean(outs) - vref_az)
let fpn_mv = 1e3 * sqrt(mean((outs - mean(outs)) * (outs - mean(outs))))
let sel_vds_mv = (sel_sf - sel_col) * 1e3
let reset_leak_pa_01 = leak1 * 1e12
let reset_leak_pa_04 = leak4 * 1e12
print sel_vds_mv reset_leak_pa_01 reset_leak_pa_04
print az_offset_mv signal_mv
* an exposure that moved the outputs by less than 100 mV shows no fixed pattern,
* so fpn_mv is then left unprinted and the row fails
if signal_mv lt 100
  echo "no exposure: the outputs moved by $&signal_mv mV"
else
  print fpn_mv
end
.endc
