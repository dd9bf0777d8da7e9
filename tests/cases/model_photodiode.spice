* Stand-in photodiode for the model's block runs: 100 fF, 4 nA at the peak per
* unit light and 50 pA dark, so pd falls 0.04 V/us per unit light and 0.5 mV/us
* in the dark, rolling off at ground as the bench model does.
.subckt photodiode pd vss pixel=0 spot=7.5 gain=1
cjunction pd vss 100f
blight pd vss i = {(gain * 4n * exp(-(pixel - spot) * (pixel - spot) / 2) + 50p) * (1 - exp(-v(pd, vss) / 0.03))}
.ends photodiode
