* Stand-in bias for the wake measures: the reference starts 2.5 us after release, so it reads zero at 2 us.
* Power-down is released at 1 us; each line steps to its final level at the time given.
.subckt bias vdd vss en en_b vbn vref vlevel
vng ng vss pwl(0 0 3.5u 0 3.501u 0.7)
vvbn vbn vss pwl(0 0 1.6u 0 1.601u 0.69)
vvlevel vlevel vss pwl(0 0 1.8u 0 1.801u 1.15)
vvref vref vss pwl(0 0 2.2u 0 2.201u 0.9)
* nodes that the bench starts from zero
rpg pg vss 1meg
rnr nr vss 1meg
rsu su vss 1meg
rsx sx vss 1meg
rdtop dtop vss 1meg
.ends bias
.subckt drivers vdd vss en_in rst_in sel_in smp_in az_in clk_in arm_in level en en_b rst_b sel smp smp_b az az_b cmp_clk
ren en_in en 1
rsel sel_in sel 1
rsmp smp_in smp 1
raz az_in az 1
rclk clk_in cmp_clk 1
rrst rst_in rst_b 1
ren_b en_b vss 1meg
rsmp_b smp_b vss 1meg
raz_b az_b vss 1meg
.ends drivers
