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
C {ipin.sym} -300 -170 0 0 {name=p2 lab=a_b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=b}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=sense}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=pass_off}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=window_supply}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=line}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vdd_drv}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vss}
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
T {3u/0.13u, ng=2: pull-down, line low within the bit at slow} 370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=up_s2}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.8u/0.4u: enable, low before pass_off rises} 670 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA3 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=up_s2}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=up_s3}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=up_s3}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPA2 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA3 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPA4 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 320 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNU w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 620 170 0 0 {name=l34 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.8u: drops the pull-up gate at once when a, b or sense falls} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPU w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 920 170 0 0 {name=l39 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {2u, ng=2, supplied from pass_off: the pull-up gate rises only after the pass gates are off} 970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPD2 w=1.2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 1220 170 0 0 {name=l43 sig_type=std_logic lab=d_s2}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {1.2u, ng=2, stack supplied from pass_off: the pull-down also waits for the pass gates} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPD3 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 230 0 0 {name=l46 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1520 170 0 0 {name=l47 sig_type=std_logic lab=d_s2}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MND3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 370 0 0 {name=l54 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 320 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPG w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l57 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 620 430 0 0 {name=l58 sig_type=std_logic lab=window_supply}
C {lab_pin.sym} 620 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {3u: supplies one branch of the window gate, so a window waits for a pull-up that is still on} 670 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNX w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l61 sig_type=std_logic lab=a_b}
C {lab_pin.sym} 920 370 0 0 {name=l62 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 920 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1u: drops the pull-up gate directly on a data change, so that wait is short} 970 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l65 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 430 0 0 {name=l66 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {0.3u: sense high while the line is to be low, so it is ready at the next rise} 1270 440 0 0 0.2 0.2 {}
T {hold path} -300 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 20 630 0 0 {name=l70 sig_type=std_logic lab=release_s1}
C {lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {0.3u: series with the weak device, no delay of its own} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MRP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 630 0 0 {name=l74 sig_type=std_logic lab=release_s2}
C {lab_pin.sym} 320 570 0 0 {name=l75 sig_type=std_logic lab=release_s1}
C {lab_pin.sym} 320 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {0.3u: as MRP1} 370 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MRP3 w=0.15u l=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l77 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 620 630 0 0 {name=l78 sig_type=std_logic lab=release}
C {lab_pin.sym} 620 570 0 0 {name=l79 sig_type=std_logic lab=release_s2}
C {lab_pin.sym} 620 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {0.15u/1.6u: weak, so a small C4 delays the end of the sample} 670 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MRN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l81 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 920 570 0 0 {name=l82 sig_type=std_logic lab=release}
C {lab_pin.sym} 920 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {0.3u: sample starts with the pull-up} 970 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MRN2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l85 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1220 570 0 0 {name=l86 sig_type=std_logic lab=release}
C {lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {0.15u: the sample also tracks a low line} 1270 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MRN3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l89 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1520 570 0 0 {name=l90 sig_type=std_logic lab=release}
C {lab_pin.sym} 1520 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {0.15u: and a line below the trip point} 1570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l93 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 830 0 0 {name=l94 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 770 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {0.6u/0.3u: sharp sample edge on a slow input} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MSN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l97 sig_type=std_logic lab=release}
C {lab_pin.sym} 320 770 0 0 {name=l98 sig_type=std_logic lab=sample}
C {lab_pin.sym} 320 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {with MSP} 370 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MCP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l101 sig_type=std_logic lab=sample}
C {lab_pin.sym} 620 830 0 0 {name=l102 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 620 770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {0.3u/0.15u: dummy edge follows the switch edge} 670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MCN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l105 sig_type=std_logic lab=sample}
C {lab_pin.sym} 920 770 0 0 {name=l106 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 920 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {with MCP} 970 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l109 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1220 770 0 0 {name=l110 sig_type=std_logic lab=line}
C {lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1u: still conducts at a 0.49 V line and 1.08 V} 1270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSD w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l113 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1520 770 0 0 {name=l114 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 830 0 0 {name=l115 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {0.4u, not half of MS: sample_b rises after MS is off, so a half-size dummy steps ref up} 1570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MSL w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 970 0 0 {name=l118 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1030 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
T {0.15u/0.3u, off: DC path for the store, under 1 mV of droop in 350 ns} 70 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l121 sig_type=std_logic lab=ref}
C {lab_pin.sym} 300 1030 0 0 {name=l122 sig_type=std_logic lab=vss}
T {6u x 6u MIM: a few mV of switch charge} 370 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MHA w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l123 sig_type=std_logic lab=line}
C {lab_pin.sym} 620 970 0 0 {name=l124 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 620 1030 0 0 {name=l125 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 620 1000 0 0 {name=l126 sig_type=std_logic lab=vss}
T {1u/1u: pair in weak inversion at the held level} 670 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MHB w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l127 sig_type=std_logic lab=ref}
C {lab_pin.sym} 920 970 0 0 {name=l128 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 920 1030 0 0 {name=l129 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 920 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {matches MHA} 970 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MHT1 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l131 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 970 0 0 {name=l132 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 1220 1030 0 0 {name=l133 sig_type=std_logic lab=hold_t1}
C {lab_pin.sym} 1220 1000 0 0 {name=l134 sig_type=std_logic lab=vss}
T {0.15u/1u: tail and enable, about 1 uA} 1270 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MHT2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 970 0 0 {name=l136 sig_type=std_logic lab=hold_t1}
C {lab_pin.sym} 1520 1030 0 0 {name=l137 sig_type=std_logic lab=hold_t2}
C {lab_pin.sym} 1520 1000 0 0 {name=l138 sig_type=std_logic lab=vss}
T {as MHT1} 1570 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MHT3 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l139 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 20 1170 0 0 {name=l140 sig_type=std_logic lab=hold_t2}
C {lab_pin.sym} 20 1230 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {as MHT1} 70 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MHL w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l143 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 320 1230 0 0 {name=l144 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 320 1170 0 0 {name=l145 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 320 1200 0 0 {name=l146 sig_type=std_logic lab=vdd_drv}
T {0.15u/1u: mirror load, on vdd_drv to match the hold device} 370 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MHM w=0.155u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l147 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 620 1230 0 0 {name=l148 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 620 1170 0 0 {name=l149 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 620 1200 0 0 {name=l150 sig_type=std_logic lab=vdd_drv}
T {0.155u: 3 % over MHL, so the hold device is off at a balanced pair} 670 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MHP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l151 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 920 1230 0 0 {name=l152 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 920 1170 0 0 {name=l153 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 920 1200 0 0 {name=l154 sig_type=std_logic lab=vdd_drv}
T {0.15u: presets the output while the sample tracks} 970 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MH w=0.22u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l155 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 1220 1230 0 0 {name=l156 sig_type=std_logic lab=line}
C {lab_pin.sym} 1220 1170 0 0 {name=l157 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 1220 1200 0 0 {name=l158 sig_type=std_logic lab=vdd_drv}
T {0.22u/1u: a few uA at most, so a sampling error cannot pump the line} 1270 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MHU1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l159 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 1230 0 0 {name=l160 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 1520 1170 0 0 {name=l161 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1520 1200 0 0 {name=l162 sig_type=std_logic lab=vdd_drv}
T {0.15u: hold device off while the line is low or shared} 1570 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MHU2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l163 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 1430 0 0 {name=l164 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 20 1370 0 0 {name=l165 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 20 1400 0 0 {name=l166 sig_type=std_logic lab=vdd_drv}
T {as MHU1} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MHU3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l167 sig_type=std_logic lab=pass_off}
C {lab_pin.sym} 320 1430 0 0 {name=l168 sig_type=std_logic lab=hold_gate}
C {lab_pin.sym} 320 1370 0 0 {name=l169 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 320 1400 0 0 {name=l170 sig_type=std_logic lab=vdd_drv}
T {as MHU1} 370 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MHS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l171 sig_type=std_logic lab=sample}
C {lab_pin.sym} 620 1430 0 0 {name=l172 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 620 1370 0 0 {name=l173 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 620 1400 0 0 {name=l174 sig_type=std_logic lab=vdd_drv}
T {0.15u: opens the hold device while the sample tracks, so a held line has one DC loop} 670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MHM2 w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l175 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 920 1430 0 0 {name=l176 sig_type=std_logic lab=hold_k}
C {lab_pin.sym} 920 1370 0 0 {name=l177 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 920 1400 0 0 {name=l178 sig_type=std_logic lab=vdd_drv}
T {0.15u/1u: copies the line-side current of the pair, as MHL} 970 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MKD w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l179 sig_type=std_logic lab=hold_k}
C {lab_pin.sym} 1220 1370 0 0 {name=l180 sig_type=std_logic lab=hold_k}
C {lab_pin.sym} 1220 1430 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {3u/1u: diode, twenty times MHK} 1270 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MHK w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l183 sig_type=std_logic lab=hold_k}
C {lab_pin.sym} 1520 1370 0 0 {name=l184 sig_type=std_logic lab=line}
C {lab_pin.sym} 1520 1430 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l186 sig_type=std_logic lab=vss}
T {0.15u/1u: sinks a twentieth of the pair's line-side current, so MH always sources and a held line cannot climb on its leakage, while the loop still sees mostly its load} 1570 1440 0 0 0.2 0.2 {}
