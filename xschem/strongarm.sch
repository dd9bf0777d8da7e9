v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM LATCH} -200 -680 0 0 0.4 0.4 {}
T {ISOLATING INVERTERS} 800 -680 0 0 0.4 0.4 {}
T {NAND SR LATCH} 1440 -680 0 0 0.4 0.4 {}
T {OUTPUT BUFFER} 2120 -680 0 0 0.4 0.4 {}
T {1/0.5 sized for offset
in regeneration} -90 -412 0 1 0.2 0.2 {}
T {1/0.5 sized for offset
in regeneration} 90 -412 0 0 0.2 0.2 {}
T {1/0.5 sized for offset
in regeneration} -90 -212 0 1 0.2 0.2 {}
T {1/0.5 sized for offset
in regeneration} 90 -212 0 0 0.2 0.2 {}
T {minimum: precharges
latch_p while clk is low} -410 -412 0 0 0.2 0.2 {}
T {minimum: precharges
latch_n while clk is low} 410 -412 0 1 0.2 0.2 {}
T {minimum: precharges
drain_p, clears memory} -570 -212 0 0 0.2 0.2 {}
T {minimum: precharges
drain_n, clears memory} 570 -212 0 1 0.2 0.2 {}
T {40 um2 in 2 fingers: offset
under 1.6 mV, common centroid} -90 48 0 1 0.2 0.2 {}
T {40 um2 in 2 fingers: offset
under 1.6 mV, common centroid} 90 48 0 0 0.2 0.2 {}
T {0.42/2: slow tail edge,
less kickback} 10 328 0 0 0.2 0.2 {}
T {hvt: low sleep leakage,
equal load either state} 930 -412 0 0 0.2 0.2 {}
T {isolates latch_p: equal
load in either state} 930 -132 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1190 -412 0 0 0.2 0.2 {}
T {minimum: only drives
the SR latch} 1190 -132 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1530 -412 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1850 -412 0 1 0.2 0.2 {}
T {SR latch, minimum:
holds the decision} 1530 -232 0 0 0.2 0.2 {}
T {SR latch, minimum:
holds the decision} 1510 -132 0 1 0.2 0.2 {}
T {hvt: low sleep leakage,
equal load either state} 930 128 0 0 0.2 0.2 {}
T {isolates latch_n: equal
load in either state} 930 388 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1190 128 0 0 0.2 0.2 {}
T {minimum: only drives
the SR latch} 1190 388 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1530 128 0 0 0.2 0.2 {}
T {hvt, minimum: low
sleep leakage} 1850 128 0 1 0.2 0.2 {}
T {SR latch, minimum:
holds the decision} 1530 308 0 0 0.2 0.2 {}
T {SR latch, minimum:
holds the decision} 1510 428 0 1 0.2 0.2 {}
T {hvt, 2x W: balances
the rise, low leakage} 2230 128 0 0 0.2 0.2 {}
T {minimum: drives dec
to the controller} 2230 388 0 0 0.2 0.2 {}
N -900 -560 -580 -560 {lab=vdd}
N -580 -560 -420 -560 {lab=vdd}
N -420 -560 -80 -560 {lab=vdd}
N -80 -560 80 -560 {lab=vdd}
N 80 -560 420 -560 {lab=vdd}
N 420 -560 580 -560 {lab=vdd}
N 580 -560 920 -560 {lab=vdd}
N 920 -560 1180 -560 {lab=vdd}
N 1180 -560 1520 -560 {lab=vdd}
N 1520 -560 1860 -560 {lab=vdd}
N 1860 -560 2220 -560 {lab=vdd}
N -580 -560 -580 -270 {lab=vdd}
N -580 -270 -580 -240 {lab=vdd}
N -420 -560 -420 -470 {lab=vdd}
N -420 -470 -420 -440 {lab=vdd}
N -80 -560 -80 -470 {lab=vdd}
N -80 -470 -80 -440 {lab=vdd}
N 80 -560 80 -470 {lab=vdd}
N 80 -470 80 -440 {lab=vdd}
N 420 -560 420 -470 {lab=vdd}
N 420 -470 420 -440 {lab=vdd}
N 580 -560 580 -270 {lab=vdd}
N 580 -270 580 -240 {lab=vdd}
N -80 -410 -80 -360 {lab=latch_p}
N -80 -360 -80 -300 {lab=latch_p}
N -80 -300 -80 -270 {lab=latch_p}
N -420 -410 -420 -360 {lab=latch_p}
N -420 -360 -80 -360 {lab=latch_p}
N -80 -300 40 -380 {lab=latch_p}
N 40 -440 40 -380 {lab=latch_p}
N 40 -380 40 -240 {lab=latch_p}
N 80 -410 80 -360 {lab=latch_n}
N 80 -360 80 -300 {lab=latch_n}
N 80 -300 80 -270 {lab=latch_n}
N 420 -410 420 -360 {lab=latch_n}
N 80 -360 420 -360 {lab=latch_n}
N -40 -380 80 -300 {lab=latch_n}
N -40 -440 -40 -380 {lab=latch_n}
N -40 -380 -40 -240 {lab=latch_n}
N -200 -240 -80 -240 {lab=vss}
N 80 -240 200 -240 {lab=vss}
N -80 -210 -80 -120 {lab=drain_p}
N -80 -120 -80 -10 {lab=drain_p}
N -580 -210 -580 -120 {lab=drain_p}
N -580 -120 -80 -120 {lab=drain_p}
N 80 -210 80 -120 {lab=drain_n}
N 80 -120 80 -10 {lab=drain_n}
N 580 -210 580 -120 {lab=drain_n}
N 80 -120 580 -120 {lab=drain_n}
N -200 20 -80 20 {lab=vss}
N 80 20 200 20 {lab=vss}
N -80 50 -80 120 {lab=tail}
N 80 50 80 120 {lab=tail}
N -80 120 0 120 {lab=tail}
N 0 120 80 120 {lab=tail}
N 0 120 0 270 {lab=tail}
N 0 300 0 330 {lab=vss}
N 0 330 0 480 {lab=vss}
N -900 480 0 480 {lab=vss}
N 0 480 920 480 {lab=vss}
N 920 480 1180 480 {lab=vss}
N 1180 480 1520 480 {lab=vss}
N 1520 480 2220 480 {lab=vss}
N 2220 480 2620 480 {lab=vss}
N 2620 380 2620 410 {lab=vss}
N 2620 410 2620 480 {lab=vss}
N 920 -560 920 -470 {lab=vdd}
N 920 -470 920 -440 {lab=vdd}
N 920 -410 920 -320 {lab=latch_p_b}
N 920 -320 920 -190 {lab=latch_p_b}
N 920 -160 920 -130 {lab=vss}
N 920 -130 920 -100 {lab=vss}
N 880 -440 880 -320 {lab=latch_p}
N 880 -320 880 -160 {lab=latch_p}
N 820 -320 880 -320 {lab=latch_p}
N 920 -320 1140 -320 {lab=latch_p_b}
N 1180 -560 1180 -470 {lab=vdd}
N 1180 -470 1180 -440 {lab=vdd}
N 1180 -410 1180 -320 {lab=set_b}
N 1180 -320 1180 -190 {lab=set_b}
N 1180 -160 1180 -130 {lab=vss}
N 1180 -130 1180 -100 {lab=vss}
N 1140 -440 1140 -320 {lab=latch_p_b}
N 1140 -320 1140 -160 {lab=latch_p_b}
N 1180 -320 1480 -320 {lab=set_b}
N 860 -100 920 -100 {lab=vss}
N 920 -100 1180 -100 {lab=vss}
N 1180 -100 1520 -100 {lab=vss}
N 1520 -560 1520 -470 {lab=vdd}
N 1520 -470 1520 -440 {lab=vdd}
N 1860 -560 1860 -470 {lab=vdd}
N 1860 -470 1860 -440 {lab=vdd}
N 1480 -440 1480 -320 {lab=set_b}
N 1480 -320 1480 -260 {lab=set_b}
N 1520 -410 1520 -360 {lab=q}
N 1520 -360 1520 -290 {lab=q}
N 1520 -360 1860 -360 {lab=q}
N 1860 -410 1860 -360 {lab=q}
N 1860 -360 2020 -360 {lab=q}
N 2020 -360 2020 -60 {lab=q}
N 1960 0 2020 -60 {lab=q}
N 1960 0 1960 100 {lab=q}
N 1900 100 1960 100 {lab=q}
N 1900 100 1900 400 {lab=q}
N 1560 400 1900 400 {lab=q}
N 1520 -260 1640 -260 {lab=vss}
N 1520 -230 1520 -190 {lab=set_mid}
N 1520 -160 1520 -130 {lab=vss}
N 1520 -130 1520 -100 {lab=vss}
N 1900 -440 1900 -160 {lab=q_b}
N 1560 -160 1900 -160 {lab=q_b}
N 1900 -160 1900 -60 {lab=q_b}
N 1900 -60 1960 -60 {lab=q_b}
N 1960 -60 2020 0 {lab=q_b}
N 2020 0 2020 180 {lab=q_b}
N 860 20 920 20 {lab=vdd}
N 920 20 1180 20 {lab=vdd}
N 1180 20 1520 20 {lab=vdd}
N 1520 20 1860 20 {lab=vdd}
N 920 20 920 70 {lab=vdd}
N 920 70 920 100 {lab=vdd}
N 920 130 920 220 {lab=latch_n_b}
N 920 220 920 330 {lab=latch_n_b}
N 920 360 920 390 {lab=vss}
N 920 390 920 480 {lab=vss}
N 880 100 880 220 {lab=latch_n}
N 880 220 880 360 {lab=latch_n}
N 820 220 880 220 {lab=latch_n}
N 920 220 1140 220 {lab=latch_n_b}
N 1180 20 1180 70 {lab=vdd}
N 1180 70 1180 100 {lab=vdd}
N 1180 130 1180 220 {lab=reset_b}
N 1180 220 1180 330 {lab=reset_b}
N 1180 360 1180 390 {lab=vss}
N 1180 390 1180 480 {lab=vss}
N 1140 100 1140 220 {lab=latch_n_b}
N 1140 220 1140 360 {lab=latch_n_b}
N 1180 220 1480 220 {lab=reset_b}
N 1520 20 1520 70 {lab=vdd}
N 1520 70 1520 100 {lab=vdd}
N 1860 20 1860 70 {lab=vdd}
N 1860 70 1860 100 {lab=vdd}
N 1480 100 1480 220 {lab=reset_b}
N 1480 220 1480 280 {lab=reset_b}
N 1520 130 1520 180 {lab=q_b}
N 1520 180 1520 250 {lab=q_b}
N 1520 180 1860 180 {lab=q_b}
N 1860 130 1860 180 {lab=q_b}
N 1860 180 2020 180 {lab=q_b}
N 2020 180 2180 180 {lab=q_b}
N 1520 280 1640 280 {lab=vss}
N 1520 310 1520 370 {lab=reset_mid}
N 1520 400 1520 430 {lab=vss}
N 1520 430 1520 480 {lab=vss}
N 2220 -560 2220 70 {lab=vdd}
N 2220 70 2220 100 {lab=vdd}
N 2220 130 2220 240 {lab=dec}
N 2220 240 2220 330 {lab=dec}
N 2220 360 2220 390 {lab=vss}
N 2220 390 2220 480 {lab=vss}
N 2180 100 2180 180 {lab=q_b}
N 2180 180 2180 360 {lab=q_b}
N 2220 240 3200 240 {lab=dec}
C {iopin.sym} -900 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -40 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -900 40 0 0 {name=p5 lab=inn}
C {ipin.sym} -900 80 0 0 {name=p7 lab=en_b}
C {opin.sym} 3200 240 0 0 {name=p6 lab=dec}
C {sky130_fd_pr/nfet_01v8.sym} -20 300 0 0 {name=M_TAIL W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 300 0 0 {name=l1 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} -60 20 0 1 {name=M_INP W=10 L=4 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 20 0 1 {name=l2 lab=inp}
C {lab_pin.sym} -200 20 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 20 0 0 {name=M_INN W=10 L=4 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 20 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 200 20 0 1 {name=l5 lab=vss}
C {lab_wire.sym} -40 120 0 0 {name=l6 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -60 -240 0 1 {name=M_LATNP W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -240 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=M_LATNN W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -240 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 -440 0 1 {name=M_LATPP W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 0 {name=M_LATPN W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 -440 0 0 {name=M_RSTP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -440 0 0 {name=l9 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 440 -440 0 1 {name=M_RSTN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -440 0 1 {name=l10 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -600 -240 0 0 {name=M_RSTDP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -240 0 0 {name=l11 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 1 {name=M_RSTDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -240 0 1 {name=l12 lab=clk}
C {lab_wire.sym} -240 -360 0 0 {name=l13 lab=latch_p}
C {lab_wire.sym} 240 -360 0 0 {name=l14 lab=latch_n}
C {lab_wire.sym} -300 -120 0 0 {name=l15 lab=drain_p}
C {lab_wire.sym} 360 -120 0 0 {name=l16 lab=drain_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M_ISONP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -440 0 0 {name=M_ISOPP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -320 0 0 {name=l17 lab=latch_p}
C {lab_wire.sym} 1100 -320 0 0 {name=l18 lab=latch_p_b}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -160 0 0 {name=M_DRVNP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -440 0 0 {name=M_DRVPP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 1400 -320 0 0 {name=l19 lab=set_b}
C {lab_pin.sym} 860 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=M_ISONN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 100 0 0 {name=M_ISOPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l21 lab=latch_n}
C {lab_wire.sym} 1100 220 0 0 {name=l22 lab=latch_n_b}
C {sky130_fd_pr/nfet_01v8.sym} 1160 360 0 0 {name=M_DRVNN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 100 0 0 {name=M_DRVPN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_wire.sym} 1400 220 0 0 {name=l23 lab=reset_b}
C {lab_pin.sym} 860 20 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -440 0 0 {name=M_SETP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 -440 0 1 {name=M_SETP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=M_SETN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1520 -210 0 0 {name=l26 lab=set_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -160 0 1 {name=M_SETN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1700 -360 0 0 {name=l27 lab=q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 100 0 0 {name=M_RESETP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 100 0 1 {name=M_RESETP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=M_RESETN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 280 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1520 340 0 0 {name=l29 lab=reset_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 1 {name=M_RESETN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1700 180 0 0 {name=l30 lab=q_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 100 0 0 {name=M_DECP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=M_DECN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SLEEP RESET} 2480 270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 380 0 0 {name=M_SLEEP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l34 lab=q}
C {lab_pin.sym} 2580 380 0 0 {name=l35 lab=en_b}
T {minimum: clears q in power-down,
so the latch never starts at its
balance point (dec = 0 after wake)} 2640 400 0 0 0.2 0.2 {}
