v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -40 0 0 {name=p2 lab=VSS}
