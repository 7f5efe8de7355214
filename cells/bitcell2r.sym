v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 180 60 180 {}
L 4 -60 -10 -60 180 {}
L 4 60 -10 60 180 {}
L 4 -80 10 -60 10 {}
T {WWL} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=WWL dir=in}
L 4 -80 30 -60 30 {}
T {RWLA} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RWLA dir=in}
L 4 -80 50 -60 50 {}
T {RWLB} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RWLB dir=in}
L 4 60 10 80 10 {}
T {WBL} 55 4 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=WBL dir=inout}
L 4 60 30 80 30 {}
T {WBLB} 55 24 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=WBLB dir=inout}
L 4 60 50 80 50 {}
T {RBLA} 55 44 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=RBLA dir=inout}
L 4 60 70 80 70 {}
T {VSA} 55 64 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VSA dir=inout}
L 4 60 90 80 90 {}
T {RBLB} 55 84 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=RBLB dir=inout}
L 4 60 110 80 110 {}
T {VSB} 55 104 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=VSB dir=inout}
L 4 60 130 80 130 {}
T {VDD} 55 124 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=VDD dir=inout}
L 4 60 150 80 150 {}
T {VSS} 55 144 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=VSS dir=inout}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
