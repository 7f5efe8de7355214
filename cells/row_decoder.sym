v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=A0 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=A1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=A2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=A3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=WL0 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=WL1 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=WL2 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=WL3 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=WL4 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=WL5 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=WL6 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=WL7 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=WL8 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=WL9 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=WL10 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=WL11 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=WL12 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=WL13 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=WL14 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=WL15 dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
T {A0} -75 -165 0 0 0.15 0.15 {}
T {A1} -75 -145 0 0 0.15 0.15 {}
T {A2} -75 -125 0 0 0.15 0.15 {}
T {A3} -75 -105 0 0 0.15 0.15 {}
T {EN} -75 -65 0 0 0.15 0.15 {}
T {CLK} -75 -25 0 0 0.15 0.15 {}
T {WL[15:0]} 75 -25 0 1 0.15 0.15 {}
T {VDD} 5 -175 0 0 0.15 0.15 {}
T {VSS} 5 160 0 0 0.15 0.15 {}
T {@symname} -50 60 0 0 0.2 0.2 {}
T {@name} -50 -200 0 0 0.2 0.2 {}
