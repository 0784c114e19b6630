v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pad-ring tap} 0 -300 0 0 0.4 0.4 {}
T {Stands in the sg13g2_io ring in place of a filler and continues its rails.
IOVDD also runs on TopMetal2 from the ring to the core edge.
The cell holds no device, so its pins are joined only in the ring.} 0 -260 0 0 0.2 0.2 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=IOVDD}
C {iopin.sym} 0 -150 0 0 {name=p2 lab=IOVSS}
C {iopin.sym} 0 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p4 lab=VSS}
