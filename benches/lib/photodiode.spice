.subckt photodiode pd vss pixel=0 spot=7.5 gain=1 light_off=1
* pixel and spot are positions in pixels; gain scales the light (2 for the fast exposure)
* and the spot goes dark at light_off, in seconds

* JUNCTION
* 10 x 10 um n+ in p-well, 84 fF at 1.6 V reverse (tt)
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* LIGHT AND DARK CURRENT
* The peak photocurrent is the same at every corner, so the swing follows each
* corner's junction: 3.44 nA gives 0.400 V in 10 us on pd at tt, pixel included.
* Sigma 1.0 pixel, sampled at the pixel centre. Dark current 10 fA at 27 C,
* doubling every 8 C; the kit junction adds its own reverse current on top,
* about 75 pA at 85 C.
* Under strong light pd runs down to ground, where a junction's forward current
* takes the photocurrent over. The kit junction's capacitance stops ngspice at
* 0.1 V of forward bias, so the light current rolls off within 0.1 V of ground
* instead, and pd settles at ground. Above 0.4 V the roll-off is under 1e-5.
blight pd vss i = {(gain * 3.44n * exp(-(pixel - spot) * (pixel - spot) / 2) * (time < light_off ? 1 : 0) + 10f * pow(2, (temper - 27) / 8))
+ * (1 - exp(-v(pd, vss) / 0.03))}

.ends photodiode
