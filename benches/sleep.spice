Sleep current of the slice after a fix, dark
.param vdd=1.8 spot=7.3 gain=0 fast=0 auto=0 light_off=15u
.include ../spice/slice.spice
.include ../spice/core.spice
.include lib/photodiode.spice

.include lib/fix_circuit.spice

* RUN
* One fix in the fixed mode, valid at about 14.4 us, and the spot dark from
* light_off on. The controller then holds the slice asleep with its clock
* still running. The current is averaged 15 to 20 us after valid, and each
* block's share is read in its supply strap. valid later than light_off fails
* the run, since the sleep would not be dark.
.csparam tlight={light_off}
.control
save valid i(vsupply)
save @r.xslice.rstrap_pixels[i] @r.xslice.rstrap_cds[i] @r.xslice.rstrap_core[i] @r.xslice.rstrap_clip[i]
save @r.xslice.rstrap_level[i] @r.xslice.rstrap_bias[i] @r.xslice.rstrap_drivers[i]
tran 1n 36u 0 10n
meas tran t_valid when v(valid)=0.9 rise=1 to=$&tlight
let t_from = t_valid + 15u
let t_to = t_valid + 20u
let strap_pixels = @r.xslice.rstrap_pixels[i]
let strap_cds = @r.xslice.rstrap_cds[i]
let strap_core = @r.xslice.rstrap_core[i]
let strap_clip = @r.xslice.rstrap_clip[i]
let strap_level = @r.xslice.rstrap_level[i]
let strap_bias = @r.xslice.rstrap_bias[i]
let strap_drivers = @r.xslice.rstrap_drivers[i]
meas tran total avg i(vsupply) from=$&t_from to=$&t_to
meas tran pixels avg strap_pixels from=$&t_from to=$&t_to
meas tran cds avg strap_cds from=$&t_from to=$&t_to
meas tran core avg strap_core from=$&t_from to=$&t_to
meas tran clip avg strap_clip from=$&t_from to=$&t_to
meas tran level avg strap_level from=$&t_from to=$&t_to
meas tran bias avg strap_bias from=$&t_from to=$&t_to
meas tran drivers avg strap_drivers from=$&t_from to=$&t_to
let i_sleep_ua = -total * 1e6
let pixels_ua = pixels * 1e6
let cds_ua = cds * 1e6
let core_ua = core * 1e6
let clip_ua = clip * 1e6
let level_ua = level * 1e6
let bias_ua = bias * 1e6
let drivers_ua = drivers * 1e6
print i_sleep_ua pixels_ua cds_ua core_ua clip_ua level_ua bias_ua drivers_ua
.endc
