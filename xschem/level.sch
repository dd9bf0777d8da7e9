v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EVEN COMPARATOR} -1240 -1140 0 0 0.4 0.4 {}
T {ODD COMPARATOR} 400 -1140 0 0 0.4 0.4 {}
T {SECOND STAGES} -1220 -420 0 0 0.4 0.4 {}
T {LEVEL NAND} 0 -420 0 0 0.4 0.4 {}
T {y drives the diode side of each pair, whose drain
hardly moves when the comparator trips, so y_e and
y_o see little kick. vlevel takes the output swing,
and the bias cell's C_VLEVEL holds it.} -300 -1100 0 0 0.25 0.25 {}
T {out only falls to the tail, up to 0.8 V at ff_hot. M_CS has the mirror's W/L,
so against a 1 I_U sink it switches where the pair balances and restores the rails.} -1220 -380 0 0 0.25 0.25 {}
T {lvt 6/3 in weak inversion:
headroom at ss_cold} -910 -872 0 1 0.2 0.2 {}
T {same as M_LDE,
18 um2 for matching} -490 -872 0 0 0.2 0.2 {}
T {standard Vt 4/2, 8 um2:
half the lvt mismatch} -950 -692 0 1 0.2 0.2 {}
T {same as M_INE} -450 -692 0 0 0.2 0.2 {}
T {2 I_U units:
tail of the pair} -690 -532 0 0 0.2 0.2 {}
T {same as M_LDE,
18 um2 for matching} 490 -872 0 1 0.2 0.2 {}
T {lvt 6/3 in weak inversion:
headroom at ss_cold} 910 -872 0 0 0.2 0.2 {}
T {same as M_INE} 450 -692 0 1 0.2 0.2 {}
T {standard Vt 4/2, 8 um2:
half the lvt mismatch} 950 -692 0 0 0.2 0.2 {}
T {2 I_U units:
tail of the pair} 710 -532 0 0 0.2 0.2 {}
T {minimum: holds out
low in sleep} -1050 8 0 0 0.2 0.2 {}
T {lvt 1/0.5, the mirror's
W/L: trips at balance} -870 -152 0 0 0.2 0.2 {}
T {1 I_U: pulls ok low
once out is high} -870 8 0 0 0.2 0.2 {}
T {minimum: holds out
low in sleep} -490 8 0 0 0.2 0.2 {}
T {lvt 1/0.5, the mirror's
W/L: trips at balance} -310 -152 0 0 0.2 0.2 {}
T {1 I_U: pulls ok low
once out is high} -310 8 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 90 -152 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 350 -152 0 0 0.2 0.2 {}
T {minimum: only drives
the level line} 90 -12 0 0 0.2 0.2 {}
T {minimum: only drives
the level line} 90 108 0 0 0.2 0.2 {}
T {wire load: 100 um
of m2 to the drivers} 435 -75 0 0 0.2 0.2 {}
N -1500 -1000 -900 -1000 {lab=vdd}
N -900 -1000 -500 -1000 {lab=vdd}
N -500 -1000 500 -1000 {lab=vdd}
N 500 -1000 900 -1000 {lab=vdd}
N -900 -1000 -900 -930 {lab=vdd}
N -900 -930 -900 -900 {lab=vdd}
N -500 -1000 -500 -930 {lab=vdd}
N -500 -930 -500 -900 {lab=vdd}
N -900 -870 -900 -840 {lab=mir_e}
N -860 -900 -860 -840 {lab=mir_e}
N -860 -840 -900 -840 {lab=mir_e}
N -900 -840 -900 -750 {lab=mir_e}
N -860 -900 -700 -900 {lab=mir_e}
N -700 -900 -540 -900 {lab=mir_e}
N -500 -870 -500 -800 {lab=out_e}
N -500 -800 -500 -750 {lab=out_e}
N -500 -800 -400 -800 {lab=out_e}
N -900 -720 -700 -720 {lab=vss}
N -700 -720 -500 -720 {lab=vss}
N -700 -720 -700 -700 {lab=vss}
N -900 -690 -900 -640 {lab=tail_e}
N -900 -640 -800 -640 {lab=tail_e}
N -800 -640 -700 -640 {lab=tail_e}
N -700 -640 -500 -640 {lab=tail_e}
N -500 -690 -500 -640 {lab=tail_e}
N -700 -640 -700 -590 {lab=tail_e}
N -700 -560 -700 -530 {lab=vss}
N -700 -530 -700 -460 {lab=vss}
N 900 -1000 900 -930 {lab=vdd}
N 900 -930 900 -900 {lab=vdd}
N 500 -1000 500 -930 {lab=vdd}
N 500 -930 500 -900 {lab=vdd}
N 900 -870 900 -840 {lab=mir_o}
N 860 -900 860 -840 {lab=mir_o}
N 860 -840 900 -840 {lab=mir_o}
N 900 -840 900 -750 {lab=mir_o}
N 540 -900 700 -900 {lab=mir_o}
N 700 -900 860 -900 {lab=mir_o}
N 500 -870 500 -800 {lab=out_o}
N 500 -800 500 -750 {lab=out_o}
N 400 -800 500 -800 {lab=out_o}
N 500 -720 700 -720 {lab=vss}
N 700 -720 900 -720 {lab=vss}
N 700 -720 700 -700 {lab=vss}
N 500 -690 500 -640 {lab=tail_o}
N 500 -640 700 -640 {lab=tail_o}
N 700 -640 800 -640 {lab=tail_o}
N 800 -640 900 -640 {lab=tail_o}
N 900 -690 900 -640 {lab=tail_o}
N 700 -640 700 -590 {lab=tail_o}
N 700 -560 700 -530 {lab=vss}
N 700 -530 700 -460 {lab=vss}
N -1260 -460 -700 -460 {lab=vss}
N -700 -460 700 -460 {lab=vss}
N -1220 -280 -880 -280 {lab=vdd}
N -880 -280 -320 -280 {lab=vdd}
N -320 -280 80 -280 {lab=vdd}
N 80 -280 340 -280 {lab=vdd}
N -1220 -180 -1060 -180 {lab=out_e}
N -1060 -180 -920 -180 {lab=out_e}
N -1060 -180 -1060 -50 {lab=out_e}
N -1060 -20 -1060 10 {lab=vss}
N -1060 10 -1060 160 {lab=vss}
N -880 -280 -880 -210 {lab=vdd}
N -880 -210 -880 -180 {lab=vdd}
N -880 -150 -880 -100 {lab=ok_e}
N -880 -100 -880 -50 {lab=ok_e}
N -880 -100 -760 -100 {lab=ok_e}
N -880 -20 -880 10 {lab=vss}
N -880 10 -880 160 {lab=vss}
N -660 -180 -500 -180 {lab=out_o}
N -500 -180 -360 -180 {lab=out_o}
N -500 -180 -500 -50 {lab=out_o}
N -500 -20 -500 10 {lab=vss}
N -500 10 -500 160 {lab=vss}
N -320 -280 -320 -210 {lab=vdd}
N -320 -210 -320 -180 {lab=vdd}
N -320 -150 -320 -100 {lab=ok_o}
N -320 -100 -320 -50 {lab=ok_o}
N -320 -100 -200 -100 {lab=ok_o}
N -320 -20 -320 10 {lab=vss}
N -320 10 -320 160 {lab=vss}
N 80 -280 80 -210 {lab=vdd}
N 80 -210 80 -180 {lab=vdd}
N 340 -280 340 -210 {lab=vdd}
N 340 -210 340 -180 {lab=vdd}
N 80 -150 80 -110 {lab=level}
N 340 -150 340 -110 {lab=level}
N 80 -110 340 -110 {lab=level}
N 340 -110 420 -110 {lab=level}
N 420 -110 480 -110 {lab=level}
N 80 -110 80 -70 {lab=level}
N 80 -40 200 -40 {lab=vss}
N 80 -10 80 20 {lab=mid}
N 80 20 80 50 {lab=mid}
N 80 80 80 110 {lab=vss}
N 80 110 80 160 {lab=vss}
N 420 -50 420 160 {lab=vss}
N -1500 160 -1060 160 {lab=vss}
N -1060 160 -880 160 {lab=vss}
N -880 160 -500 160 {lab=vss}
N -500 160 -320 160 {lab=vss}
N -320 160 80 160 {lab=vss}
N 80 160 420 160 {lab=vss}
C {iopin.sym} -1500 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -1500 -900 0 0 {name=p3 lab=vbn}
C {ipin.sym} -1500 -860 0 0 {name=p4 lab=en_b}
C {ipin.sym} -1500 -820 0 0 {name=p5 lab=y_e}
C {ipin.sym} -1500 -780 0 0 {name=p6 lab=y_o}
C {ipin.sym} -1500 -740 0 0 {name=p7 lab=vlevel}
C {opin.sym} 480 -110 0 0 {name=p8 lab=level}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -900 0 1 {name=M_LDE W=6 L=3 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -900 0 0 {name=M_LOE W=6 L=3 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -700 -900 0 0 {name=l1 lab=mir_e}
C {lab_pin.sym} -400 -800 0 1 {name=l2 lab=out_e}
C {sky130_fd_pr/nfet_01v8.sym} -920 -720 0 0 {name=M_INE W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -720 0 0 {name=l3 lab=y_e}
C {sky130_fd_pr/nfet_01v8.sym} -480 -720 0 1 {name=M_REFE W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -720 0 1 {name=l4 lab=vlevel}
C {lab_pin.sym} -700 -700 0 0 {name=l5 lab=vss}
C {lab_wire.sym} -800 -640 0 0 {name=l6 lab=tail_e}
C {sky130_fd_pr/nfet_01v8.sym} -720 -560 0 0 {name=M_TAILE W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 -560 0 0 {name=l7 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -900 0 0 {name=M_LDO W=6 L=3 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -900 0 1 {name=M_LOO W=6 L=3 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 700 -900 0 0 {name=l8 lab=mir_o}
C {lab_pin.sym} 400 -800 0 0 {name=l9 lab=out_o}
C {sky130_fd_pr/nfet_01v8.sym} 920 -720 0 1 {name=M_INO W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -720 0 1 {name=l10 lab=y_o}
C {sky130_fd_pr/nfet_01v8.sym} 480 -720 0 0 {name=M_REFO W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -720 0 0 {name=l11 lab=vlevel}
C {lab_pin.sym} 700 -700 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 800 -640 0 0 {name=l13 lab=tail_o}
C {sky130_fd_pr/nfet_01v8.sym} 680 -560 0 0 {name=M_TAILO W=2 L=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -560 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -1260 -460 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -1220 -280 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -1220 -180 0 0 {name=l17 lab=out_e}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -20 0 0 {name=M_OFFE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 -20 0 0 {name=l18 lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -180 0 0 {name=M_CSE W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 -20 0 0 {name=M_SINKE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -20 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} -760 -100 0 1 {name=l20 lab=ok_e}
C {lab_pin.sym} -660 -180 0 0 {name=l21 lab=out_o}
C {sky130_fd_pr/nfet_01v8.sym} -520 -20 0 0 {name=M_OFFO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -20 0 0 {name=l22 lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -180 0 0 {name=M_CSO W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 -20 0 0 {name=M_SINKO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -20 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} -200 -100 0 1 {name=l24 lab=ok_o}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -180 0 0 {name=M_NANDP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 40 -180 0 0 {name=l25 lab=ok_e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -180 0 0 {name=M_NANDP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l26 lab=ok_o}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=M_NANDN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l27 lab=ok_e}
C {lab_pin.sym} 200 -40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 80 20 0 0 {name=l29 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=M_NANDN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 80 0 0 {name=l30 lab=ok_o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -80 0 0 {name=C_wire_level model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
