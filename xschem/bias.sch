v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 120 -610 0 0 0.4 0.4 {}
T {START-UP} 580 -610 0 0 0.4 0.4 {}
T {VREF DIVIDER} 1120 -610 0 0 0.4 0.4 {}
T {BIAS LINE} 600 100 0 0 0.4 0.4 {}
T {L=4 in strong inversion:
1:1 core mirror matching} -100 -500 0 0 0.25 0.25 {}
T {core diode, lvt
for headroom
at ss_cold} 260 -400 0 0 0.25 0.25 {}
T {core diode,
carries I_REF} 215 -150 0 0 0.25 0.25 {}
T {K = 8, wide
for matching} 455 -165 0 0 0.25 0.25 {}
T {sets I_REF,
6.6 uA at tt} 455 -25 0 0 0.25 0.25 {}
T {pulls ng to vss:
core off in sleep} -170 -150 0 0 0.25 0.25 {}
T {pulls pg to vdd:
core off in sleep} 690 -385 0 0 0.25 0.25 {}
T {pulls pg low
from the zero
state} 575 -305 0 0 0.25 0.25 {}
T {no kick path
in sleep} 575 -50 0 0 0.25 0.25 {}
T {holds su high
while sx falls
at wake} 790 -60 0 0 0.25 0.25 {}
T {pulls su high in
sleep to arm the
start-up} 930 -380 0 0 0.25 0.25 {}
T {disarms su once
vbn is charged} 930 -50 0 0 0.25 0.25 {}
T {divider switch, Ron
under 1% of R} 1310 -490 0 0 0.25 0.25 {}
T {73 k over the tap: with
R_DIV_MID the same 100 k
and 9 uA as before} 1200 -385 0 0 0.25 0.25 {}
T {26 k: vlevel
0.132 vdd
over vref} 1200 -285 0 0 0.25 0.25 {}
T {holds vlevel against
the level comparators'
kick, 46 k source} 1480 -290 0 0 0.25 0.25 {}
T {equal to R_DIV_TOP and
R_DIV_MID, vref at vdd/2} 1195 -100 0 0 0.25 0.25 {}
T {about 1.8 pF
decoupling} 1375 -110 0 0 0.25 0.25 {}
T {vref to vss
in sleep} 1570 -110 0 0 0.25 0.25 {}
T {800 um of m2
along the columns} 1775 -110 0 0 0.25 0.25 {}
T {3 I_U into the
vbn diode} 850 210 0 0 0.25 0.25 {}
T {vbn diode:
3 I_U in three
units} 930 520 0 0 0.25 0.25 {}
T {unit copy:
each unit
carries I_U} 1130 520 0 0 0.25 0.25 {}
T {unit copy:
each unit
carries I_U} 1330 520 0 0 0.25 0.25 {}
T {vbn to vss
in sleep} 1570 520 0 0 0.25 0.25 {}
T {800 um of m2
along the columns} 1775 520 0 0 0.25 0.25 {}
N -240 -520 80 -520 {lab=vdd}
N 80 -520 200 -520 {lab=vdd}
N 200 -520 440 -520 {lab=vdd}
N 440 -520 560 -520 {lab=vdd}
N 560 -520 680 -520 {lab=vdd}
N 680 -520 800 -520 {lab=vdd}
N 800 -520 920 -520 {lab=vdd}
N 920 -520 1040 -520 {lab=vdd}
N 1040 -520 1180 -520 {lab=vdd}
N 1180 -520 1300 -520 {lab=vdd}
N 200 -520 200 -450 {lab=vdd}
N 200 -420 80 -420 {lab=vdd}
N 80 -420 80 -520 {lab=vdd}
N 440 -520 440 -450 {lab=vdd}
N 440 -420 560 -420 {lab=vdd}
N 560 -420 560 -520 {lab=vdd}
N 240 -420 320 -420 {lab=pg}
N 320 -420 400 -420 {lab=pg}
N 400 -420 400 -360 {lab=pg}
N 400 -360 440 -360 {lab=pg}
N 440 -390 440 -360 {lab=pg}
N 440 -360 440 -320 {lab=pg}
N 440 -320 440 -230 {lab=pg}
N 440 -320 680 -320 {lab=pg}
N 200 -390 200 -300 {lab=ng}
N 200 -300 200 -260 {lab=ng}
N 200 -260 200 -230 {lab=ng}
N 280 -200 280 -260 {lab=ng}
N 280 -260 200 -260 {lab=ng}
N 240 -200 280 -200 {lab=ng}
N 280 -200 320 -200 {lab=ng}
N 320 -200 400 -200 {lab=ng}
N 200 -300 -40 -300 {lab=ng}
N -40 -300 -40 -230 {lab=ng}
N -40 -170 -40 40 {lab=vss}
N -40 -200 80 -200 {lab=vss}
N 200 -200 80 -200 {lab=vss}
N 80 -200 80 40 {lab=vss}
N 200 -170 200 40 {lab=vss}
N 440 -170 440 -130 {lab=nr}
N 440 -130 440 -90 {lab=nr}
N 440 -30 440 40 {lab=vss}
N 420 -60 380 -60 {lab=vss}
N 380 -60 380 40 {lab=vss}
N 440 -200 560 -200 {lab=vss}
N 680 -220 560 -220 {lab=vss}
N 560 -220 560 -200 {lab=vss}
N 560 -200 560 -100 {lab=vss}
N 680 -100 560 -100 {lab=vss}
N 560 -100 560 40 {lab=vss}
N 680 -520 680 -450 {lab=vdd}
N 680 -390 680 -320 {lab=pg}
N 680 -420 800 -420 {lab=vdd}
N 800 -420 800 -520 {lab=vdd}
N 680 -320 680 -250 {lab=pg}
N 680 -190 680 -160 {lab=sx}
N 680 -160 680 -130 {lab=sx}
N 680 -70 680 40 {lab=vss}
N 720 -220 780 -220 {lab=su}
N 780 -220 920 -220 {lab=su}
N 780 -220 780 -190 {lab=su}
N 780 -130 780 40 {lab=vss}
N 920 -520 920 -450 {lab=vdd}
N 920 -390 920 -220 {lab=su}
N 920 -420 1040 -420 {lab=vdd}
N 1040 -420 1040 -520 {lab=vdd}
N 920 -220 920 -130 {lab=su}
N 920 -70 920 40 {lab=vss}
N 920 -100 1040 -100 {lab=vss}
N 1040 -100 1040 40 {lab=vss}
N 1180 -520 1180 -450 {lab=vdd}
N 1180 -420 1300 -420 {lab=vdd}
N 1300 -420 1300 -520 {lab=vdd}
N 1180 -390 1180 -380 {lab=dtop}
N 1180 -380 1180 -370 {lab=dtop}
N 1180 -310 1180 -300 {lab=vlevel}
N 1180 -300 1180 -290 {lab=vlevel}
N 1180 -300 1460 -300 {lab=vlevel}
N 1460 -300 1880 -300 {lab=vlevel}
N 1180 -230 1180 -220 {lab=vref}
N 1180 -220 1180 -170 {lab=vref}
N 1180 -110 1180 40 {lab=vss}
N 1160 -340 1120 -340 {lab=vss}
N 1120 -340 1120 -260 {lab=vss}
N 1160 -260 1120 -260 {lab=vss}
N 1120 -260 1120 -140 {lab=vss}
N 1160 -140 1120 -140 {lab=vss}
N 1120 -140 1120 40 {lab=vss}
N 1180 -220 1360 -220 {lab=vref}
N 1360 -220 1560 -220 {lab=vref}
N 1560 -220 1760 -220 {lab=vref}
N 1760 -220 1880 -220 {lab=vref}
N 1360 -220 1360 -190 {lab=vref}
N 1360 -130 1360 40 {lab=vss}
N 1560 -220 1560 -190 {lab=vref}
N 1560 -130 1560 40 {lab=vss}
N 1560 -160 1680 -160 {lab=vss}
N 1680 -160 1680 40 {lab=vss}
N 1760 -220 1760 -190 {lab=vref}
N 1760 -130 1760 40 {lab=vss}
N -240 40 -40 40 {lab=vss}
N -40 40 80 40 {lab=vss}
N 80 40 200 40 {lab=vss}
N 200 40 380 40 {lab=vss}
N 380 40 440 40 {lab=vss}
N 440 40 560 40 {lab=vss}
N 560 40 680 40 {lab=vss}
N 680 40 780 40 {lab=vss}
N 780 40 920 40 {lab=vss}
N 920 40 1040 40 {lab=vss}
N 1040 40 1120 40 {lab=vss}
N 1120 40 1180 40 {lab=vss}
N 1180 40 1360 40 {lab=vss}
N 1360 40 1560 40 {lab=vss}
N 1560 40 1680 40 {lab=vss}
N 1680 40 1760 40 {lab=vss}
N 600 180 720 180 {lab=vdd}
N 720 180 840 180 {lab=vdd}
N 720 180 720 250 {lab=vdd}
N 720 280 840 280 {lab=vdd}
N 840 280 840 180 {lab=vdd}
N 720 310 720 400 {lab=vbn}
N 720 400 860 400 {lab=vbn}
N 860 400 920 400 {lab=vbn}
N 920 400 1060 400 {lab=vbn}
N 1060 400 1120 400 {lab=vbn}
N 1120 400 1260 400 {lab=vbn}
N 1260 400 1320 400 {lab=vbn}
N 1320 400 1560 400 {lab=vbn}
N 1560 400 1760 400 {lab=vbn}
N 1760 400 1880 400 {lab=vbn}
N 880 480 860 480 {lab=vbn}
N 860 480 860 400 {lab=vbn}
N 920 450 920 400 {lab=vbn}
N 920 510 920 600 {lab=vss}
N 920 480 1040 480 {lab=vss}
N 1040 480 1040 600 {lab=vss}
N 1080 480 1060 480 {lab=vbn}
N 1060 480 1060 400 {lab=vbn}
N 1120 450 1120 400 {lab=vbn}
N 1120 510 1120 600 {lab=vss}
N 1120 480 1240 480 {lab=vss}
N 1240 480 1240 600 {lab=vss}
N 1280 480 1260 480 {lab=vbn}
N 1260 480 1260 400 {lab=vbn}
N 1320 450 1320 400 {lab=vbn}
N 1320 510 1320 600 {lab=vss}
N 1320 480 1440 480 {lab=vss}
N 1440 480 1440 600 {lab=vss}
N 1560 450 1560 400 {lab=vbn}
N 1560 510 1560 600 {lab=vss}
N 1560 480 1680 480 {lab=vss}
N 1680 480 1680 600 {lab=vss}
N 1760 450 1760 400 {lab=vbn}
N 1760 510 1760 600 {lab=vss}
N -240 600 920 600 {lab=vss}
N 920 600 1040 600 {lab=vss}
N 1040 600 1120 600 {lab=vss}
N 1120 600 1240 600 {lab=vss}
N 1240 600 1320 600 {lab=vss}
N 1320 600 1440 600 {lab=vss}
N 1440 600 1560 600 {lab=vss}
N 1560 600 1680 600 {lab=vss}
N 1680 600 1760 600 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -420 0 1 {name=M_CORE_P1 W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -420 0 0 {name=M_CORE_P2 W=8 L=4 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 1 {name=M_CORE_N1 W=6 L=2 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=M_CORE_N2 W=48 L=2 nf=1 mult=1 ad=13.92 pd=96.58 as=13.92 ps=96.58 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 -60 0 0 {name=R_CORE W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 280 0 0 {name=M_VBN_P W=3.6 L=4 nf=1 mult=1 ad=1.044 pd=7.78 as=1.044 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M_VBN_N1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=M_VBN_N2 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=M_VBN_N3 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -420 0 0 {name=M_SU_PRE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M_SU_SENSE W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 1 {name=M_SU_KICK W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 1 {name=M_SU_EN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -420 0 0 {name=M_PD_PG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 -200 0 0 {name=M_PD_NG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 480 0 0 {name=M_PD_VBN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -160 0 0 {name=M_PD_VREF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -420 0 0 {name=M_DIV_SW W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1180 -340 0 0 {name=R_DIV_TOP W=0.35 L=73 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1180 -260 0 0 {name=R_DIV_MID W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1180 -140 0 0 {name=R_DIV_BOT W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -160 0 0 {name=C_VREF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 480 0 0 {name=C_wire_vbn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -160 0 0 {name=C_wire_vref model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -270 0 0 {name=C_VLEVEL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -160 0 0 {name=C_SU model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {iopin.sym} -240 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 -440 0 0 {name=p3 lab=en}
C {ipin.sym} -240 -400 0 0 {name=p4 lab=en_b}
C {opin.sym} 1880 400 0 0 {name=p5 lab=vbn}
C {opin.sym} 1880 -220 0 0 {name=p6 lab=vref}
C {opin.sym} 1880 -300 0 0 {name=p7 lab=vlevel}
C {lab_wire.sym} 320 -420 0 0 {name=l1 lab=pg}
C {lab_wire.sym} 320 -200 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 440 -130 0 0 {name=l3 lab=nr}
C {lab_pin.sym} -80 -200 0 0 {name=l4 lab=en_b}
C {lab_pin.sym} 640 -420 0 0 {name=l5 lab=en}
C {lab_pin.sym} 680 -160 0 1 {name=l6 lab=sx}
C {lab_pin.sym} 720 -100 0 1 {name=l7 lab=en}
C {lab_wire.sym} 780 -220 0 0 {name=l8 lab=su}
C {lab_pin.sym} 880 -420 0 0 {name=l9 lab=en}
C {lab_pin.sym} 880 -100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1140 -420 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 1180 -380 0 0 {name=l12 lab=dtop}
C {lab_pin.sym} 1520 -160 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} -240 40 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 600 180 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 680 280 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1520 480 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 1460 -240 0 0 {name=l18 lab=vss}
