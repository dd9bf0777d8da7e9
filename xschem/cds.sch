v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA} 200 -1130 0 0 0.4 0.4 {}
T {OUTPUT CLAMP AND LOAD} 700 -950 0 0 0.4 0.4 {}
T {COLUMN SINK AND SAMPLING} -400 -300 0 0 0.4 0.4 {}
T {AUTOZERO AND FEEDBACK SWITCHES} 360 -540 0 0 0.4 0.4 {}
T {az_b lags az by one inverter in the drivers, so when az falls f joins
out through M_FBP while the x and vref switches still conduct through
their pfets, for about one gate delay. The fpn bench reads what that leaves.} 360 -505 0 0 0.25 0.25 {}
T {L=2: high output resistance
for open-loop gain} -200 -1000 0 0 0.25 0.25 {}
T {L=2: high output resistance
for open-loop gain} 600 -1000 0 0 0.25 0.25 {}
T {weak inversion: keeps tail
headroom at 0.81 V} -200 -870 0 0 0.25 0.25 {}
T {weak inversion: keeps tail
headroom at 0.81 V} 530 -850 0 0 0.25 0.25 {}
T {2 I_U from vbn:
OTA tail current} 440 -710 0 0 0.25 0.25 {}
T {L=0.5: low leakage, holds
out at vss in sleep} 860 -830 0 0 0.25 0.25 {}
T {60 fF: CDS loop keeps its
phase margin with the
winner-take-all input as load} 935 -700 0 0 0.25 0.25 {}
T {wire load: 20 um of
m1 to the core edge} 1115 -700 0 0 0.25 0.25 {}
T {2 I_U: column sink sets
the follower current} -470 0 0 0 0.25 0.25 {}
T {lvt, small W/L for low
charge injection onto C_S} -70 -105 0 0 0.25 0.25 {}
T {lvt pfet at its 0.35 um
minimum L, low Ron} 230 -105 0 0 0.25 0.25 {}
T {100 fF: kT/C of 0.2 mV,
gain set by Cs/Cf} 475 -105 0 0 0.25 0.25 {}
T {summing node load:
15 um of m1} 655 -105 0 0 0.25 0.25 {}
T {100 fF, equal to C_S
for a gain of 1} 855 -105 0 0 0.25 0.25 {}
T {lvt, low Ron at vdd/2
for phase margin} 390 -305 0 0 0.25 0.25 {}
T {lvt pfet at its 0.35 um
minimum L, low Ron} 650 -305 0 0 0.25 0.25 {}
T {lvt: conducts at mid-rail
in the dark} 1130 -305 0 0 0.25 0.25 {}
T {lvt pfet at its 0.35 um
minimum L, low Ron} 1390 -305 0 0 0.25 0.25 {}
T {lvt: conducts at mid-rail
at ss_cold} 1130 15 0 0 0.25 0.25 {}
T {lvt pfet at its 0.35 um
minimum L, low Ron} 1390 15 0 0 0.25 0.25 {}
T {wire load:
15 um of m1} 1615 -15 0 0 0.25 0.25 {}
N -480 -1060 20 -1060 {lab=vdd}
N 20 -1060 140 -1060 {lab=vdd}
N 140 -1060 460 -1060 {lab=vdd}
N 460 -1060 580 -1060 {lab=vdd}
N 140 -1060 140 -990 {lab=vdd}
N 460 -1060 460 -990 {lab=vdd}
N 140 -960 20 -960 {lab=vdd}
N 20 -960 20 -1060 {lab=vdd}
N 460 -960 580 -960 {lab=vdd}
N 580 -960 580 -1060 {lab=vdd}
N 180 -960 300 -960 {lab=mir}
N 300 -960 420 -960 {lab=mir}
N 180 -960 180 -900 {lab=mir}
N 180 -900 140 -900 {lab=mir}
N 140 -930 140 -900 {lab=mir}
N 140 -900 140 -850 {lab=mir}
N 460 -930 460 -890 {lab=out}
N 460 -890 460 -850 {lab=out}
N 460 -890 720 -890 {lab=out}
N 720 -890 920 -890 {lab=out}
N 920 -890 1100 -890 {lab=out}
N 920 -770 920 -890 {lab=out}
N 920 -710 920 -580 {lab=vss}
N 1100 -890 1240 -890 {lab=out}
N 140 -820 300 -820 {lab=vss}
N 300 -820 460 -820 {lab=vss}
N 300 -820 300 -800 {lab=vss}
N 140 -790 140 -750 {lab=tail}
N 140 -750 300 -750 {lab=tail}
N 300 -750 460 -750 {lab=tail}
N 460 -750 460 -790 {lab=tail}
N 300 -750 300 -710 {lab=tail}
N 300 -650 300 -580 {lab=vss}
N 300 -680 420 -680 {lab=vss}
N 420 -680 420 -580 {lab=vss}
N 200 -580 300 -580 {lab=vss}
N 300 -580 420 -580 {lab=vss}
N 420 -580 720 -580 {lab=vss}
N 720 -580 840 -580 {lab=vss}
N 840 -580 920 -580 {lab=vss}
N 920 -580 1100 -580 {lab=vss}
N 720 -770 720 -890 {lab=out}
N 720 -710 720 -580 {lab=vss}
N 720 -740 840 -740 {lab=vss}
N 840 -740 840 -580 {lab=vss}
N 1100 -770 1100 -890 {lab=out}
N 1100 -710 1100 -580 {lab=vss}
N 300 -440 380 -440 {lab=out}
N 380 -440 640 -440 {lab=out}
N 640 -440 1120 -440 {lab=out}
N 1120 -440 1380 -440 {lab=out}
N 380 -440 380 -370 {lab=out}
N 640 -440 640 -370 {lab=out}
N 1120 -440 1120 -370 {lab=out}
N 1380 -440 1380 -370 {lab=out}
N 380 -340 500 -340 {lab=vss}
N 640 -340 760 -340 {lab=vdd}
N 1120 -340 1240 -340 {lab=vss}
N 1380 -340 1500 -340 {lab=vdd}
N 380 -310 380 -240 {lab=x}
N 640 -310 640 -240 {lab=x}
N 380 -240 460 -240 {lab=x}
N 460 -240 640 -240 {lab=x}
N 640 -240 840 -240 {lab=x}
N 460 -240 460 -210 {lab=x}
N 460 -150 460 -120 {lab=samp}
N 640 -240 640 -210 {lab=x}
N 640 -150 640 140 {lab=vss}
N 840 -240 840 -210 {lab=x}
N 840 -150 840 -120 {lab=f}
N -80 -120 220 -120 {lab=samp}
N 220 -120 300 -120 {lab=samp}
N 300 -120 460 -120 {lab=samp}
N 840 -120 980 -120 {lab=f}
N 980 -120 1120 -120 {lab=f}
N 1120 -120 1380 -120 {lab=f}
N 1380 -120 1600 -120 {lab=f}
N 1120 -310 1120 -120 {lab=f}
N 1380 -310 1380 -120 {lab=f}
N 1120 -120 1120 -50 {lab=f}
N 1380 -120 1380 -50 {lab=f}
N 1120 -20 1240 -20 {lab=vss}
N 1380 -20 1500 -20 {lab=vdd}
N 1120 10 1120 60 {lab=vref}
N 1380 10 1380 60 {lab=vref}
N 1120 60 1380 60 {lab=vref}
N 1380 60 1500 60 {lab=vref}
N 1600 -120 1600 -90 {lab=f}
N 1600 -30 1600 140 {lab=vss}
N -80 -240 -80 -210 {lab=col}
N 220 -240 220 -210 {lab=col}
N -80 -150 -80 -120 {lab=samp}
N 220 -150 220 -120 {lab=samp}
N -480 -240 -280 -240 {lab=col}
N -280 -240 -80 -240 {lab=col}
N -80 -240 220 -240 {lab=col}
N -80 -180 40 -180 {lab=vss}
N 220 -180 340 -180 {lab=vdd}
N -280 -90 -280 -240 {lab=col}
N -280 -30 -280 140 {lab=vss}
N -280 -60 -160 -60 {lab=vss}
N -160 -60 -160 140 {lab=vss}
N -480 140 -280 140 {lab=vss}
N -280 140 -160 140 {lab=vss}
N -160 140 640 140 {lab=vss}
N 640 140 1600 140 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=M_SINK W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -180 0 0 {name=M_SMPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M_SMPP W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -180 0 0 {name=C_S model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -180 0 0 {name=C_F model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -820 0 0 {name=M_INP W=8 L=1 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -820 0 1 {name=M_INM W=8 L=1 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -960 0 1 {name=M_LDD W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -960 0 0 {name=M_LDO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -680 0 0 {name=M_TAIL W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -340 0 0 {name=M_AZN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -340 0 0 {name=M_AZP W=1.5 L=0.35 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -20 0 0 {name=M_REFN W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -20 0 0 {name=M_REFP W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -340 0 0 {name=M_FBN W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -340 0 0 {name=M_FBP W=1 L=0.35 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -740 0 0 {name=M_CLAMP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -180 0 0 {name=C_wire_x model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -60 0 0 {name=C_wire_f model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -740 0 0 {name=C_COMP model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -740 0 0 {name=C_wire_out model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {iopin.sym} -480 -1060 0 1 {name=p1 lab=vdd}
C {iopin.sym} -480 140 0 1 {name=p2 lab=vss}
C {iopin.sym} -480 -240 0 1 {name=p3 lab=col}
C {opin.sym} 1240 -890 0 0 {name=p4 lab=out}
C {ipin.sym} -480 -720 0 0 {name=p5 lab=vref}
C {ipin.sym} -480 -760 0 0 {name=p6 lab=vbn}
C {ipin.sym} -480 -960 0 0 {name=p7 lab=smp}
C {ipin.sym} -480 -920 0 0 {name=p8 lab=smp_b}
C {ipin.sym} -480 -880 0 0 {name=p9 lab=az}
C {ipin.sym} -480 -840 0 0 {name=p10 lab=az_b}
C {ipin.sym} -480 -800 0 0 {name=p11 lab=en_b}
C {lab_wire.sym} 300 -960 0 0 {name=l1 lab=mir}
C {lab_wire.sym} 300 -750 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 300 -800 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 200 -580 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 100 -820 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 500 -820 0 1 {name=l6 lab=x}
C {lab_pin.sym} 260 -680 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 680 -740 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 300 -440 0 0 {name=l9 lab=out}
C {lab_pin.sym} 340 -340 0 0 {name=l10 lab=az}
C {lab_pin.sym} 500 -340 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 600 -340 0 0 {name=l12 lab=az_b}
C {lab_pin.sym} 760 -340 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1080 -340 0 0 {name=l14 lab=az_b}
C {lab_pin.sym} 1240 -340 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1340 -340 0 0 {name=l16 lab=az}
C {lab_pin.sym} 1500 -340 0 1 {name=l17 lab=vdd}
C {lab_wire.sym} 460 -240 0 0 {name=l18 lab=x}
C {lab_wire.sym} 300 -120 0 0 {name=l19 lab=samp}
C {lab_wire.sym} 980 -120 0 0 {name=l20 lab=f}
C {lab_pin.sym} 1080 -20 0 0 {name=l21 lab=az}
C {lab_pin.sym} 1240 -20 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1340 -20 0 0 {name=l23 lab=az_b}
C {lab_pin.sym} 1500 -20 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1500 60 0 1 {name=l25 lab=vref}
C {lab_pin.sym} -120 -180 0 0 {name=l26 lab=smp}
C {lab_pin.sym} 40 -180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 180 -180 0 0 {name=l28 lab=smp_b}
C {lab_pin.sym} 340 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -320 -60 0 0 {name=l30 lab=vbn}
