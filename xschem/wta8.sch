v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHANNEL 0} -180 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} -30 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 170 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 350 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 610 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 870 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 350 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 140 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 610 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 870 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} -10 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 350 808 0 0 0.2 0.2 {}
T {CHANNEL 1} 920 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 1070 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 1270 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 1450 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 1710 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 1970 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 1450 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 1240 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 1710 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 1970 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 1090 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 1450 808 0 0 0.2 0.2 {}
T {CHANNEL 2} 2020 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 2170 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 2370 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 2550 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 2810 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 3070 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 2550 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 2340 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 2810 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 3070 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 2190 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 2550 808 0 0 0.2 0.2 {}
T {CHANNEL 3} 3120 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 3270 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 3470 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 3650 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 3910 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 4170 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 3650 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 3440 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 3910 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 4170 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 3290 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 3650 808 0 0 0.2 0.2 {}
T {CHANNEL 4} 4220 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 4370 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 4570 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 4750 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 5010 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 5270 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 4750 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 4540 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 5010 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 5270 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 4390 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 4750 808 0 0 0.2 0.2 {}
T {CHANNEL 5} 5320 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 5470 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 5670 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 5850 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 6110 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 6370 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 5850 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 5640 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 6110 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 6370 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 5490 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 5850 808 0 0 0.2 0.2 {}
T {CHANNEL 6} 6420 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 6570 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 6770 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 6950 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 7210 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 7470 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 6950 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 6740 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 7210 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 7470 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 6590 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 6950 808 0 0 0.2 0.2 {}
T {CHANNEL 7} 7520 -60 0 0 0.4 0.4 {}
T {lvt: M_A stays out of
triode, L=4 for matching} 7670 148 0 1 0.2 0.2 {}
T {1:1 copy of the branch
current into y} 7870 148 0 0 0.2 0.2 {}
T {W=3, 3/4 of M_B: sets
the 1.33 I_U threshold} 8050 248 0 0 0.2 0.2 {}
T {hvt, L=1: W=0.42 L=0.5
fails the ss model} 8310 248 0 0 0.2 0.2 {}
T {hvt, 2x W: balanced
edges, low leakage} 8570 248 0 0 0.2 0.2 {}
T {1 I_U threshold sink,
W=1 like the tail units} 8050 408 0 0 0.2 0.2 {}
T {minimum: holds sense
low in sleep} 7840 408 0 1 0.2 0.2 {}
T {L=1: low leakage,
matches M_INVP} 8310 408 0 0 0.2 0.2 {}
T {minimum: drives win
to the controller} 8570 408 0 0 0.2 0.2 {}
T {lvt, weak inversion,
64 um2 in 4 fingers: offset under 2 mV} 7690 608 0 0 0.2 0.2 {}
T {W=1 unit like M_REF:
no narrow-width drift} 8050 808 0 0 0.2 0.2 {}
T {SHARED TAIL} -180 720 0 0 0.3 0.3 {}
T {FEEDBACK AND OUTPUT} 8780 420 0 0 0.4 0.4 {}
T {copy of M_A: y equals
the winning input} 8930 608 0 0 0.2 0.2 {}
T {0.2 pF: phase margin,
absorbs comparator kick} 9215 660 0 0 0.2 0.2 {}
T {minimum: pulls y low
in sleep} 9430 648 0 0 0.2 0.2 {}
N -600 0 -20 0 {lab=vdd}
N -600 900 340 900 {lab=vss}
N -20 0 160 0 {lab=vdd}
N 160 0 340 0 {lab=vdd}
N 340 0 600 0 {lab=vdd}
N 600 0 860 0 {lab=vdd}
N 860 0 1080 0 {lab=vdd}
N -20 0 -20 90 {lab=vdd}
N -20 90 -20 120 {lab=vdd}
N 160 0 160 90 {lab=vdd}
N 160 90 160 120 {lab=vdd}
N 340 0 340 190 {lab=vdd}
N 340 190 340 220 {lab=vdd}
N 600 0 600 190 {lab=vdd}
N 600 190 600 220 {lab=vdd}
N 860 0 860 190 {lab=vdd}
N 860 190 860 220 {lab=vdd}
N 20 120 70 120 {lab=a0}
N 70 120 120 120 {lab=a0}
N 70 120 70 180 {lab=a0}
N -20 180 70 180 {lab=a0}
N -20 150 -20 180 {lab=a0}
N -20 180 -20 220 {lab=a0}
N -20 220 -20 550 {lab=a0}
N -20 220 300 220 {lab=a0}
N 160 150 160 170 {lab=y}
N 340 250 340 280 {lab=sense0}
N 340 280 340 300 {lab=sense0}
N 340 300 340 350 {lab=sense0}
N 150 280 340 280 {lab=sense0}
N 150 280 150 350 {lab=sense0}
N 340 300 560 300 {lab=sense0}
N 560 220 560 300 {lab=sense0}
N 560 300 560 380 {lab=sense0}
N 340 380 340 410 {lab=vss}
N 340 410 340 460 {lab=vss}
N 150 380 150 410 {lab=vss}
N 150 410 150 460 {lab=vss}
N 600 250 600 300 {lab=sense_b0}
N 600 300 600 350 {lab=sense_b0}
N 600 300 820 300 {lab=sense_b0}
N 820 220 820 300 {lab=sense_b0}
N 820 300 820 380 {lab=sense_b0}
N 600 380 600 410 {lab=vss}
N 600 410 600 460 {lab=vss}
N 860 250 860 300 {lab=win0}
N 860 300 860 350 {lab=win0}
N 860 300 900 300 {lab=win0}
N 860 380 860 410 {lab=vss}
N 860 410 860 460 {lab=vss}
N 150 460 340 460 {lab=vss}
N 340 460 600 460 {lab=vss}
N 600 460 860 460 {lab=vss}
N 860 460 900 460 {lab=vss}
N -20 580 120 580 {lab=vss}
N -20 610 -20 680 {lab=tail}
N -20 680 340 680 {lab=tail}
N 340 680 1080 680 {lab=tail}
N 340 680 340 750 {lab=tail}
N 340 780 340 810 {lab=vss}
N 340 810 340 900 {lab=vss}
N 340 900 1440 900 {lab=vss}
N 1080 0 1260 0 {lab=vdd}
N 1260 0 1440 0 {lab=vdd}
N 1440 0 1700 0 {lab=vdd}
N 1700 0 1960 0 {lab=vdd}
N 1960 0 2180 0 {lab=vdd}
N 1080 0 1080 90 {lab=vdd}
N 1080 90 1080 120 {lab=vdd}
N 1260 0 1260 90 {lab=vdd}
N 1260 90 1260 120 {lab=vdd}
N 1440 0 1440 190 {lab=vdd}
N 1440 190 1440 220 {lab=vdd}
N 1700 0 1700 190 {lab=vdd}
N 1700 190 1700 220 {lab=vdd}
N 1960 0 1960 190 {lab=vdd}
N 1960 190 1960 220 {lab=vdd}
N 1120 120 1170 120 {lab=a1}
N 1170 120 1220 120 {lab=a1}
N 1170 120 1170 180 {lab=a1}
N 1080 180 1170 180 {lab=a1}
N 1080 150 1080 180 {lab=a1}
N 1080 180 1080 220 {lab=a1}
N 1080 220 1080 550 {lab=a1}
N 1080 220 1400 220 {lab=a1}
N 1260 150 1260 170 {lab=y}
N 1440 250 1440 280 {lab=sense1}
N 1440 280 1440 300 {lab=sense1}
N 1440 300 1440 350 {lab=sense1}
N 1250 280 1440 280 {lab=sense1}
N 1250 280 1250 350 {lab=sense1}
N 1440 300 1660 300 {lab=sense1}
N 1660 220 1660 300 {lab=sense1}
N 1660 300 1660 380 {lab=sense1}
N 1440 380 1440 410 {lab=vss}
N 1440 410 1440 460 {lab=vss}
N 1250 380 1250 410 {lab=vss}
N 1250 410 1250 460 {lab=vss}
N 1700 250 1700 300 {lab=sense_b1}
N 1700 300 1700 350 {lab=sense_b1}
N 1700 300 1920 300 {lab=sense_b1}
N 1920 220 1920 300 {lab=sense_b1}
N 1920 300 1920 380 {lab=sense_b1}
N 1700 380 1700 410 {lab=vss}
N 1700 410 1700 460 {lab=vss}
N 1960 250 1960 300 {lab=win1}
N 1960 300 1960 350 {lab=win1}
N 1960 300 2000 300 {lab=win1}
N 1960 380 1960 410 {lab=vss}
N 1960 410 1960 460 {lab=vss}
N 1250 460 1440 460 {lab=vss}
N 1440 460 1700 460 {lab=vss}
N 1700 460 1960 460 {lab=vss}
N 1960 460 2000 460 {lab=vss}
N 1080 580 1220 580 {lab=vss}
N 1080 610 1080 680 {lab=tail}
N 1080 680 1440 680 {lab=tail}
N 1440 680 2180 680 {lab=tail}
N 1440 680 1440 750 {lab=tail}
N 1440 780 1440 810 {lab=vss}
N 1440 810 1440 900 {lab=vss}
N 1440 900 2540 900 {lab=vss}
N 2180 0 2360 0 {lab=vdd}
N 2360 0 2540 0 {lab=vdd}
N 2540 0 2800 0 {lab=vdd}
N 2800 0 3060 0 {lab=vdd}
N 3060 0 3280 0 {lab=vdd}
N 2180 0 2180 90 {lab=vdd}
N 2180 90 2180 120 {lab=vdd}
N 2360 0 2360 90 {lab=vdd}
N 2360 90 2360 120 {lab=vdd}
N 2540 0 2540 190 {lab=vdd}
N 2540 190 2540 220 {lab=vdd}
N 2800 0 2800 190 {lab=vdd}
N 2800 190 2800 220 {lab=vdd}
N 3060 0 3060 190 {lab=vdd}
N 3060 190 3060 220 {lab=vdd}
N 2220 120 2270 120 {lab=a2}
N 2270 120 2320 120 {lab=a2}
N 2270 120 2270 180 {lab=a2}
N 2180 180 2270 180 {lab=a2}
N 2180 150 2180 180 {lab=a2}
N 2180 180 2180 220 {lab=a2}
N 2180 220 2180 550 {lab=a2}
N 2180 220 2500 220 {lab=a2}
N 2360 150 2360 170 {lab=y}
N 2540 250 2540 280 {lab=sense2}
N 2540 280 2540 300 {lab=sense2}
N 2540 300 2540 350 {lab=sense2}
N 2350 280 2540 280 {lab=sense2}
N 2350 280 2350 350 {lab=sense2}
N 2540 300 2760 300 {lab=sense2}
N 2760 220 2760 300 {lab=sense2}
N 2760 300 2760 380 {lab=sense2}
N 2540 380 2540 410 {lab=vss}
N 2540 410 2540 460 {lab=vss}
N 2350 380 2350 410 {lab=vss}
N 2350 410 2350 460 {lab=vss}
N 2800 250 2800 300 {lab=sense_b2}
N 2800 300 2800 350 {lab=sense_b2}
N 2800 300 3020 300 {lab=sense_b2}
N 3020 220 3020 300 {lab=sense_b2}
N 3020 300 3020 380 {lab=sense_b2}
N 2800 380 2800 410 {lab=vss}
N 2800 410 2800 460 {lab=vss}
N 3060 250 3060 300 {lab=win2}
N 3060 300 3060 350 {lab=win2}
N 3060 300 3100 300 {lab=win2}
N 3060 380 3060 410 {lab=vss}
N 3060 410 3060 460 {lab=vss}
N 2350 460 2540 460 {lab=vss}
N 2540 460 2800 460 {lab=vss}
N 2800 460 3060 460 {lab=vss}
N 3060 460 3100 460 {lab=vss}
N 2180 580 2320 580 {lab=vss}
N 2180 610 2180 680 {lab=tail}
N 2180 680 2540 680 {lab=tail}
N 2540 680 3280 680 {lab=tail}
N 2540 680 2540 750 {lab=tail}
N 2540 780 2540 810 {lab=vss}
N 2540 810 2540 900 {lab=vss}
N 2540 900 3640 900 {lab=vss}
N 3280 0 3460 0 {lab=vdd}
N 3460 0 3640 0 {lab=vdd}
N 3640 0 3900 0 {lab=vdd}
N 3900 0 4160 0 {lab=vdd}
N 4160 0 4380 0 {lab=vdd}
N 3280 0 3280 90 {lab=vdd}
N 3280 90 3280 120 {lab=vdd}
N 3460 0 3460 90 {lab=vdd}
N 3460 90 3460 120 {lab=vdd}
N 3640 0 3640 190 {lab=vdd}
N 3640 190 3640 220 {lab=vdd}
N 3900 0 3900 190 {lab=vdd}
N 3900 190 3900 220 {lab=vdd}
N 4160 0 4160 190 {lab=vdd}
N 4160 190 4160 220 {lab=vdd}
N 3320 120 3370 120 {lab=a3}
N 3370 120 3420 120 {lab=a3}
N 3370 120 3370 180 {lab=a3}
N 3280 180 3370 180 {lab=a3}
N 3280 150 3280 180 {lab=a3}
N 3280 180 3280 220 {lab=a3}
N 3280 220 3280 550 {lab=a3}
N 3280 220 3600 220 {lab=a3}
N 3460 150 3460 170 {lab=y}
N 3640 250 3640 280 {lab=sense3}
N 3640 280 3640 300 {lab=sense3}
N 3640 300 3640 350 {lab=sense3}
N 3450 280 3640 280 {lab=sense3}
N 3450 280 3450 350 {lab=sense3}
N 3640 300 3860 300 {lab=sense3}
N 3860 220 3860 300 {lab=sense3}
N 3860 300 3860 380 {lab=sense3}
N 3640 380 3640 410 {lab=vss}
N 3640 410 3640 460 {lab=vss}
N 3450 380 3450 410 {lab=vss}
N 3450 410 3450 460 {lab=vss}
N 3900 250 3900 300 {lab=sense_b3}
N 3900 300 3900 350 {lab=sense_b3}
N 3900 300 4120 300 {lab=sense_b3}
N 4120 220 4120 300 {lab=sense_b3}
N 4120 300 4120 380 {lab=sense_b3}
N 3900 380 3900 410 {lab=vss}
N 3900 410 3900 460 {lab=vss}
N 4160 250 4160 300 {lab=win3}
N 4160 300 4160 350 {lab=win3}
N 4160 300 4200 300 {lab=win3}
N 4160 380 4160 410 {lab=vss}
N 4160 410 4160 460 {lab=vss}
N 3450 460 3640 460 {lab=vss}
N 3640 460 3900 460 {lab=vss}
N 3900 460 4160 460 {lab=vss}
N 4160 460 4200 460 {lab=vss}
N 3280 580 3420 580 {lab=vss}
N 3280 610 3280 680 {lab=tail}
N 3280 680 3640 680 {lab=tail}
N 3640 680 4380 680 {lab=tail}
N 3640 680 3640 750 {lab=tail}
N 3640 780 3640 810 {lab=vss}
N 3640 810 3640 900 {lab=vss}
N 3640 900 4740 900 {lab=vss}
N 4380 0 4560 0 {lab=vdd}
N 4560 0 4740 0 {lab=vdd}
N 4740 0 5000 0 {lab=vdd}
N 5000 0 5260 0 {lab=vdd}
N 5260 0 5480 0 {lab=vdd}
N 4380 0 4380 90 {lab=vdd}
N 4380 90 4380 120 {lab=vdd}
N 4560 0 4560 90 {lab=vdd}
N 4560 90 4560 120 {lab=vdd}
N 4740 0 4740 190 {lab=vdd}
N 4740 190 4740 220 {lab=vdd}
N 5000 0 5000 190 {lab=vdd}
N 5000 190 5000 220 {lab=vdd}
N 5260 0 5260 190 {lab=vdd}
N 5260 190 5260 220 {lab=vdd}
N 4420 120 4470 120 {lab=a4}
N 4470 120 4520 120 {lab=a4}
N 4470 120 4470 180 {lab=a4}
N 4380 180 4470 180 {lab=a4}
N 4380 150 4380 180 {lab=a4}
N 4380 180 4380 220 {lab=a4}
N 4380 220 4380 550 {lab=a4}
N 4380 220 4700 220 {lab=a4}
N 4560 150 4560 170 {lab=y}
N 4740 250 4740 280 {lab=sense4}
N 4740 280 4740 300 {lab=sense4}
N 4740 300 4740 350 {lab=sense4}
N 4550 280 4740 280 {lab=sense4}
N 4550 280 4550 350 {lab=sense4}
N 4740 300 4960 300 {lab=sense4}
N 4960 220 4960 300 {lab=sense4}
N 4960 300 4960 380 {lab=sense4}
N 4740 380 4740 410 {lab=vss}
N 4740 410 4740 460 {lab=vss}
N 4550 380 4550 410 {lab=vss}
N 4550 410 4550 460 {lab=vss}
N 5000 250 5000 300 {lab=sense_b4}
N 5000 300 5000 350 {lab=sense_b4}
N 5000 300 5220 300 {lab=sense_b4}
N 5220 220 5220 300 {lab=sense_b4}
N 5220 300 5220 380 {lab=sense_b4}
N 5000 380 5000 410 {lab=vss}
N 5000 410 5000 460 {lab=vss}
N 5260 250 5260 300 {lab=win4}
N 5260 300 5260 350 {lab=win4}
N 5260 300 5300 300 {lab=win4}
N 5260 380 5260 410 {lab=vss}
N 5260 410 5260 460 {lab=vss}
N 4550 460 4740 460 {lab=vss}
N 4740 460 5000 460 {lab=vss}
N 5000 460 5260 460 {lab=vss}
N 5260 460 5300 460 {lab=vss}
N 4380 580 4520 580 {lab=vss}
N 4380 610 4380 680 {lab=tail}
N 4380 680 4740 680 {lab=tail}
N 4740 680 5480 680 {lab=tail}
N 4740 680 4740 750 {lab=tail}
N 4740 780 4740 810 {lab=vss}
N 4740 810 4740 900 {lab=vss}
N 4740 900 5840 900 {lab=vss}
N 5480 0 5660 0 {lab=vdd}
N 5660 0 5840 0 {lab=vdd}
N 5840 0 6100 0 {lab=vdd}
N 6100 0 6360 0 {lab=vdd}
N 6360 0 6580 0 {lab=vdd}
N 5480 0 5480 90 {lab=vdd}
N 5480 90 5480 120 {lab=vdd}
N 5660 0 5660 90 {lab=vdd}
N 5660 90 5660 120 {lab=vdd}
N 5840 0 5840 190 {lab=vdd}
N 5840 190 5840 220 {lab=vdd}
N 6100 0 6100 190 {lab=vdd}
N 6100 190 6100 220 {lab=vdd}
N 6360 0 6360 190 {lab=vdd}
N 6360 190 6360 220 {lab=vdd}
N 5520 120 5570 120 {lab=a5}
N 5570 120 5620 120 {lab=a5}
N 5570 120 5570 180 {lab=a5}
N 5480 180 5570 180 {lab=a5}
N 5480 150 5480 180 {lab=a5}
N 5480 180 5480 220 {lab=a5}
N 5480 220 5480 550 {lab=a5}
N 5480 220 5800 220 {lab=a5}
N 5660 150 5660 170 {lab=y}
N 5840 250 5840 280 {lab=sense5}
N 5840 280 5840 300 {lab=sense5}
N 5840 300 5840 350 {lab=sense5}
N 5650 280 5840 280 {lab=sense5}
N 5650 280 5650 350 {lab=sense5}
N 5840 300 6060 300 {lab=sense5}
N 6060 220 6060 300 {lab=sense5}
N 6060 300 6060 380 {lab=sense5}
N 5840 380 5840 410 {lab=vss}
N 5840 410 5840 460 {lab=vss}
N 5650 380 5650 410 {lab=vss}
N 5650 410 5650 460 {lab=vss}
N 6100 250 6100 300 {lab=sense_b5}
N 6100 300 6100 350 {lab=sense_b5}
N 6100 300 6320 300 {lab=sense_b5}
N 6320 220 6320 300 {lab=sense_b5}
N 6320 300 6320 380 {lab=sense_b5}
N 6100 380 6100 410 {lab=vss}
N 6100 410 6100 460 {lab=vss}
N 6360 250 6360 300 {lab=win5}
N 6360 300 6360 350 {lab=win5}
N 6360 300 6400 300 {lab=win5}
N 6360 380 6360 410 {lab=vss}
N 6360 410 6360 460 {lab=vss}
N 5650 460 5840 460 {lab=vss}
N 5840 460 6100 460 {lab=vss}
N 6100 460 6360 460 {lab=vss}
N 6360 460 6400 460 {lab=vss}
N 5480 580 5620 580 {lab=vss}
N 5480 610 5480 680 {lab=tail}
N 5480 680 5840 680 {lab=tail}
N 5840 680 6580 680 {lab=tail}
N 5840 680 5840 750 {lab=tail}
N 5840 780 5840 810 {lab=vss}
N 5840 810 5840 900 {lab=vss}
N 5840 900 6940 900 {lab=vss}
N 6580 0 6760 0 {lab=vdd}
N 6760 0 6940 0 {lab=vdd}
N 6940 0 7200 0 {lab=vdd}
N 7200 0 7460 0 {lab=vdd}
N 7460 0 7680 0 {lab=vdd}
N 6580 0 6580 90 {lab=vdd}
N 6580 90 6580 120 {lab=vdd}
N 6760 0 6760 90 {lab=vdd}
N 6760 90 6760 120 {lab=vdd}
N 6940 0 6940 190 {lab=vdd}
N 6940 190 6940 220 {lab=vdd}
N 7200 0 7200 190 {lab=vdd}
N 7200 190 7200 220 {lab=vdd}
N 7460 0 7460 190 {lab=vdd}
N 7460 190 7460 220 {lab=vdd}
N 6620 120 6670 120 {lab=a6}
N 6670 120 6720 120 {lab=a6}
N 6670 120 6670 180 {lab=a6}
N 6580 180 6670 180 {lab=a6}
N 6580 150 6580 180 {lab=a6}
N 6580 180 6580 220 {lab=a6}
N 6580 220 6580 550 {lab=a6}
N 6580 220 6900 220 {lab=a6}
N 6760 150 6760 170 {lab=y}
N 6940 250 6940 280 {lab=sense6}
N 6940 280 6940 300 {lab=sense6}
N 6940 300 6940 350 {lab=sense6}
N 6750 280 6940 280 {lab=sense6}
N 6750 280 6750 350 {lab=sense6}
N 6940 300 7160 300 {lab=sense6}
N 7160 220 7160 300 {lab=sense6}
N 7160 300 7160 380 {lab=sense6}
N 6940 380 6940 410 {lab=vss}
N 6940 410 6940 460 {lab=vss}
N 6750 380 6750 410 {lab=vss}
N 6750 410 6750 460 {lab=vss}
N 7200 250 7200 300 {lab=sense_b6}
N 7200 300 7200 350 {lab=sense_b6}
N 7200 300 7420 300 {lab=sense_b6}
N 7420 220 7420 300 {lab=sense_b6}
N 7420 300 7420 380 {lab=sense_b6}
N 7200 380 7200 410 {lab=vss}
N 7200 410 7200 460 {lab=vss}
N 7460 250 7460 300 {lab=win6}
N 7460 300 7460 350 {lab=win6}
N 7460 300 7500 300 {lab=win6}
N 7460 380 7460 410 {lab=vss}
N 7460 410 7460 460 {lab=vss}
N 6750 460 6940 460 {lab=vss}
N 6940 460 7200 460 {lab=vss}
N 7200 460 7460 460 {lab=vss}
N 7460 460 7500 460 {lab=vss}
N 6580 580 6720 580 {lab=vss}
N 6580 610 6580 680 {lab=tail}
N 6580 680 6940 680 {lab=tail}
N 6940 680 7680 680 {lab=tail}
N 6940 680 6940 750 {lab=tail}
N 6940 780 6940 810 {lab=vss}
N 6940 810 6940 900 {lab=vss}
N 6940 900 8040 900 {lab=vss}
N 7680 0 7860 0 {lab=vdd}
N 7860 0 8040 0 {lab=vdd}
N 8040 0 8300 0 {lab=vdd}
N 8300 0 8560 0 {lab=vdd}
N 7680 0 7680 90 {lab=vdd}
N 7680 90 7680 120 {lab=vdd}
N 7860 0 7860 90 {lab=vdd}
N 7860 90 7860 120 {lab=vdd}
N 8040 0 8040 190 {lab=vdd}
N 8040 190 8040 220 {lab=vdd}
N 8300 0 8300 190 {lab=vdd}
N 8300 190 8300 220 {lab=vdd}
N 8560 0 8560 190 {lab=vdd}
N 8560 190 8560 220 {lab=vdd}
N 7720 120 7770 120 {lab=a7}
N 7770 120 7820 120 {lab=a7}
N 7770 120 7770 180 {lab=a7}
N 7680 180 7770 180 {lab=a7}
N 7680 150 7680 180 {lab=a7}
N 7680 180 7680 220 {lab=a7}
N 7680 220 7680 550 {lab=a7}
N 7680 220 8000 220 {lab=a7}
N 7860 150 7860 170 {lab=y}
N 8040 250 8040 280 {lab=sense7}
N 8040 280 8040 300 {lab=sense7}
N 8040 300 8040 350 {lab=sense7}
N 7850 280 8040 280 {lab=sense7}
N 7850 280 7850 350 {lab=sense7}
N 8040 300 8260 300 {lab=sense7}
N 8260 220 8260 300 {lab=sense7}
N 8260 300 8260 380 {lab=sense7}
N 8040 380 8040 410 {lab=vss}
N 8040 410 8040 460 {lab=vss}
N 7850 380 7850 410 {lab=vss}
N 7850 410 7850 460 {lab=vss}
N 8300 250 8300 300 {lab=sense_b7}
N 8300 300 8300 350 {lab=sense_b7}
N 8300 300 8520 300 {lab=sense_b7}
N 8520 220 8520 300 {lab=sense_b7}
N 8520 300 8520 380 {lab=sense_b7}
N 8300 380 8300 410 {lab=vss}
N 8300 410 8300 460 {lab=vss}
N 8560 250 8560 300 {lab=win7}
N 8560 300 8560 350 {lab=win7}
N 8560 300 8600 300 {lab=win7}
N 8560 380 8560 410 {lab=vss}
N 8560 410 8560 460 {lab=vss}
N 7850 460 8040 460 {lab=vss}
N 8040 460 8300 460 {lab=vss}
N 8300 460 8560 460 {lab=vss}
N 8560 460 8600 460 {lab=vss}
N 7680 580 7820 580 {lab=vss}
N 7680 610 7680 680 {lab=tail}
N 7680 680 8040 680 {lab=tail}
N 8040 680 8920 680 {lab=tail}
N 8040 680 8040 750 {lab=tail}
N 8040 780 8040 810 {lab=vss}
N 8040 810 8040 900 {lab=vss}
N 8040 900 9200 900 {lab=vss}
N 8840 580 8880 580 {lab=y}
N 8840 500 8840 580 {lab=y}
N 8840 500 8920 500 {lab=y}
N 8920 500 8920 550 {lab=y}
N 8920 610 8920 680 {lab=tail}
N 8920 580 9060 580 {lab=vss}
N 8920 500 9200 500 {lab=y}
N 9200 500 9420 500 {lab=y}
N 9420 500 10400 500 {lab=y}
N 9200 500 9200 590 {lab=y}
N 9200 650 9200 900 {lab=vss}
N 9420 500 9420 590 {lab=y}
N 9420 620 9420 650 {lab=vss}
N 9420 650 9420 900 {lab=vss}
N 9200 900 9420 900 {lab=vss}
C {iopin.sym} -600 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 900 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 160 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 200 0 0 {name=p4 lab=en_b}
C {ipin.sym} -600 280 0 0 {name=p5 lab=in0}
C {ipin.sym} -600 320 0 0 {name=p6 lab=in1}
C {ipin.sym} -600 360 0 0 {name=p7 lab=in2}
C {ipin.sym} -600 400 0 0 {name=p8 lab=in3}
C {ipin.sym} -600 440 0 0 {name=p9 lab=in4}
C {ipin.sym} -600 480 0 0 {name=p10 lab=in5}
C {ipin.sym} -600 520 0 0 {name=p11 lab=in6}
C {ipin.sym} -600 560 0 0 {name=p12 lab=in7}
C {opin.sym} 10400 500 0 0 {name=p13 lab=y}
C {opin.sym} 10400 100 0 0 {name=p14 lab=win0}
C {opin.sym} 10400 140 0 0 {name=p15 lab=win1}
C {opin.sym} 10400 180 0 0 {name=p16 lab=win2}
C {opin.sym} 10400 220 0 0 {name=p17 lab=win3}
C {opin.sym} 10400 260 0 0 {name=p18 lab=win4}
C {opin.sym} 10400 300 0 0 {name=p19 lab=win5}
C {opin.sym} 10400 340 0 0 {name=p20 lab=win6}
C {opin.sym} 10400 380 0 0 {name=p21 lab=win7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 580 0 0 {name=M_A0 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -60 580 0 0 {name=l1 lab=in0}
C {lab_pin.sym} 120 580 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 1 {name=M_B0 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 120 0 0 {name=M_C0 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l3 lab=y}
C {lab_wire.sym} 100 220 0 0 {name=l4 lab=a0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 220 0 0 {name=M_D0 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 380 0 0 {name=M_REF0 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 380 0 0 {name=l5 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 170 380 0 1 {name=M_OFF0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 380 0 1 {name=l6 lab=en_b}
C {lab_wire.sym} 300 280 0 0 {name=l7 lab=sense0}
C {sky130_fd_pr/nfet_01v8.sym} 580 380 0 0 {name=M_INVN0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 220 0 0 {name=M_INVP0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 780 300 0 0 {name=l8 lab=sense_b0}
C {sky130_fd_pr/nfet_01v8.sym} 840 380 0 0 {name=M_BUFN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 220 0 0 {name=M_BUFP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 300 0 1 {name=l9 lab=win0}
C {lab_pin.sym} 900 460 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=M_TAIL0 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 780 0 0 {name=l11 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 580 0 0 {name=M_A1 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 580 0 0 {name=l12 lab=in1}
C {lab_pin.sym} 1220 580 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 120 0 1 {name=M_B1 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 120 0 0 {name=M_C1 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l14 lab=y}
C {lab_wire.sym} 1200 220 0 0 {name=l15 lab=a1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 220 0 0 {name=M_D1 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 380 0 0 {name=M_REF1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 380 0 0 {name=l16 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1270 380 0 1 {name=M_OFF1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1290 380 0 1 {name=l17 lab=en_b}
C {lab_wire.sym} 1400 280 0 0 {name=l18 lab=sense1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 380 0 0 {name=M_INVN1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 220 0 0 {name=M_INVP1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 1880 300 0 0 {name=l19 lab=sense_b1}
C {sky130_fd_pr/nfet_01v8.sym} 1940 380 0 0 {name=M_BUFN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1940 220 0 0 {name=M_BUFP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2000 300 0 1 {name=l20 lab=win1}
C {lab_pin.sym} 2000 460 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 780 0 0 {name=M_TAIL1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 780 0 0 {name=l22 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 580 0 0 {name=M_A2 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 580 0 0 {name=l23 lab=in2}
C {lab_pin.sym} 2320 580 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 120 0 1 {name=M_B2 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 120 0 0 {name=M_C2 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l25 lab=y}
C {lab_wire.sym} 2300 220 0 0 {name=l26 lab=a2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 220 0 0 {name=M_D2 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 380 0 0 {name=M_REF2 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 380 0 0 {name=l27 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 2370 380 0 1 {name=M_OFF2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2390 380 0 1 {name=l28 lab=en_b}
C {lab_wire.sym} 2500 280 0 0 {name=l29 lab=sense2}
C {sky130_fd_pr/nfet_01v8.sym} 2780 380 0 0 {name=M_INVN2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2780 220 0 0 {name=M_INVP2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 2980 300 0 0 {name=l30 lab=sense_b2}
C {sky130_fd_pr/nfet_01v8.sym} 3040 380 0 0 {name=M_BUFN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3040 220 0 0 {name=M_BUFP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 300 0 1 {name=l31 lab=win2}
C {lab_pin.sym} 3100 460 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 780 0 0 {name=M_TAIL2 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 780 0 0 {name=l33 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 580 0 0 {name=M_A3 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3240 580 0 0 {name=l34 lab=in3}
C {lab_pin.sym} 3420 580 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 120 0 1 {name=M_B3 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 120 0 0 {name=M_C3 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3460 170 0 0 {name=l36 lab=y}
C {lab_wire.sym} 3400 220 0 0 {name=l37 lab=a3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 220 0 0 {name=M_D3 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 380 0 0 {name=M_REF3 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 380 0 0 {name=l38 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 3470 380 0 1 {name=M_OFF3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3490 380 0 1 {name=l39 lab=en_b}
C {lab_wire.sym} 3600 280 0 0 {name=l40 lab=sense3}
C {sky130_fd_pr/nfet_01v8.sym} 3880 380 0 0 {name=M_INVN3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3880 220 0 0 {name=M_INVP3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 4080 300 0 0 {name=l41 lab=sense_b3}
C {sky130_fd_pr/nfet_01v8.sym} 4140 380 0 0 {name=M_BUFN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4140 220 0 0 {name=M_BUFP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4200 300 0 1 {name=l42 lab=win3}
C {lab_pin.sym} 4200 460 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3620 780 0 0 {name=M_TAIL3 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 780 0 0 {name=l44 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4360 580 0 0 {name=M_A4 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4340 580 0 0 {name=l45 lab=in4}
C {lab_pin.sym} 4520 580 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 120 0 1 {name=M_B4 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4540 120 0 0 {name=M_C4 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4560 170 0 0 {name=l47 lab=y}
C {lab_wire.sym} 4500 220 0 0 {name=l48 lab=a4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4720 220 0 0 {name=M_D4 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4720 380 0 0 {name=M_REF4 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 380 0 0 {name=l49 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 4570 380 0 1 {name=M_OFF4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4590 380 0 1 {name=l50 lab=en_b}
C {lab_wire.sym} 4700 280 0 0 {name=l51 lab=sense4}
C {sky130_fd_pr/nfet_01v8.sym} 4980 380 0 0 {name=M_INVN4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4980 220 0 0 {name=M_INVP4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 5180 300 0 0 {name=l52 lab=sense_b4}
C {sky130_fd_pr/nfet_01v8.sym} 5240 380 0 0 {name=M_BUFN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5240 220 0 0 {name=M_BUFP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5300 300 0 1 {name=l53 lab=win4}
C {lab_pin.sym} 5300 460 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4720 780 0 0 {name=M_TAIL4 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 780 0 0 {name=l55 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 580 0 0 {name=M_A5 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5440 580 0 0 {name=l56 lab=in5}
C {lab_pin.sym} 5620 580 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 120 0 1 {name=M_B5 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5640 120 0 0 {name=M_C5 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5660 170 0 0 {name=l58 lab=y}
C {lab_wire.sym} 5600 220 0 0 {name=l59 lab=a5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5820 220 0 0 {name=M_D5 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5820 380 0 0 {name=M_REF5 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5800 380 0 0 {name=l60 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 5670 380 0 1 {name=M_OFF5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5690 380 0 1 {name=l61 lab=en_b}
C {lab_wire.sym} 5800 280 0 0 {name=l62 lab=sense5}
C {sky130_fd_pr/nfet_01v8.sym} 6080 380 0 0 {name=M_INVN5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6080 220 0 0 {name=M_INVP5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 6280 300 0 0 {name=l63 lab=sense_b5}
C {sky130_fd_pr/nfet_01v8.sym} 6340 380 0 0 {name=M_BUFN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6340 220 0 0 {name=M_BUFP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 6400 300 0 1 {name=l64 lab=win5}
C {lab_pin.sym} 6400 460 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5820 780 0 0 {name=M_TAIL5 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5800 780 0 0 {name=l66 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6560 580 0 0 {name=M_A6 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6540 580 0 0 {name=l67 lab=in6}
C {lab_pin.sym} 6720 580 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 120 0 1 {name=M_B6 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6740 120 0 0 {name=M_C6 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6760 170 0 0 {name=l69 lab=y}
C {lab_wire.sym} 6700 220 0 0 {name=l70 lab=a6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6920 220 0 0 {name=M_D6 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6920 380 0 0 {name=M_REF6 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6900 380 0 0 {name=l71 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 6770 380 0 1 {name=M_OFF6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6790 380 0 1 {name=l72 lab=en_b}
C {lab_wire.sym} 6900 280 0 0 {name=l73 lab=sense6}
C {sky130_fd_pr/nfet_01v8.sym} 7180 380 0 0 {name=M_INVN6 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7180 220 0 0 {name=M_INVP6 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 7380 300 0 0 {name=l74 lab=sense_b6}
C {sky130_fd_pr/nfet_01v8.sym} 7440 380 0 0 {name=M_BUFN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7440 220 0 0 {name=M_BUFP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 7500 300 0 1 {name=l75 lab=win6}
C {lab_pin.sym} 7500 460 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6920 780 0 0 {name=M_TAIL6 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6900 780 0 0 {name=l77 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7660 580 0 0 {name=M_A7 W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7640 580 0 0 {name=l78 lab=in7}
C {lab_pin.sym} 7820 580 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7700 120 0 1 {name=M_B7 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7840 120 0 0 {name=M_C7 W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7860 170 0 0 {name=l80 lab=y}
C {lab_wire.sym} 7800 220 0 0 {name=l81 lab=a7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8020 220 0 0 {name=M_D7 W=3 L=4 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8020 380 0 0 {name=M_REF7 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8000 380 0 0 {name=l82 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 7870 380 0 1 {name=M_OFF7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7890 380 0 1 {name=l83 lab=en_b}
C {lab_wire.sym} 8000 280 0 0 {name=l84 lab=sense7}
C {sky130_fd_pr/nfet_01v8.sym} 8280 380 0 0 {name=M_INVN7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8280 220 0 0 {name=M_INVP7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 8480 300 0 0 {name=l85 lab=sense_b7}
C {sky130_fd_pr/nfet_01v8.sym} 8540 380 0 0 {name=M_BUFN7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8540 220 0 0 {name=M_BUFP7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 8600 300 0 1 {name=l86 lab=win7}
C {lab_pin.sym} 8600 460 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8020 780 0 0 {name=M_TAIL7 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8000 780 0 0 {name=l88 lab=vbn}
C {lab_wire.sym} 160 680 0 0 {name=l89 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8900 580 0 0 {name=M_F W=64 L=1 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9060 580 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9400 620 0 0 {name=M_OFFY W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9380 620 0 0 {name=l91 lab=en_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9200 620 0 0 {name=C_HOLD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
