v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Swing sensing inverter} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=line}
C {opin.sym} -300 -170 0 0 {name=p2 lab=sense}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=11.4u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {11.4u/0.13u, 6 fingers: pulls sense down soon after the trip, so a line settles below 550 mV at ss, 1.32 V, 0 C} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=line}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.15u/1u: static trip 0.33 V (0.42 V at ss, 1.32 V, 0 C and 0.23 V at ff, 1.08 V, 85 C), 1.3 uA crowbar while the line is high} 370 40 0 0 0.2 0.2 {}
