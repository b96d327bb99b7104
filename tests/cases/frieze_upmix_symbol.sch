v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* frieze_upmix_symbol.sch    one labelled instance of the top cell symbol
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 0 -140 0 -100 {lab=supply}
N -40 100 -40 140 {lab=ground}
N 40 100 40 140 {lab=lo_ground}
C {frieze_upmix.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=supply}
C {devices/iopin.sym} -40 140 0 1 {name=p2 lab=ground}
C {devices/iopin.sym} 40 140 0 0 {name=p3 lab=lo_ground}
C {devices/ipin.sym} -120 -60 0 0 {name=p4 lab=enable}
C {devices/ipin.sym} -120 -40 0 0 {name=p5 lab=bias_ref}
C {devices/ipin.sym} -120 0 0 0 {name=p6 lab=if_plus}
C {devices/ipin.sym} -120 20 0 0 {name=p7 lab=if_minus}
C {devices/ipin.sym} -120 60 0 0 {name=p8 lab=lo_drive}
C {devices/opin.sym} 120 0 0 0 {name=p9 lab=rf_out}
