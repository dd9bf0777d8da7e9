v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN AND EN_B} -260 -50 0 0 0.4 0.4 {}
T {RST_B} -260 250 0 0 0.4 0.4 {}
T {SEL} -260 550 0 0 0.4 0.4 {}
T {CMP_CLK} 770 510 0 0 0.4 0.4 {}
T {SMP AND SMP_B} -260 850 0 0 0.4 0.4 {}
T {AZ AND AZ_B} -260 1150 0 0 0.4 0.4 {}
T {STOP_B} -260 1450 0 0 0.4 0.4 {}
T {stop_b = NAND(level, arm_in): once armed, level opens
smp and smp_b through the smp stages at once.} 300 1440 0 0 0.25 0.25 {}
T {hvt: low leakage
in sleep} 200 1395 0 0 0.25 0.25 {}
T {level nearest the output:
it arrives last} 135 1510 0 0 0.25 0.25 {}
T {arm_in rises first and
discharges the stack} 135 1595 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 30 -28 0 0 0.25 0.25 {}
T {input stage: light input load} 30 14 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 350 -28 0 0 0.25 0.25 {}
T {en drives bias gates only} 350 14 0 0 0.25 0.25 {}
T {wire load: 100 um
of m2 to the bias cell} 655 -45 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 990 -28 0 0 0.25 0.25 {}
T {predriver: sets en_b polarity} 990 14 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 1310 -28 0 0 0.25 0.25 {}
T {sized for en_b, about 160 fF} 1310 14 0 0 0.25 0.25 {}
T {wire load: 800 um
of m2 along the slice} 1615 -45 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 30 272 0 0 0.25 0.25 {}
T {input stage: light input load} 30 314 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 350 272 0 0 0.25 0.25 {}
T {predriver for the rst_b stage} 350 314 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 670 272 0 0 0.25 0.25 {}
T {sized for rst_b, about 130 fF} 670 314 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the pixels} 975 255 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 30 572 0 0 0.25 0.25 {}
T {input stage: light input load} 30 614 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 350 572 0 0 0.25 0.25 {}
T {sized for sel, about 90 fF} 350 614 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the pixels} 655 555 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 990 572 0 0 0.25 0.25 {}
T {input stage: light input load} 990 614 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 1310 572 0 0 0.25 0.25 {}
T {sized for cmp_clk, about 25 fF} 1310 614 0 0 0.25 0.25 {}
T {wire load: 100 um of
m2 to the comparator} 1615 555 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} -70 805 0 1 0.25 0.25 {}
T {NAND with stop_b:
light input load} -70 935 0 1 0.25 0.25 {}
T {hvt: smp_x rises at once
on a stop} 130 735 0 0 0.25 0.25 {}
T {stop_b low holds
smp_x high} -70 985 0 1 0.25 0.25 {}
T {hvt: low leakage in sleep} 350 872 0 0 0.25 0.25 {}
T {sized for smp, about 90 fF} 350 914 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the cds row} 655 855 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 990 872 0 0 0.25 0.25 {}
T {predriver: sets smp_b polarity} 990 914 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 1310 872 0 0 0.25 0.25 {}
T {sized for smp_b, about 90 fF} 1310 914 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the cds row} 1615 855 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 30 1172 0 0 0.25 0.25 {}
T {input stage: light input load} 30 1214 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 350 1172 0 0 0.25 0.25 {}
T {sized for az, about 150 fF} 350 1214 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the cds row} 655 1155 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 990 1172 0 0 0.25 0.25 {}
T {predriver: sets az_b polarity} 990 1214 0 0 0.25 0.25 {}
T {hvt: low leakage in sleep} 1310 1172 0 0 0.25 0.25 {}
T {sized for az_b, about 150 fF} 1310 1214 0 0 0.25 0.25 {}
T {wire load: 600 um
of m2 along the cds row} 1615 1155 0 0 0.25 0.25 {}
N -200 -110 20 -110 {lab=vdd}
N 20 -110 140 -110 {lab=vdd}
N 140 -110 340 -110 {lab=vdd}
N 340 -110 460 -110 {lab=vdd}
N 460 -110 980 -110 {lab=vdd}
N 980 -110 1100 -110 {lab=vdd}
N 1100 -110 1300 -110 {lab=vdd}
N 1300 -110 1420 -110 {lab=vdd}
N -40 110 20 110 {lab=vss}
N 20 110 140 110 {lab=vss}
N 140 110 340 110 {lab=vss}
N 340 110 460 110 {lab=vss}
N 460 110 640 110 {lab=vss}
N 640 110 980 110 {lab=vss}
N 980 110 1100 110 {lab=vss}
N 1100 110 1300 110 {lab=vss}
N 1300 110 1420 110 {lab=vss}
N 1420 110 1600 110 {lab=vss}
N -200 0 -60 0 {lab=en_in}
N -60 -60 -20 -60 {lab=en_in}
N -60 60 -20 60 {lab=en_in}
N -60 -60 -60 0 {lab=en_in}
N -60 0 -60 60 {lab=en_in}
N 20 -110 20 -90 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 20 -60 140 -60 {lab=vdd}
N 140 -60 140 -110 {lab=vdd}
N 20 60 140 60 {lab=vss}
N 140 60 140 110 {lab=vss}
N 20 -30 20 0 {lab=en_x}
N 20 0 20 30 {lab=en_x}
N 20 0 260 0 {lab=en_x}
N 260 -60 300 -60 {lab=en_x}
N 260 60 300 60 {lab=en_x}
N 260 -60 260 0 {lab=en_x}
N 260 0 260 60 {lab=en_x}
N 340 -110 340 -90 {lab=vdd}
N 340 90 340 110 {lab=vss}
N 340 -60 460 -60 {lab=vdd}
N 460 -60 460 -110 {lab=vdd}
N 340 60 460 60 {lab=vss}
N 460 60 460 110 {lab=vss}
N 340 -30 340 0 {lab=en}
N 340 0 340 30 {lab=en}
N 340 0 640 0 {lab=en}
N 640 0 720 0 {lab=en}
N 640 0 640 20 {lab=en}
N 640 80 640 110 {lab=vss}
N 860 0 900 0 {lab=en_x}
N 900 -60 940 -60 {lab=en_x}
N 900 60 940 60 {lab=en_x}
N 900 -60 900 0 {lab=en_x}
N 900 0 900 60 {lab=en_x}
N 980 -110 980 -90 {lab=vdd}
N 980 90 980 110 {lab=vss}
N 980 -60 1100 -60 {lab=vdd}
N 1100 -60 1100 -110 {lab=vdd}
N 980 60 1100 60 {lab=vss}
N 1100 60 1100 110 {lab=vss}
N 980 -30 980 0 {lab=en_y}
N 980 0 980 30 {lab=en_y}
N 980 0 1220 0 {lab=en_y}
N 1220 -60 1260 -60 {lab=en_y}
N 1220 60 1260 60 {lab=en_y}
N 1220 -60 1220 0 {lab=en_y}
N 1220 0 1220 60 {lab=en_y}
N 1300 -110 1300 -90 {lab=vdd}
N 1300 90 1300 110 {lab=vss}
N 1300 -60 1420 -60 {lab=vdd}
N 1420 -60 1420 -110 {lab=vdd}
N 1300 60 1420 60 {lab=vss}
N 1420 60 1420 110 {lab=vss}
N 1300 -30 1300 0 {lab=en_b}
N 1300 0 1300 30 {lab=en_b}
N 1300 0 1600 0 {lab=en_b}
N 1600 0 1720 0 {lab=en_b}
N 1600 0 1600 20 {lab=en_b}
N 1600 80 1600 110 {lab=vss}
N -40 190 20 190 {lab=vdd}
N 20 190 140 190 {lab=vdd}
N 140 190 340 190 {lab=vdd}
N 340 190 460 190 {lab=vdd}
N 460 190 660 190 {lab=vdd}
N 660 190 780 190 {lab=vdd}
N -40 410 20 410 {lab=vss}
N 20 410 140 410 {lab=vss}
N 140 410 340 410 {lab=vss}
N 340 410 460 410 {lab=vss}
N 460 410 660 410 {lab=vss}
N 660 410 780 410 {lab=vss}
N 780 410 960 410 {lab=vss}
N -200 300 -60 300 {lab=rst_in}
N -60 240 -20 240 {lab=rst_in}
N -60 360 -20 360 {lab=rst_in}
N -60 240 -60 300 {lab=rst_in}
N -60 300 -60 360 {lab=rst_in}
N 20 190 20 210 {lab=vdd}
N 20 390 20 410 {lab=vss}
N 20 240 140 240 {lab=vdd}
N 140 240 140 190 {lab=vdd}
N 20 360 140 360 {lab=vss}
N 140 360 140 410 {lab=vss}
N 20 270 20 300 {lab=rst_x}
N 20 300 20 330 {lab=rst_x}
N 20 300 260 300 {lab=rst_x}
N 260 240 300 240 {lab=rst_x}
N 260 360 300 360 {lab=rst_x}
N 260 240 260 300 {lab=rst_x}
N 260 300 260 360 {lab=rst_x}
N 340 190 340 210 {lab=vdd}
N 340 390 340 410 {lab=vss}
N 340 240 460 240 {lab=vdd}
N 460 240 460 190 {lab=vdd}
N 340 360 460 360 {lab=vss}
N 460 360 460 410 {lab=vss}
N 340 270 340 300 {lab=rst_y}
N 340 300 340 330 {lab=rst_y}
N 340 300 580 300 {lab=rst_y}
N 580 240 620 240 {lab=rst_y}
N 580 360 620 360 {lab=rst_y}
N 580 240 580 300 {lab=rst_y}
N 580 300 580 360 {lab=rst_y}
N 660 190 660 210 {lab=vdd}
N 660 390 660 410 {lab=vss}
N 660 240 780 240 {lab=vdd}
N 780 240 780 190 {lab=vdd}
N 660 360 780 360 {lab=vss}
N 780 360 780 410 {lab=vss}
N 660 270 660 300 {lab=rst_b}
N 660 300 660 330 {lab=rst_b}
N 660 300 960 300 {lab=rst_b}
N 960 300 1720 300 {lab=rst_b}
N 960 300 960 320 {lab=rst_b}
N 960 380 960 410 {lab=vss}
N -40 490 20 490 {lab=vdd}
N 20 490 140 490 {lab=vdd}
N 140 490 340 490 {lab=vdd}
N 340 490 460 490 {lab=vdd}
N 460 490 980 490 {lab=vdd}
N 980 490 1100 490 {lab=vdd}
N 1100 490 1300 490 {lab=vdd}
N 1300 490 1420 490 {lab=vdd}
N -40 710 20 710 {lab=vss}
N 20 710 140 710 {lab=vss}
N 140 710 340 710 {lab=vss}
N 340 710 460 710 {lab=vss}
N 460 710 640 710 {lab=vss}
N 640 710 980 710 {lab=vss}
N 980 710 1100 710 {lab=vss}
N 1100 710 1300 710 {lab=vss}
N 1300 710 1420 710 {lab=vss}
N 1420 710 1600 710 {lab=vss}
N -200 600 -60 600 {lab=sel_in}
N -60 540 -20 540 {lab=sel_in}
N -60 660 -20 660 {lab=sel_in}
N -60 540 -60 600 {lab=sel_in}
N -60 600 -60 660 {lab=sel_in}
N 20 490 20 510 {lab=vdd}
N 20 690 20 710 {lab=vss}
N 20 540 140 540 {lab=vdd}
N 140 540 140 490 {lab=vdd}
N 20 660 140 660 {lab=vss}
N 140 660 140 710 {lab=vss}
N 20 570 20 600 {lab=sel_x}
N 20 600 20 630 {lab=sel_x}
N 20 600 260 600 {lab=sel_x}
N 260 540 300 540 {lab=sel_x}
N 260 660 300 660 {lab=sel_x}
N 260 540 260 600 {lab=sel_x}
N 260 600 260 660 {lab=sel_x}
N 340 490 340 510 {lab=vdd}
N 340 690 340 710 {lab=vss}
N 340 540 460 540 {lab=vdd}
N 460 540 460 490 {lab=vdd}
N 340 660 460 660 {lab=vss}
N 460 660 460 710 {lab=vss}
N 340 570 340 600 {lab=sel}
N 340 600 340 630 {lab=sel}
N 340 600 640 600 {lab=sel}
N 640 600 720 600 {lab=sel}
N 640 600 640 620 {lab=sel}
N 640 680 640 710 {lab=vss}
N 860 600 900 600 {lab=clk_in}
N 900 540 940 540 {lab=clk_in}
N 900 660 940 660 {lab=clk_in}
N 900 540 900 600 {lab=clk_in}
N 900 600 900 660 {lab=clk_in}
N 980 490 980 510 {lab=vdd}
N 980 690 980 710 {lab=vss}
N 980 540 1100 540 {lab=vdd}
N 1100 540 1100 490 {lab=vdd}
N 980 660 1100 660 {lab=vss}
N 1100 660 1100 710 {lab=vss}
N 980 570 980 600 {lab=clk_x}
N 980 600 980 630 {lab=clk_x}
N 980 600 1220 600 {lab=clk_x}
N 1220 540 1260 540 {lab=clk_x}
N 1220 660 1260 660 {lab=clk_x}
N 1220 540 1220 600 {lab=clk_x}
N 1220 600 1220 660 {lab=clk_x}
N 1300 490 1300 510 {lab=vdd}
N 1300 690 1300 710 {lab=vss}
N 1300 540 1420 540 {lab=vdd}
N 1420 540 1420 490 {lab=vdd}
N 1300 660 1420 660 {lab=vss}
N 1420 660 1420 710 {lab=vss}
N 1300 570 1300 600 {lab=cmp_clk}
N 1300 600 1300 630 {lab=cmp_clk}
N 1300 600 1600 600 {lab=cmp_clk}
N 1600 600 1720 600 {lab=cmp_clk}
N 1600 600 1600 620 {lab=cmp_clk}
N 1600 680 1600 710 {lab=vss}
N -40 790 20 790 {lab=vdd}
N 20 790 140 790 {lab=vdd}
N 140 790 180 790 {lab=vdd}
N 180 790 340 790 {lab=vdd}
N 340 790 460 790 {lab=vdd}
N 460 790 980 790 {lab=vdd}
N 980 790 1100 790 {lab=vdd}
N 1100 790 1300 790 {lab=vdd}
N 1300 790 1420 790 {lab=vdd}
N -40 1040 20 1040 {lab=vss}
N 20 1040 120 1040 {lab=vss}
N 120 1040 140 1040 {lab=vss}
N 140 1040 340 1040 {lab=vss}
N 340 1040 460 1040 {lab=vss}
N 460 1040 640 1040 {lab=vss}
N 640 1040 980 1040 {lab=vss}
N 980 1040 1100 1040 {lab=vss}
N 1100 1040 1300 1040 {lab=vss}
N 1300 1040 1420 1040 {lab=vss}
N 1420 1040 1600 1040 {lab=vss}
N -200 900 -60 900 {lab=smp_in}
N -60 840 -20 840 {lab=smp_in}
N -60 930 -20 930 {lab=smp_in}
N -60 840 -60 900 {lab=smp_in}
N -60 900 -60 930 {lab=smp_in}
N 20 790 20 810 {lab=vdd}
N 20 810 20 840 {lab=vdd}
N 180 790 180 810 {lab=vdd}
N 180 810 180 840 {lab=vdd}
N 20 1020 20 1040 {lab=vss}
N 20 930 120 930 {lab=vss}
N 20 990 120 990 {lab=vss}
N 120 930 120 990 {lab=vss}
N 120 990 120 1040 {lab=vss}
N 20 870 20 900 {lab=smp_x}
N 180 870 180 900 {lab=smp_x}
N 20 900 180 900 {lab=smp_x}
N 180 900 260 900 {lab=smp_x}
N 260 840 300 840 {lab=smp_x}
N 260 960 300 960 {lab=smp_x}
N 260 840 260 900 {lab=smp_x}
N 260 900 260 960 {lab=smp_x}
N 340 790 340 810 {lab=vdd}
N 340 990 340 1040 {lab=vss}
N 340 840 460 840 {lab=vdd}
N 460 840 460 790 {lab=vdd}
N 340 960 460 960 {lab=vss}
N 460 960 460 1040 {lab=vss}
N 340 870 340 900 {lab=smp}
N 340 900 340 930 {lab=smp}
N 340 900 640 900 {lab=smp}
N 640 900 720 900 {lab=smp}
N 640 900 640 920 {lab=smp}
N 640 980 640 1040 {lab=vss}
N 860 900 900 900 {lab=smp_x}
N 900 840 940 840 {lab=smp_x}
N 900 960 940 960 {lab=smp_x}
N 900 840 900 900 {lab=smp_x}
N 900 900 900 960 {lab=smp_x}
N 980 790 980 810 {lab=vdd}
N 980 990 980 1040 {lab=vss}
N 980 840 1100 840 {lab=vdd}
N 1100 840 1100 790 {lab=vdd}
N 980 960 1100 960 {lab=vss}
N 1100 960 1100 1040 {lab=vss}
N 980 870 980 900 {lab=smp_y}
N 980 900 980 930 {lab=smp_y}
N 980 900 1220 900 {lab=smp_y}
N 1220 840 1260 840 {lab=smp_y}
N 1220 960 1260 960 {lab=smp_y}
N 1220 840 1220 900 {lab=smp_y}
N 1220 900 1220 960 {lab=smp_y}
N 1300 790 1300 810 {lab=vdd}
N 1300 990 1300 1040 {lab=vss}
N 1300 840 1420 840 {lab=vdd}
N 1420 840 1420 790 {lab=vdd}
N 1300 960 1420 960 {lab=vss}
N 1420 960 1420 1040 {lab=vss}
N 1300 870 1300 900 {lab=smp_b}
N 1300 900 1300 930 {lab=smp_b}
N 1300 900 1600 900 {lab=smp_b}
N 1600 900 1720 900 {lab=smp_b}
N 1600 900 1600 920 {lab=smp_b}
N 1600 980 1600 1040 {lab=vss}
N -40 1090 20 1090 {lab=vdd}
N 20 1090 140 1090 {lab=vdd}
N 140 1090 340 1090 {lab=vdd}
N 340 1090 460 1090 {lab=vdd}
N 460 1090 980 1090 {lab=vdd}
N 980 1090 1100 1090 {lab=vdd}
N 1100 1090 1300 1090 {lab=vdd}
N 1300 1090 1420 1090 {lab=vdd}
N -200 1310 20 1310 {lab=vss}
N 20 1310 140 1310 {lab=vss}
N 140 1310 340 1310 {lab=vss}
N 340 1310 460 1310 {lab=vss}
N 460 1310 640 1310 {lab=vss}
N 640 1310 980 1310 {lab=vss}
N 980 1310 1100 1310 {lab=vss}
N 1100 1310 1300 1310 {lab=vss}
N 1300 1310 1420 1310 {lab=vss}
N 1420 1310 1600 1310 {lab=vss}
N -200 1200 -60 1200 {lab=az_in}
N -60 1140 -20 1140 {lab=az_in}
N -60 1260 -20 1260 {lab=az_in}
N -60 1140 -60 1200 {lab=az_in}
N -60 1200 -60 1260 {lab=az_in}
N 20 1090 20 1110 {lab=vdd}
N 20 1290 20 1310 {lab=vss}
N 20 1140 140 1140 {lab=vdd}
N 140 1140 140 1090 {lab=vdd}
N 20 1260 140 1260 {lab=vss}
N 140 1260 140 1310 {lab=vss}
N 20 1170 20 1200 {lab=az_x}
N 20 1200 20 1230 {lab=az_x}
N 20 1200 260 1200 {lab=az_x}
N 260 1140 300 1140 {lab=az_x}
N 260 1260 300 1260 {lab=az_x}
N 260 1140 260 1200 {lab=az_x}
N 260 1200 260 1260 {lab=az_x}
N 340 1090 340 1110 {lab=vdd}
N 340 1290 340 1310 {lab=vss}
N 340 1140 460 1140 {lab=vdd}
N 460 1140 460 1090 {lab=vdd}
N 340 1260 460 1260 {lab=vss}
N 460 1260 460 1310 {lab=vss}
N 340 1170 340 1200 {lab=az}
N 340 1200 340 1230 {lab=az}
N 340 1200 640 1200 {lab=az}
N 640 1200 720 1200 {lab=az}
N 640 1200 640 1220 {lab=az}
N 640 1280 640 1310 {lab=vss}
N 860 1200 900 1200 {lab=az_x}
N 900 1140 940 1140 {lab=az_x}
N 900 1260 940 1260 {lab=az_x}
N 900 1140 900 1200 {lab=az_x}
N 900 1200 900 1260 {lab=az_x}
N 980 1090 980 1110 {lab=vdd}
N 980 1290 980 1310 {lab=vss}
N 980 1140 1100 1140 {lab=vdd}
N 1100 1140 1100 1090 {lab=vdd}
N 980 1260 1100 1260 {lab=vss}
N 1100 1260 1100 1310 {lab=vss}
N 980 1170 980 1200 {lab=az_y}
N 980 1200 980 1230 {lab=az_y}
N 980 1200 1220 1200 {lab=az_y}
N 1220 1140 1260 1140 {lab=az_y}
N 1220 1260 1260 1260 {lab=az_y}
N 1220 1140 1220 1200 {lab=az_y}
N 1220 1200 1220 1260 {lab=az_y}
N 1300 1090 1300 1110 {lab=vdd}
N 1300 1290 1300 1310 {lab=vss}
N 1300 1140 1420 1140 {lab=vdd}
N 1420 1140 1420 1090 {lab=vdd}
N 1300 1260 1420 1260 {lab=vss}
N 1420 1260 1420 1310 {lab=vss}
N 1300 1170 1300 1200 {lab=az_b}
N 1300 1200 1300 1230 {lab=az_b}
N 1300 1200 1600 1200 {lab=az_b}
N 1600 1200 1720 1200 {lab=az_b}
N 1600 1200 1600 1220 {lab=az_b}
N 1600 1280 1600 1310 {lab=vss}
N -40 1390 20 1390 {lab=vdd}
N 20 1390 180 1390 {lab=vdd}
N 20 1390 20 1410 {lab=vdd}
N 20 1410 20 1440 {lab=vdd}
N 180 1390 180 1410 {lab=vdd}
N 180 1410 180 1440 {lab=vdd}
N -200 1480 -60 1480 {lab=level}
N -60 1440 -20 1440 {lab=level}
N -60 1440 -60 1480 {lab=level}
N -60 1480 -60 1530 {lab=level}
N -60 1530 -20 1530 {lab=level}
N -200 1590 -20 1590 {lab=arm_in}
N 20 1470 20 1500 {lab=stop_b}
N 180 1470 180 1500 {lab=stop_b}
N 20 1500 180 1500 {lab=stop_b}
N 180 1500 300 1500 {lab=stop_b}
N 20 1530 120 1530 {lab=vss}
N 20 1590 120 1590 {lab=vss}
N 120 1530 120 1590 {lab=vss}
N 120 1590 120 1640 {lab=vss}
N 20 1620 20 1640 {lab=vss}
N -40 1640 20 1640 {lab=vss}
N 20 1640 120 1640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M_EN1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M_EN1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=M_EN2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -60 0 0 {name=M_EN2_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=M_ENB1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -60 0 0 {name=M_ENB1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=M_ENB2_N W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -60 0 0 {name=M_ENB2_P W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M_RST1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=M_RST1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 0 {name=M_RST2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 240 0 0 {name=M_RST2_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=M_RST3_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 240 0 0 {name=M_RST3_P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M_SEL1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 540 0 0 {name=M_SEL1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M_SEL2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 540 0 0 {name=M_SEL2_P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=M_SMP1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 840 0 0 {name=M_SMP1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 840 0 0 {name=M_SMP1_PS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 140 840 0 0 {name=l27 lab=stop_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 990 0 0 {name=M_SMP1_NS W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 990 0 0 {name=l28 lab=stop_b}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=M_SMP2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 840 0 0 {name=M_SMP2_P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M_SMPB1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 840 0 0 {name=M_SMPB1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=M_SMPB2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 840 0 0 {name=M_SMPB2_P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M_AZ1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1140 0 0 {name=M_AZ1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 1260 0 0 {name=M_AZ2_N W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 1140 0 0 {name=M_AZ2_P W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 1260 0 0 {name=M_AZB1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 1140 0 0 {name=M_AZB1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1260 0 0 {name=M_AZB2_N W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 1140 0 0 {name=M_AZB2_P W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M_CLK1_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 540 0 0 {name=M_CLK1_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M_CLK2_N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 540 0 0 {name=M_CLK2_P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 50 0 0 {name=C_wire_en model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 50 0 0 {name=C_wire_en_b model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 350 0 0 {name=C_wire_rst_b model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 650 0 0 {name=C_wire_sel model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 950 0 0 {name=C_wire_smp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 950 0 0 {name=C_wire_smp_b model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1250 0 0 {name=C_wire_az model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1250 0 0 {name=C_wire_az_b model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 650 0 0 {name=C_wire_cmp_clk model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {iopin.sym} -200 -110 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 1310 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=en_in}
C {ipin.sym} -200 300 0 0 {name=p4 lab=rst_in}
C {ipin.sym} -200 600 0 0 {name=p5 lab=sel_in}
C {ipin.sym} -200 900 0 0 {name=p6 lab=smp_in}
C {ipin.sym} -200 1200 0 0 {name=p7 lab=az_in}
C {ipin.sym} -200 660 0 0 {name=p8 lab=clk_in}
C {opin.sym} 1720 -80 0 0 {name=p9 lab=en}
C {opin.sym} 1720 0 0 0 {name=p10 lab=en_b}
C {opin.sym} 1720 300 0 0 {name=p11 lab=rst_b}
C {opin.sym} 1720 520 0 0 {name=p12 lab=sel}
C {opin.sym} 1720 820 0 0 {name=p13 lab=smp}
C {opin.sym} 1720 900 0 0 {name=p14 lab=smp_b}
C {opin.sym} 1720 1120 0 0 {name=p15 lab=az}
C {opin.sym} 1720 1200 0 0 {name=p16 lab=az_b}
C {opin.sym} 1720 600 0 0 {name=p17 lab=cmp_clk}
C {lab_pin.sym} -40 110 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 260 0 0 0 {name=l2 lab=en_x}
C {lab_pin.sym} 720 0 0 1 {name=l3 lab=en}
C {lab_pin.sym} 860 0 0 0 {name=l4 lab=en_x}
C {lab_wire.sym} 1220 0 0 0 {name=l5 lab=en_y}
C {lab_pin.sym} -40 190 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -40 410 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 260 300 0 0 {name=l8 lab=rst_x}
C {lab_wire.sym} 580 300 0 0 {name=l9 lab=rst_y}
C {lab_pin.sym} -40 490 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -40 710 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 260 600 0 0 {name=l12 lab=sel_x}
C {lab_pin.sym} 720 600 0 1 {name=l13 lab=sel}
C {lab_pin.sym} 860 600 0 0 {name=l14 lab=clk_in}
C {lab_wire.sym} 1220 600 0 0 {name=l15 lab=clk_x}
C {lab_pin.sym} -40 790 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -40 1040 0 0 {name=l17 lab=vss}
C {lab_wire.sym} 260 900 0 0 {name=l18 lab=smp_x}
C {lab_pin.sym} 720 900 0 1 {name=l19 lab=smp}
C {lab_pin.sym} 860 900 0 0 {name=l20 lab=smp_x}
C {lab_wire.sym} 1220 900 0 0 {name=l21 lab=smp_y}
C {lab_pin.sym} -40 1090 0 0 {name=l22 lab=vdd}
C {lab_wire.sym} 260 1200 0 0 {name=l23 lab=az_x}
C {lab_pin.sym} 720 1200 0 1 {name=l24 lab=az}
C {lab_pin.sym} 860 1200 0 0 {name=l25 lab=az_x}
C {lab_wire.sym} 1220 1200 0 0 {name=l26 lab=az_y}
C {ipin.sym} -200 1590 0 0 {name=p18 lab=arm_in}
C {ipin.sym} -200 1480 0 0 {name=p19 lab=level}
C {lab_pin.sym} -40 1390 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -40 1640 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1440 0 0 {name=M_STOP_P1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 1440 0 0 {name=M_STOP_P2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 140 1440 0 0 {name=l31 lab=arm_in}
C {sky130_fd_pr/nfet_01v8.sym} 0 1530 0 0 {name=M_STOP_N1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=M_STOP_N2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1500 0 1 {name=l32 lab=stop_b}
C {lab_pin.sym} 20 960 0 1 {name=l33 lab=smp_stack}
C {lab_pin.sym} 20 1560 0 1 {name=l34 lab=stop_stack}
