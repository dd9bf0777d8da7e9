wake-up of the bias lines from power-down
.param vdd=1.8
.csparam vsupply={vdd}

* Trapezoidal integration with a 5 ns tmax drifts the long-channel currents
* by a few percent over microseconds, gear holds them.
.option method=gear

* SUPPLY AND CONTROLLER LINES
vsup vdd 0 {vdd}
ven s_en 0 pwl(0 0 1u 0 1.002u {vdd})
vrst s_rst 0 {vdd}
vsel s_sel 0 pwl(0 0 1u 0 1.002u {vdd})
vsmp s_smp 0 pwl(0 0 1u 0 1.002u {vdd})
vaz s_az 0 pwl(0 0 1u 0 1.002u {vdd})
vclk s_clk 0 0
varm s_arm 0 0
rin_en s_en en_in 1k
rin_rst s_rst rst_in 1k
rin_sel s_sel sel_in 1k
rin_smp s_smp smp_in 1k
rin_az s_az az_in 1k
rin_clk s_clk clk_in 1k
rin_arm s_arm arm_in 1k

* CELLS
xdrv vdd 0 en_in rst_in sel_in smp_in az_in clk_in arm_in 0 en en_b rst_b sel smp smp_b az az_b cmp_clk drivers
xbias vdd 0 en en_b vbn vref vlevel bias

* CONTROL LINE LOADS
* consumer gate estimates
xload_en_b en_b 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xload_rst_b rst_b 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
xload_sel sel 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload_smp smp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload_smp_b smp_b 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload_az az 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xload_az_b az_b 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xload_clk cmp_clk 0 sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1 m=1

* BIAS LINE REPLICAS AND LOADS
* the core diode copy reads I_REF
vd_ref d_ref 0 0.65
vm_ref d_ref dm_ref 0
xrep_ref dm_ref xbias.ng 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vbn unit sink, and the other 111 W-units of nfet gates at L=2. The netlists
* hold 112 units on vbn, counting W x L / 2 um2 of each gate on it: 16 CDS
* stages of 4, two winner-take-alls of 16, clip 10 and level 6.
vd_n d_n 0 0.5
vm_n d_n dm_n 0
xrep_n dm_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_vbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=111 L=2 ad=32.19 as=32.19 pd=222.58 ps=222.58

* 16 x 100 fF plates and 16 OTA gates
xload_vref vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* ZERO-CURRENT STATE
.ic v(xbias.pg)={vdd} v(xbias.ng)=0 v(xbias.nr)=0 v(xbias.su)={vdd} v(xbias.sx)=0
.ic v(vbn)=0 v(vref)=0 v(vlevel)=0 v(xbias.dtop)=0

.save v(en) v(vref) v(vlevel) i(vm_ref) i(vm_n)

.control
tran 1n 7u 0 5n uic

* RELEASE AND FINAL VALUES
let half = vsupply/2
let trel = 0
meas tran trel when v(en)=half rise=1
let iref = i(vm_ref)
let iunit_n = i(vm_n)
let vline = v(vref)
let vtap = v(vlevel)
* kept in the run folder for the datasheet's wake-up plot
wrdata wake_lines.txt iref iunit_n vline
meas tran iref_end find iref at=6.99u
meas tran iunit_n_end find iunit_n at=6.99u
meas tran vref_end find vline at=6.99u
meas tran vlevel_end find vtap at=6.99u

* SETTLING TO 2 PERCENT
* Each error starts positive from the zero state and ends negative, and a
* measure that fails keeps its 7 us sentinel and fails the row.
let band_ref = abs(iref - iref_end) - 0.02*abs(iref_end)
let band_n = abs(iunit_n - iunit_n_end) - 0.02*abs(iunit_n_end)
let band_vref = abs(vline - vref_end) - 0.02*abs(vref_end)
let band_vlevel = abs(vtap - vlevel_end) - 0.02*abs(vlevel_end)
let t_ref = 7u
let t_n = 7u
let t_vref = 7u
let t_vlevel = 7u
meas tran t_ref when band_ref=0 cross=last
meas tran t_n when band_n=0 cross=last
meas tran t_vref when band_vref=0 cross=last
meas tran t_vlevel when band_vlevel=0 cross=last
let t_last = t_ref
if t_n > t_last
  let t_last = t_n
end
if t_vref > t_last
  let t_last = t_vref
end
if t_vlevel > t_last
  let t_last = t_vlevel
end
let settle_us = (t_last - trel)*1e6

* REFERENCE CURRENT 2 US AFTER RELEASE
let t_check = trel + 2u
let iref_check = 0
meas tran iref_check find iref at=$&t_check
let iref_ua = iref_check*1e6

* SETTLED LINES
let line_ua = vector(2)
let line_ua[0] = iref_end*1e6
let line_ua[1] = iunit_n_end*1e6
let line_us = vector(4)
let line_us[0] = (t_ref - trel)*1e6
let line_us[1] = (t_n - trel)*1e6
let line_us[2] = (t_vref - trel)*1e6
let line_us[3] = (t_vlevel - trel)*1e6
echo settled I_REF and vbn unit in uA: $&line_ua, vref and vlevel in V: $&vref_end $&vlevel_end
echo settling of I_REF, vbn unit, vref and vlevel in us: $&line_us
print settle_us iref_ua
.endc
.end
