v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EVEN FOLLOWER AND COMPARATOR} -1240 -1140 0 0 0.4 0.4 {}
T {REPLICA OF THE WINNER'S LOAD} -240 -1140 0 0 0.4 0.4 {}
T {ODD FOLLOWER AND COMPARATOR} 500 -1140 0 0 0.4 0.4 {}
T {SECOND STAGES} -1220 -420 0 0 0.4 0.4 {}
T {CLIP NAND} 0 -420 0 0 0.4 0.4 {}
T {r sits at the winner's a node. t is n UT ln2 above the WTA tail and M_CT
adds n UT ln4 more, so cmp rises with about 70 mV left on the winner's M_A,
while y still passes the difference between the groups.} -240 -1100 0 0 0.25 0.25 {}
T {cmp only falls to cs (up to 0.67 V at ff_hot), which would leave an inverter
conducting. A common-source stage on a 1 I_U sink restores the rails.} -1220 -380 0 0 0.25 0.25 {}
T {W=32 at 1 I_U, half the
density of the WTA's M_F} -1190 -772 0 0 0.2 0.2 {}
T {1 I_U unit, W=1 like
the WTA tail units} -1190 -532 0 0 0.2 0.2 {}
T {L=2: high output
resistance, sharp trip} -910 -872 0 1 0.2 0.2 {}
T {L=2: high output
resistance, sharp trip} -490 -872 0 0 0.2 0.2 {}
T {W=32, 4x M_CR:
n UT ln4 more} -890 -692 0 0 0.2 0.2 {}
T {W=8, L=2 for
matching to M_CT} -510 -692 0 1 0.2 0.2 {}
T {1 I_U unit: tail of
the comparator} -690 -532 0 0 0.2 0.2 {}
T {same device as M_B,
same model bin} 10 -872 0 0 0.2 0.2 {}
T {1 of the 4 I_U
of a winner} -230 -532 0 0 0.2 0.2 {}
T {1 of the 4 I_U
of a winner} -70 -532 0 0 0.2 0.2 {}
T {1 of the 4 I_U
of a winner} 90 -532 0 0 0.2 0.2 {}
T {1 of the 4 I_U
of a winner} 250 -532 0 0 0.2 0.2 {}
T {L=2: high output
resistance, sharp trip} 490 -872 0 1 0.2 0.2 {}
T {L=2: high output
resistance, sharp trip} 910 -872 0 0 0.2 0.2 {}
T {W=8, L=2 for
matching to M_CT} 510 -692 0 0 0.2 0.2 {}
T {W=32, 4x M_CR:
n UT ln4 more} 890 -692 0 1 0.2 0.2 {}
T {1 I_U unit: tail of
the comparator} 710 -532 0 0 0.2 0.2 {}
T {W=32 at 1 I_U, half the
density of the WTA's M_F} 1190 -772 0 1 0.2 0.2 {}
T {1 I_U unit, W=1 like
the WTA tail units} 1190 -532 0 1 0.2 0.2 {}
T {minimum: holds cmp
low in sleep} -1050 8 0 0 0.2 0.2 {}
T {hvt 0.42/1: stays on at
cmp's 0.67 V low} -870 -152 0 0 0.2 0.2 {}
T {1 I_U: pulls ok low
once cmp is high} -870 8 0 0 0.2 0.2 {}
T {minimum: holds cmp
low in sleep} -490 8 0 0 0.2 0.2 {}
T {hvt 0.42/1: stays on at
cmp's 0.67 V low} -310 -152 0 0 0.2 0.2 {}
T {1 I_U: pulls ok low
once cmp is high} -310 8 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 90 -152 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 350 -152 0 0 0.2 0.2 {}
T {minimum: only drives
the clip line} 90 -12 0 0 0.2 0.2 {}
T {minimum: only drives
the clip line} 90 108 0 0 0.2 0.2 {}
T {minimum: holds te low in
sleep, so M_CTE is off} -1190 -700 0 0 0.2 0.2 {}
T {minimum: holds to low in
sleep, so M_CTO is off} 1190 -700 0 1 0.2 0.2 {}
N -1500 -1000 -1200 -1000 {lab=vdd}
N -1200 -1000 -900 -1000 {lab=vdd}
N -900 -1000 -500 -1000 {lab=vdd}
N -500 -1000 0 -1000 {lab=vdd}
N 0 -1000 500 -1000 {lab=vdd}
N 500 -1000 900 -1000 {lab=vdd}
N 900 -1000 1200 -1000 {lab=vdd}
N -1200 -1000 -1200 -830 {lab=vdd}
N -1200 -800 -1080 -800 {lab=vss}
N -1200 -770 -1200 -720 {lab=te}
N -1200 -720 -1080 -720 {lab=te}
N -1080 -720 -1000 -720 {lab=te}
N -1000 -720 -940 -720 {lab=te}
N -1000 -720 -1000 -660 {lab=te}
N -1000 -630 -1000 -600 {lab=vss}
N -1200 -720 -1200 -590 {lab=te}
N -1200 -560 -1200 -530 {lab=vss}
N -1200 -530 -1200 -460 {lab=vss}
N -900 -1000 -900 -930 {lab=vdd}
N -900 -930 -900 -900 {lab=vdd}
N -900 -870 -900 -840 {lab=mir_e}
N -860 -900 -860 -840 {lab=mir_e}
N -860 -840 -900 -840 {lab=mir_e}
N -900 -840 -900 -750 {lab=mir_e}
N -860 -900 -700 -900 {lab=mir_e}
N -700 -900 -540 -900 {lab=mir_e}
N -500 -1000 -500 -930 {lab=vdd}
N -500 -930 -500 -900 {lab=vdd}
N -500 -870 -500 -800 {lab=cmp_e}
N -500 -800 -500 -750 {lab=cmp_e}
N -500 -800 -400 -800 {lab=cmp_e}
N -900 -720 -700 -720 {lab=vss}
N -700 -720 -500 -720 {lab=vss}
N -700 -720 -700 -700 {lab=vss}
N -900 -690 -900 -640 {lab=cs_e}
N -900 -640 -800 -640 {lab=cs_e}
N -800 -640 -700 -640 {lab=cs_e}
N -700 -640 -500 -640 {lab=cs_e}
N -500 -690 -500 -640 {lab=cs_e}
N -700 -640 -700 -590 {lab=cs_e}
N -700 -560 -700 -530 {lab=vss}
N -700 -530 -700 -460 {lab=vss}
N 0 -1000 0 -930 {lab=vdd}
N 0 -930 0 -900 {lab=vdd}
N 0 -870 0 -840 {lab=r}
N -40 -900 -40 -840 {lab=r}
N -40 -840 0 -840 {lab=r}
N 0 -840 0 -720 {lab=r}
N -460 -720 -240 -720 {lab=r}
N -240 -720 0 -720 {lab=r}
N 0 -720 460 -720 {lab=r}
N 0 -720 0 -640 {lab=r}
N -240 -640 -80 -640 {lab=r}
N -80 -640 0 -640 {lab=r}
N 0 -640 80 -640 {lab=r}
N 80 -640 240 -640 {lab=r}
N -240 -640 -240 -590 {lab=r}
N -80 -640 -80 -590 {lab=r}
N 80 -640 80 -590 {lab=r}
N 240 -640 240 -590 {lab=r}
N -240 -560 -240 -530 {lab=vss}
N -240 -530 -240 -460 {lab=vss}
N -80 -560 -80 -530 {lab=vss}
N -80 -530 -80 -460 {lab=vss}
N 80 -560 80 -530 {lab=vss}
N 80 -530 80 -460 {lab=vss}
N 240 -560 240 -530 {lab=vss}
N 240 -530 240 -460 {lab=vss}
N 500 -1000 500 -930 {lab=vdd}
N 500 -930 500 -900 {lab=vdd}
N 500 -870 500 -800 {lab=cmp_o}
N 500 -800 500 -750 {lab=cmp_o}
N 400 -800 500 -800 {lab=cmp_o}
N 540 -900 700 -900 {lab=mir_o}
N 700 -900 860 -900 {lab=mir_o}
N 860 -900 860 -840 {lab=mir_o}
N 860 -840 900 -840 {lab=mir_o}
N 900 -870 900 -840 {lab=mir_o}
N 900 -840 900 -750 {lab=mir_o}
N 900 -1000 900 -930 {lab=vdd}
N 900 -930 900 -900 {lab=vdd}
N 500 -720 700 -720 {lab=vss}
N 700 -720 900 -720 {lab=vss}
N 700 -720 700 -700 {lab=vss}
N 500 -690 500 -640 {lab=cs_o}
N 500 -640 700 -640 {lab=cs_o}
N 700 -640 800 -640 {lab=cs_o}
N 800 -640 900 -640 {lab=cs_o}
N 900 -690 900 -640 {lab=cs_o}
N 700 -640 700 -590 {lab=cs_o}
N 700 -560 700 -530 {lab=vss}
N 700 -530 700 -460 {lab=vss}
N 1200 -1000 1200 -830 {lab=vdd}
N 1080 -800 1200 -800 {lab=vss}
N 1200 -770 1200 -720 {lab=to}
N 940 -720 1000 -720 {lab=to}
N 1000 -720 1080 -720 {lab=to}
N 1000 -720 1000 -660 {lab=to}
N 1000 -630 1000 -600 {lab=vss}
N 1080 -720 1200 -720 {lab=to}
N 1200 -720 1200 -590 {lab=to}
N 1200 -560 1200 -530 {lab=vss}
N 1200 -530 1200 -460 {lab=vss}
N -1260 -460 -1200 -460 {lab=vss}
N -1200 -460 -700 -460 {lab=vss}
N -700 -460 -240 -460 {lab=vss}
N -240 -460 -80 -460 {lab=vss}
N -80 -460 80 -460 {lab=vss}
N 80 -460 240 -460 {lab=vss}
N 240 -460 700 -460 {lab=vss}
N 700 -460 1200 -460 {lab=vss}
N -1220 -280 -880 -280 {lab=vdd}
N -880 -280 -320 -280 {lab=vdd}
N -320 -280 80 -280 {lab=vdd}
N 80 -280 340 -280 {lab=vdd}
N -1220 -180 -1060 -180 {lab=cmp_e}
N -1060 -180 -920 -180 {lab=cmp_e}
N -1060 -180 -1060 -50 {lab=cmp_e}
N -1060 -20 -1060 10 {lab=vss}
N -1060 10 -1060 160 {lab=vss}
N -880 -280 -880 -210 {lab=vdd}
N -880 -210 -880 -180 {lab=vdd}
N -880 -150 -880 -100 {lab=ok_e}
N -880 -100 -880 -50 {lab=ok_e}
N -880 -100 -760 -100 {lab=ok_e}
N -880 -20 -880 10 {lab=vss}
N -880 10 -880 160 {lab=vss}
N -660 -180 -500 -180 {lab=cmp_o}
N -500 -180 -360 -180 {lab=cmp_o}
N -500 -180 -500 -50 {lab=cmp_o}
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
N 80 -150 80 -110 {lab=clip}
N 340 -150 340 -110 {lab=clip}
N 80 -110 340 -110 {lab=clip}
N 340 -110 480 -110 {lab=clip}
N 80 -110 80 -70 {lab=clip}
N 80 -40 200 -40 {lab=vss}
N 80 -10 80 20 {lab=mid}
N 80 20 80 50 {lab=mid}
N 80 80 80 110 {lab=vss}
N 80 110 80 160 {lab=vss}
N -1500 160 -1060 160 {lab=vss}
N -1060 160 -880 160 {lab=vss}
N -880 160 -500 160 {lab=vss}
N -500 160 -320 160 {lab=vss}
N -320 160 80 160 {lab=vss}
C {iopin.sym} -1500 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -1500 -900 0 0 {name=p3 lab=vbn}
C {ipin.sym} -1500 -860 0 0 {name=p4 lab=en_b}
C {ipin.sym} -1500 -820 0 0 {name=p5 lab=y_e}
C {ipin.sym} -1500 -780 0 0 {name=p6 lab=y_o}
C {opin.sym} 480 -110 0 0 {name=p7 lab=clip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -900 0 0 {name=M_RLOAD W=4 L=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -240 -720 0 0 {name=l1 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} -260 -560 0 0 {name=M_RSINK0 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -560 0 0 {name=l2 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} -100 -560 0 0 {name=M_RSINK1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -560 0 0 {name=l3 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 60 -560 0 0 {name=M_RSINK2 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -560 0 0 {name=l4 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 220 -560 0 0 {name=M_RSINK3 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -560 0 0 {name=l5 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1220 -800 0 0 {name=M_FOLE W=32 L=1 nf=2 mult=1 ad=4.64 pd=32.58 as=9.28 ps=65.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1240 -800 0 0 {name=l6 lab=y_e}
C {lab_pin.sym} -1080 -800 0 1 {name=l7 lab=vss}
C {lab_wire.sym} -1080 -720 0 0 {name=l8 lab=te}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -560 0 0 {name=M_FSINKE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1240 -560 0 0 {name=l9 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 -720 0 0 {name=M_CTE W=32 L=2 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -720 0 1 {name=M_CRE W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -700 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -880 -900 0 1 {name=M_LDE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -520 -900 0 0 {name=M_LOE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} -700 -900 0 0 {name=l11 lab=mir_e}
C {lab_pin.sym} -400 -800 0 1 {name=l12 lab=cmp_e}
C {lab_wire.sym} -800 -640 0 0 {name=l13 lab=cs_e}
C {sky130_fd_pr/nfet_01v8.sym} -720 -560 0 0 {name=M_CTAILE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 -560 0 0 {name=l14 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -720 0 0 {name=M_CRO W=8 L=2 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -720 0 1 {name=M_CTO W=32 L=2 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -700 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -900 0 1 {name=M_LOO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -900 0 0 {name=M_LDO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 700 -900 0 0 {name=l16 lab=mir_o}
C {lab_pin.sym} 400 -800 0 0 {name=l17 lab=cmp_o}
C {lab_wire.sym} 800 -640 0 0 {name=l18 lab=cs_o}
C {sky130_fd_pr/nfet_01v8.sym} 680 -560 0 0 {name=M_CTAILO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -560 0 0 {name=l19 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -800 0 1 {name=M_FOLO W=32 L=1 nf=2 mult=1 ad=4.64 pd=32.58 as=9.28 ps=65.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -800 0 1 {name=l20 lab=y_o}
C {lab_pin.sym} 1080 -800 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 1080 -720 0 0 {name=l22 lab=to}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -560 0 1 {name=M_FSINKO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -560 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} -1260 -460 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -1220 -280 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -1220 -180 0 0 {name=l26 lab=cmp_e}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -20 0 0 {name=M_OFFE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 -20 0 0 {name=l27 lab=en_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -900 -180 0 0 {name=M_CSE W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 -20 0 0 {name=M_CSSINKE W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -20 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -760 -100 0 1 {name=l29 lab=ok_e}
C {lab_pin.sym} -660 -180 0 0 {name=l30 lab=cmp_o}
C {sky130_fd_pr/nfet_01v8.sym} -520 -20 0 0 {name=M_OFFO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -20 0 0 {name=l31 lab=en_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -340 -180 0 0 {name=M_CSO W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 -20 0 0 {name=M_CSSINKO W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -20 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} -200 -100 0 1 {name=l33 lab=ok_o}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -180 0 0 {name=M_NANDP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 40 -180 0 0 {name=l34 lab=ok_e}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -180 0 0 {name=M_NANDP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l35 lab=ok_o}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=M_NANDN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l36 lab=ok_e}
C {lab_pin.sym} 200 -40 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 80 20 0 0 {name=l38 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=M_NANDN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 80 0 0 {name=l39 lab=ok_o}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -630 0 0 {name=M_PDE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1040 -630 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} -1000 -600 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -630 0 1 {name=M_PDO W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -630 0 1 {name=l42 lab=en_b}
C {lab_pin.sym} 1000 -600 0 1 {name=l43 lab=vss}
