One fix of the spot locator slice with its controller
.param vdd=1.8 spot=3.7 gain=1 fast=0 auto=0 light_off=1
.include ../spice/slice.spice
.include ../spice/core.spice
.include lib/photodiode.spice

.include lib/fix_circuit.spice
.include lib/fix_body.spice
