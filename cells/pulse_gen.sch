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
C {ipin.sym} -300 -140 0 0 {name=p3 lab=up_low_p}
C {ipin.sym} -300 100 0 0 {name=p11 lab=up_low_n}
C {opin.sym} -300 -110 0 0 {name=p4 lab=dd_b}
C {opin.sym} -300 -80 0 0 {name=p5 lab=dd_del}
C {opin.sym} -300 -50 0 0 {name=p6 lab=dd_del_b}
C {opin.sym} -300 -20 0 0 {name=p7 lab=pass_on}
C {opin.sym} -300 10 0 0 {name=p8 lab=pass_off}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1u/2u: input buffer, drives driver n and the window gate} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1 w=0.5u l=7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=delay_1}
T {rhigh 0.5u x 7u from the d pin: sets most of the window at typical} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l27 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 300 230 0 0 {name=l28 sig_type=std_logic lab=vss}
T {3u x 3u MIM: window about 0.6 ns at typical, for the saving there} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 620 170 0 0 {name=l30 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.6u/1.2u: detects the RC node, light load on it} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPD2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l33 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 920 230 0 0 {name=l34 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 920 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 20 370 0 0 {name=l42 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {0.6u/1.2u: restores dd_del one gate after dd_del_b} 70 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPD3 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l45 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 320 430 0 0 {name=l46 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 320 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNE3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l200 sig_type=std_logic lab=up_low_p}
C {lab_pin.sym} 620 370 0 0 {name=l201 sig_type=std_logic lab=e_s1}
C {lab_pin.sym} 620 430 0 0 {name=l202 sig_type=std_logic lab=e_s2}
C {lab_pin.sym} 620 400 0 0 {name=l203 sig_type=std_logic lab=vss}
T {1.5u: window opens only once both pull-up gates are low} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNE4 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l204 sig_type=std_logic lab=up_low_n}
C {lab_pin.sym} 920 370 0 0 {name=l205 sig_type=std_logic lab=e_s2}
C {lab_pin.sym} 920 430 0 0 {name=l206 sig_type=std_logic lab=e_s3}
C {lab_pin.sym} 920 400 0 0 {name=l207 sig_type=std_logic lab=vss}
T {as MNE3} 970 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPE3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l208 sig_type=std_logic lab=up_low_p}
C {lab_pin.sym} 1220 430 0 0 {name=l209 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 1220 370 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {0.3u: enable inputs change only at a late cut-off} 1270 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPE4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l212 sig_type=std_logic lab=up_low_n}
C {lab_pin.sym} 1520 430 0 0 {name=l213 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 1520 370 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNW1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l65 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 570 0 0 {name=l66 sig_type=std_logic lab=window}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=window_s1}
C {lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {AOI22 window gate} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNW2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l69 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 320 570 0 0 {name=l70 sig_type=std_logic lab=window_s1}
C {lab_pin.sym} 320 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNW3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l73 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 620 570 0 0 {name=l74 sig_type=std_logic lab=window}
C {lab_pin.sym} 620 630 0 0 {name=l75 sig_type=std_logic lab=window_s2}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNW4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 920 570 0 0 {name=l78 sig_type=std_logic lab=window_s2}
C {lab_pin.sym} 920 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPW1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l81 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 630 0 0 {name=l82 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 1220 570 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPW2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l85 sig_type=std_logic lab=dd_del}
C {lab_pin.sym} 1520 630 0 0 {name=l86 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 1520 570 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPW3 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l89 sig_type=std_logic lab=dd_b}
C {lab_pin.sym} 20 830 0 0 {name=l90 sig_type=std_logic lab=window}
C {lab_pin.sym} 20 770 0 0 {name=l91 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 20 800 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPW4 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l93 sig_type=std_logic lab=dd_del_b}
C {lab_pin.sym} 320 830 0 0 {name=l94 sig_type=std_logic lab=window}
C {lab_pin.sym} 320 770 0 0 {name=l95 sig_type=std_logic lab=window_s3}
C {lab_pin.sym} 320 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNE1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l97 sig_type=std_logic lab=window}
C {lab_pin.sym} 620 770 0 0 {name=l98 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 620 830 0 0 {name=l99 sig_type=std_logic lab=e_s1}
C {lab_pin.sym} 620 800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNE2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l101 sig_type=std_logic lab=rc_en}
C {lab_pin.sym} 920 770 0 0 {name=l102 sig_type=std_logic lab=e_s3}
C {lab_pin.sym} 920 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l105 sig_type=std_logic lab=window}
C {lab_pin.sym} 1220 830 0 0 {name=l106 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 1220 770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l109 sig_type=std_logic lab=rc_en}
C {lab_pin.sym} 1520 830 0 0 {name=l110 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 1520 770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNG w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l113 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 20 970 0 0 {name=l114 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 20 1030 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPG w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l117 sig_type=std_logic lab=pass_on_b}
C {lab_pin.sym} 320 1030 0 0 {name=l118 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 320 970 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {2.4u: pass gates and strap, about 45 fF, in 80 ps} 370 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNF w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l121 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 620 970 0 0 {name=l122 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 620 1030 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {0.6u/1.5u: input on the pass gates' gate node for break-before-make, fast rise} 670 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPF w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l125 sig_type=std_logic lab=pass_on}
C {lab_pin.sym} 920 1030 0 0 {name=l126 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 920 970 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
