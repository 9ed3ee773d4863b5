v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Charge-recycle pass gate, one half} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=pass_on}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=line_p}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=line_n}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {3u/0.13u, ng=2: half of the 6 um share switch, about 320 ohm} 70 40 0 0 0.2 0.2 {}
