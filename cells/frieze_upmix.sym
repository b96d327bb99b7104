v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* frieze_upmix.sym    symbol of the up-conversion mixer top cell
* ----------------------------------------------------------------------------
* spice_primitive is set so that xschem writes only the instance line and no
* empty .subckt. A deck must .include cells/frieze_upmix.sp.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -42.5 97.5 -37.5 102.5 {name=VEE dir=inout sim_pinnumber=2}
B 5 37.5 97.5 42.5 102.5 {name=VEELO dir=inout sim_pinnumber=3}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in sim_pinnumber=4}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in sim_pinnumber=5}
B 5 -122.5 -2.5 -117.5 2.5 {name=IFP dir=in sim_pinnumber=6}
B 5 -122.5 17.5 -117.5 22.5 {name=IFM dir=in sim_pinnumber=7}
B 5 -122.5 57.5 -117.5 62.5 {name=LO dir=in sim_pinnumber=8}
B 5 117.5 -2.5 122.5 2.5 {name=RF dir=out sim_pinnumber=9}
T {VCC} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VEE} -40 62 0 0 0.2 0.2 {hcenter=true}
T {VEELO} 40 62 0 0 0.2 0.2 {hcenter=true}
T {EN} -95 -66 0 0 0.2 0.2 {}
T {IREF} -95 -46 0 0 0.2 0.2 {}
T {IFP} -95 -6 0 0 0.2 0.2 {}
T {IFM} -95 14 0 0 0.2 0.2 {}
T {LO} -95 54 0 0 0.2 0.2 {}
T {RF} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
