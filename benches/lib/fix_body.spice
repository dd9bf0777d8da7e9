* RUN
* The run stops about 80 ns after valid rises. 48 us holds the longest fix,
* an automatic exposure that reaches its 400-clock limit. A 10 ns largest step
* is enough for the 44 mV or more that the comparator sees at these positions;
* 15 mV decisions are the decide bench's, which steps at 0.5 ns.
.control
save vdd en valid valid_late error bright n0 n1 n2 n3 n4 spot_value i(vsupply)
save expo0 expo1 expo2 expo3 expo4 expo5 expo6 expo7 expo8
save win_e0 win_o0 win_e1 win_o1 win_e2 win_o2 win_e3 win_o3 win_e4 win_o4 win_e5 win_o5 win_e6 win_o6 win_e7 win_o7 xslice.y_e xslice.y_o xslice.col0 xslice.out0 xslice.out1 xslice.out2 xslice.out3 xslice.out4 xslice.out5 xslice.out6 xslice.out7 xslice.out8 xslice.out9 xslice.out10 xslice.out11 xslice.out12 xslice.out13 xslice.out14 xslice.out15
stop when v(valid_late) > 0.9
tran 1n 48u 0 10n
meas tran t_en when v(en)=0.9 rise=1
meas tran t_valid when v(valid)=0.9 rise=1
meas tran charge integ i(vsupply) from=$&t_en to=$&t_valid
meas tran supply avg v(vdd) from=$&t_en to=$&t_valid
meas tran spot find v(spot_value) at=1u
let t_read = t_valid + 50n
meas tran bit0 find v(n0) at=$&t_read
meas tran bit1 find v(n1) at=$&t_read
meas tran bit2 find v(n2) at=$&t_read
meas tran bit3 find v(n3) at=$&t_read
meas tran bit4 find v(n4) at=$&t_read
meas tran flag find v(error) at=$&t_read
meas tran clipped find v(bright) at=$&t_read
meas tran expo_bit0 find v(expo0) at=$&t_read
meas tran expo_bit1 find v(expo1) at=$&t_read
meas tran expo_bit2 find v(expo2) at=$&t_read
meas tran expo_bit3 find v(expo3) at=$&t_read
meas tran expo_bit4 find v(expo4) at=$&t_read
meas tran expo_bit5 find v(expo5) at=$&t_read
meas tran expo_bit6 find v(expo6) at=$&t_read
meas tran expo_bit7 find v(expo7) at=$&t_read
meas tran expo_bit8 find v(expo8) at=$&t_read
let half = supply / 2
let n_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let expo_low = (expo_bit0 gt half) + 2 * (expo_bit1 gt half) + 4 * (expo_bit2 gt half) + 8 * (expo_bit3 gt half)
let expo_high = 16 * (expo_bit4 gt half) + 32 * (expo_bit5 gt half) + 64 * (expo_bit6 gt half) + 128 * (expo_bit7 gt half)
let expo = expo_low + expo_high + 256 * (expo_bit8 gt half)
let ideal_bin = floor(2 * spot)
let bin_error = abs(n_code - ideal_bin)
let error_flag = flag gt half
let bright_flag = clipped gt half
let silent_miss = (bin_error gt 1) * (1 - error_flag)
* off the ideal bin without both error and bright
let bright_miss = (bin_error gt 0) * (1 - error_flag * bright_flag)
let t_fix_us = (t_valid - t_en) * 1e6
let p_active_mw = -charge * supply / (t_valid - t_en) * 1e3
print n_code ideal_bin error_flag bright_flag bin_error silent_miss bright_miss expo t_fix_us p_active_mw

* LEVELS AT THE END OF HOLD AND OF RESET
* the winner-take-alls have settled 0.35 us before valid; reset ends 2.5 us after en
let t_hold = t_valid - 350n
let t_reset = t_en + 2.45u
meas tran y_even find v(xslice.y_e) at=$&t_hold
meas tran y_odd find v(xslice.y_o) at=$&t_hold
meas tran col_reset find v(xslice.col0) at=$&t_reset
meas tran line_e0 find v(win_e0) at=$&t_hold
meas tran line_e1 find v(win_e1) at=$&t_hold
meas tran line_e2 find v(win_e2) at=$&t_hold
meas tran line_e3 find v(win_e3) at=$&t_hold
meas tran line_e4 find v(win_e4) at=$&t_hold
meas tran line_e5 find v(win_e5) at=$&t_hold
meas tran line_e6 find v(win_e6) at=$&t_hold
meas tran line_e7 find v(win_e7) at=$&t_hold
meas tran line_o0 find v(win_o0) at=$&t_hold
meas tran line_o1 find v(win_o1) at=$&t_hold
meas tran line_o2 find v(win_o2) at=$&t_hold
meas tran line_o3 find v(win_o3) at=$&t_hold
meas tran line_o4 find v(win_o4) at=$&t_hold
meas tran line_o5 find v(win_o5) at=$&t_hold
meas tran line_o6 find v(win_o6) at=$&t_hold
meas tran line_o7 find v(win_o7) at=$&t_hold
meas tran cds0 find v(xslice.out0) at=$&t_hold
meas tran cds1 find v(xslice.out1) at=$&t_hold
meas tran cds2 find v(xslice.out2) at=$&t_hold
meas tran cds3 find v(xslice.out3) at=$&t_hold
meas tran cds4 find v(xslice.out4) at=$&t_hold
meas tran cds5 find v(xslice.out5) at=$&t_hold
meas tran cds6 find v(xslice.out6) at=$&t_hold
meas tran cds7 find v(xslice.out7) at=$&t_hold
meas tran cds8 find v(xslice.out8) at=$&t_hold
meas tran cds9 find v(xslice.out9) at=$&t_hold
meas tran cds10 find v(xslice.out10) at=$&t_hold
meas tran cds11 find v(xslice.out11) at=$&t_hold
meas tran cds12 find v(xslice.out12) at=$&t_hold
meas tran cds13 find v(xslice.out13) at=$&t_hold
meas tran cds14 find v(xslice.out14) at=$&t_hold
meas tran cds15 find v(xslice.out15) at=$&t_hold
let lines_e = vector(8)
let lines_o = vector(8)
let lines_e[0] = line_e0
let lines_o[0] = line_o0
let lines_e[1] = line_e1
let lines_o[1] = line_o1
let lines_e[2] = line_e2
let lines_o[2] = line_o2
let lines_e[3] = line_e3
let lines_o[3] = line_o3
let lines_e[4] = line_e4
let lines_o[4] = line_o4
let lines_e[5] = line_e5
let lines_o[5] = line_o5
let lines_e[6] = line_e6
let lines_o[6] = line_o6
let lines_e[7] = line_e7
let lines_o[7] = line_o7
let outs = vector(16)
let outs[0] = cds0
let outs[1] = cds1
let outs[2] = cds2
let outs[3] = cds3
let outs[4] = cds4
let outs[5] = cds5
let outs[6] = cds6
let outs[7] = cds7
let outs[8] = cds8
let outs[9] = cds9
let outs[10] = cds10
let outs[11] = cds11
let outs[12] = cds12
let outs[13] = cds13
let outs[14] = cds14
let outs[15] = cds15
let hot_even = 8 * mean(lines_e gt half)
let hot_odd = 8 * mean(lines_o gt half)
let y_diff_mv = (y_odd - y_even) * 1e3
let cds_peak = vecmax(outs)
print hot_even hot_odd y_diff_mv cds_peak
.endc

