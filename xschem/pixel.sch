v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L=0.5: low off leakage
into pd while integrating} 160 -230 0 0 0.25 0.25 {}
T {small: light gate load on pd,
keeps the pd capacitance low} 430 -140 0 0 0.25 0.25 {}
T {W/L 14x the follower: stays in
triode for a low gain spread} 120 95 0 0 0.25 0.25 {}
T {wire load: 10 um
of m1 on pd} -105 190 0 0 0.25 0.25 {}
T {wire load: 30 um
of column metal} 595 215 0 0 0.25 0.25 {}
N -240 -260 20 -260 {lab=vdd}
N 20 -260 140 -260 {lab=vdd}
N 140 -260 400 -260 {lab=vdd}
N 20 -260 20 -190 {lab=vdd}
N 20 -160 140 -160 {lab=vdd}
N 140 -160 140 -260 {lab=vdd}
N -240 -160 -20 -160 {lab=rst_b}
N 20 -130 20 -40 {lab=pd}
N -240 -40 -120 -40 {lab=pd}
N -120 -40 20 -40 {lab=pd}
N 20 -40 360 -40 {lab=pd}
N -120 -40 -120 110 {lab=pd}
N -120 170 -120 280 {lab=vss}
N 400 -260 400 -70 {lab=vdd}
N 400 -40 500 -40 {lab=vss}
N 400 -10 400 20 {lab=sf}
N 400 20 400 50 {lab=sf}
N -240 80 360 80 {lab=sel}
N 400 80 500 80 {lab=vss}
N 400 110 400 140 {lab=col}
N 400 140 580 140 {lab=col}
N 580 140 700 140 {lab=col}
N 580 200 580 280 {lab=vss}
N -240 280 -120 280 {lab=vss}
N -120 280 580 280 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M_RST W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -40 0 0 {name=M_SF W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 80 0 0 {name=M_SEL W=8 L=0.35 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 140 0 0 {name=C_wire_pd model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 170 0 0 {name=C_wire_col model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {iopin.sym} -240 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 280 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 -40 0 1 {name=p3 lab=pd}
C {ipin.sym} -240 -160 0 0 {name=p4 lab=rst_b}
C {ipin.sym} -240 80 0 0 {name=p5 lab=sel}
C {opin.sym} 700 140 0 0 {name=p6 lab=col}
C {lab_pin.sym} 500 -40 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 500 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 400 20 0 0 {name=l3 lab=sf}
