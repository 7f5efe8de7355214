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
L 4 -60 80 60 80 {}
L 4 -60 -10 -60 80 {}
L 4 60 -10 60 80 {}
L 4 60 10 80 10 {}
T {VS} 55 4 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VS dir=inout}
L 4 -80 30 -60 30 {}
T {Q_B} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=Q_B dir=in}
L 4 60 30 80 30 {}
T {FOOT} 55 24 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=FOOT dir=inout}
L 4 60 50 80 50 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
