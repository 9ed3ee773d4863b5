v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Transmitter pulse generator} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=rc_en}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=window_supply_rise}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=window_supply_fall}
C {opin.sym} -300 -80 0 0 {name=p5 lab=dd_b}
C {opin.sym} -300 -50 0 0 {name=p6 lab=dd_del}
C {opin.sym} -300 -20 0 0 {name=p7 lab=dd_del_b}
C {opin.sym} -300 10 0 0 {name=p8 lab=pass_on}
C {opin.sym} -300 40 0 0 {name=p9 lab=pass_off}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1u/2u: input buffer, the one gate ahead of the window on a rising d} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5u l=8.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=delay_1}
T {rhigh 0.5u x 8.2u from the d pin: sets the window with C1} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3u x 3u MIM: window about 0.6 ns at typical in the drawn core, for the saving there} 970 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1u/1.8u: trips a little under mid-supply, so the windows of both edges match} 1270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPD2 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 1520 30 0 0 {name=l18 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND3 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 20 170 0 0 {name=l22 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.8u/2u: restores dd_del, about as fast as the input buffer} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPD3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 320 230 0 0 {name=l26 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {window gate} -300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPW1 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l29 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 20 430 0 0 {name=l30 sig_type=std_logic lab=window_s1}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=window_supply_rise}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {3.5u: two-high stacks charge the pass gates through MNT and MPT, output devices ng=2 for less drain on window} 70 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPW2 w=3.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l33 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 320 430 0 0 {name=l34 sig_type=std_logic lab=window}
C {lab_pin.sym} 320 370 0 0 {name=l35 sig_type=std_logic lab=window_s1}
C {lab_pin.sym} 320 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPW3 w=3.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 620 430 0 0 {name=l38 sig_type=std_logic lab=window_s2}
C {lab_pin.sym} 620 370 0 0 {name=l39 sig_type=std_logic lab=window_supply_fall}
C {lab_pin.sym} 620 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPW4 w=3.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l41 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 430 0 0 {name=l42 sig_type=std_logic lab=window}
C {lab_pin.sym} 920 370 0 0 {name=l43 sig_type=std_logic lab=window_s2}
C {lab_pin.sym} 920 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNW1 w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 370 0 0 {name=l46 sig_type=std_logic lab=window}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1.5u: closes the window through two in series} 1270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNW2 w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l49 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 1520 370 0 0 {name=l50 sig_type=std_logic lab=window}
C {lab_pin.sym} 1520 430 0 0 {name=l51 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 1520 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNW3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l53 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 20 570 0 0 {name=l54 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 20 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNW4 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l57 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 320 570 0 0 {name=l58 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 320 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {recycle enable} -300 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNR1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l61 sig_type=std_logic lab=rc_en}
C {lab_pin.sym} 20 770 0 0 {name=l62 sig_type=std_logic lab=rc_en_b}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {0.3u/0.3u: rc_en is static} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPR1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l65 sig_type=std_logic lab=rc_en}
C {lab_pin.sym} 320 830 0 0 {name=l66 sig_type=std_logic lab=rc_en_b}
C {lab_pin.sym} 320 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNT w=1.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l69 sig_type=std_logic lab=rc_en}
C {lab_pin.sym} 620 770 0 0 {name=l70 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 620 830 0 0 {name=l71 sig_type=std_logic lab=window}
C {lab_pin.sym} 620 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1.5u/2.5u, ng=2: passes the window to the pass gates while recycling is enabled} 670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPT w=2.5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l73 sig_type=std_logic lab=rc_en_b}
C {lab_pin.sym} 920 830 0 0 {name=l74 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 920 770 0 0 {name=l75 sig_type=std_logic lab=window}
C {lab_pin.sym} 920 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l77 sig_type=std_logic lab=rc_en_b}
C {lab_pin.sym} 1220 770 0 0 {name=l78 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 1220 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {0.3u: holds the pass gates off while recycling is disabled} 1270 840 0 0 0.2 0.2 {}
T {pass_off at the pass gates} -300 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 20 970 0 0 {name=l82 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 20 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {0.3u/2u, ng=2: pass_off supplies the gate drivers of both drivers, so it is the one ordering gate at the close} 70 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPF w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l85 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 320 1030 0 0 {name=l86 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 320 970 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
