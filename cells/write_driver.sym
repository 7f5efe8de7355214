v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=WBL dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=WBLB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -45 0 0 0.2 0.2 {}
T {WBL} 55 -45 0 1 0.2 0.2 {}
T {WBLB} 55 -25 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -50 10 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
