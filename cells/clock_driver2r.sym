v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CLK dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=REA dir=in}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=REB dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=CLK_LATE dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=PRE_B dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=REV_BA dir=out}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=REV_BB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -65 -45 0 0 0.15 0.15 {}
T {REA} -65 -25 0 0 0.15 0.15 {}
T {REB} -65 -5 0 0 0.15 0.15 {}
T {CLK_LATE} 65 -45 0 1 0.15 0.15 {}
T {PRE_B} 65 -25 0 1 0.15 0.15 {}
T {REV_BA} 65 -5 0 1 0.15 0.15 {}
T {REV_BB} 65 15 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@symname} -50 25 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
