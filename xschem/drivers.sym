v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en_in dir=in}
L 7 -80 40 -60 40 {}
T {en_in} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst_in dir=in}
L 7 -80 60 -60 60 {}
T {rst_in} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sel_in dir=in}
L 7 -80 80 -60 80 {}
T {sel_in} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=smp_in dir=in}
L 7 -80 100 -60 100 {}
T {smp_in} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=az_in dir=in}
L 7 -80 120 -60 120 {}
T {az_in} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=clk_in dir=in}
L 7 -80 140 -60 140 {}
T {clk_in} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=arm_in dir=in}
L 7 -80 160 -60 160 {}
T {arm_in} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=level dir=in}
L 7 -80 180 -60 180 {}
T {level} -55 174 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=en dir=out}
L 7 80 0 60 0 {}
T {en} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=en_b dir=out}
L 7 80 20 60 20 {}
T {en_b} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rst_b dir=out}
L 7 80 40 60 40 {}
T {rst_b} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=sel dir=out}
L 7 80 60 60 60 {}
T {sel} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=smp dir=out}
L 7 80 80 60 80 {}
T {smp} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=smp_b dir=out}
L 7 80 100 60 100 {}
T {smp_b} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=az dir=out}
L 7 80 120 60 120 {}
T {az} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=az_b dir=out}
L 7 80 140 60 140 {}
T {az_b} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=cmp_clk dir=out}
L 7 80 160 60 160 {}
T {cmp_clk} 55 154 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
