v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {All-NMOS line driver} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=sense}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=pass_off}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=line}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd_drv}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNPU w=5u l=0.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {5u/0.2u, ng=2: pull-up, L above min for Vt at cold 1.08 V} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPD w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=line}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3u/0.13u, ng=2: pull-down, line low within a bit} 370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=up_s1}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1u: four-high stack, pull-up on 0.1 ns after pass_off} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=up_s1}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=up_s2}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.6u: smaller gate on the weak sense node} 970 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=up_s2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=up_s3}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNA4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=up_s3}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 320 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1u: raises the sense input threshold} 370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPA3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 230 0 0 {name=l34 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 620 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 920 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNU w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1220 170 0 0 {name=l42 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPU w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1520 230 0 0 {name=l46 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1520 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2.5u: raises the pull-up gate in about 50 ps} 1570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=pass_on_local}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l53 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 320 430 0 0 {name=l54 sig_type=std_logic lab=pass_on_local}
C {lab_pin.sym} 320 370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPD1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l57 sig_type=std_logic lab=pass_on_local}
C {lab_pin.sym} 620 430 0 0 {name=l58 sig_type=std_logic lab=d_s1}
C {lab_pin.sym} 620 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1.5u: three-high PMOS stack into the pull-down gate} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPD2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 430 0 0 {name=l62 sig_type=std_logic lab=d_s2}
C {lab_pin.sym} 920 370 0 0 {name=l63 sig_type=std_logic lab=d_s1}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPD3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 430 0 0 {name=l66 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1220 370 0 0 {name=l67 sig_type=std_logic lab=d_s2}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MND1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l69 sig_type=std_logic lab=pass_on_local}
C {lab_pin.sym} 1520 370 0 0 {name=l70 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MND2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 570 0 0 {name=l74 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MND3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 570 0 0 {name=l78 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 320 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l81 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 600 630 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pull-up gate wire} 670 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l83 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 900 630 0 0 {name=l84 sig_type=std_logic lab=vss}
T {pull-down gate wire} 970 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l85 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1200 630 0 0 {name=l86 sig_type=std_logic lab=vss}
