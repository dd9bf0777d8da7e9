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
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
L 7 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en_b dir=in}
L 7 -80 60 -60 60 {}
T {en_b} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in0 dir=in}
L 7 -80 80 -60 80 {}
T {in0} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=in1 dir=in}
L 7 -80 100 -60 100 {}
T {in1} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=in2 dir=in}
L 7 -80 120 -60 120 {}
T {in2} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=in3 dir=in}
L 7 -80 140 -60 140 {}
T {in3} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=in4 dir=in}
L 7 -80 160 -60 160 {}
T {in4} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=in5 dir=in}
L 7 -80 180 -60 180 {}
T {in5} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=in6 dir=in}
L 7 -80 200 -60 200 {}
T {in6} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=in7 dir=in}
L 7 -80 220 -60 220 {}
T {in7} -55 214 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 7 80 0 60 0 {}
T {y} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=win0 dir=out}
L 7 80 20 60 20 {}
T {win0} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=win1 dir=out}
L 7 80 40 60 40 {}
T {win1} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=win2 dir=out}
L 7 80 60 60 60 {}
T {win2} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=win3 dir=out}
L 7 80 80 60 80 {}
T {win3} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=win4 dir=out}
L 7 80 100 60 100 {}
T {win4} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=win5 dir=out}
L 7 80 120 60 120 {}
T {win5} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=win6 dir=out}
L 7 80 140 60 140 {}
T {win6} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=win7 dir=out}
L 7 80 160 60 160 {}
T {win7} 55 154 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 245 0 0 0.2 0.2 {hcenter=true}
