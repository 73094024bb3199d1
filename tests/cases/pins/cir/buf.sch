v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=a}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enable}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
