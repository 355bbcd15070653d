v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {hoybq_ota.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -80 -30 0 0 {name=p1 lab=inp}
C {ipin.sym} -80 30 0 0 {name=p2 lab=inn}
C {opin.sym} 80 0 0 0 {name=p3 lab=out}
C {ipin.sym} -20 80 0 0 {name=p4 lab=ibias}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 80 0 0 {name=p6 lab=vss}
