* Parts of the stand-in slices for the fix tests. Inside a stand-in slice they give
* the nodes that the diagnostic measures read: y_e 1.100 V and y_o 1.150 V (50 mV
* apart), col0 at 1.0 V, and CDS outputs at 1.0 V but for one peak (pixel 5 at
* 1.25 V, or pixel 12 at 1.30 V).
.subckt stand_in_levels vss y_e y_o col0
vy_e y_e vss 1.1
vy_o y_o vss 1.15
vcol col0 vss 1.0
.ends stand_in_levels

.subckt outs_peak5 vss o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15
vflat flat vss 1.0
vpeak o5 vss 1.25
r0 o0 flat 1
r1 o1 flat 1
r2 o2 flat 1
r3 o3 flat 1
r4 o4 flat 1
r6 o6 flat 1
r7 o7 flat 1
r8 o8 flat 1
r9 o9 flat 1
r10 o10 flat 1
r11 o11 flat 1
r12 o12 flat 1
r13 o13 flat 1
r14 o14 flat 1
r15 o15 flat 1
.ends outs_peak5

.subckt outs_peak12 vss o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15
vflat flat vss 1.0
vpeak o12 vss 1.30
r0 o0 flat 1
r1 o1 flat 1
r2 o2 flat 1
r3 o3 flat 1
r4 o4 flat 1
r5 o5 flat 1
r6 o6 flat 1
r7 o7 flat 1
r8 o8 flat 1
r9 o9 flat 1
r10 o10 flat 1
r11 o11 flat 1
r13 o13 flat 1
r14 o14 flat 1
r15 o15 flat 1
.ends outs_peak12
