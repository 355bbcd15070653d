v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 30 0 80 {}
L 4 0 -30 0 -80 {}
L 4 -20 40 -20 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {+} -55 -40 0 0 0.3 0.3 {}
T {-} -55 20 0 0 0.3 0.3 {}
T {INP} -78 -44 0 0 0.2 0.2 {}
T {INN} -78 16 0 0 0.2 0.2 {}
T {OUT} 64 -14 0 0 0.2 0.2 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
T {IBIAS} -54 66 0 0 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
