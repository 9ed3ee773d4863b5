v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=rxout}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd_rx}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MFP w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd_rx}
T {3u/0.3u: narrow and with its n-well on vdd_rx, so that fol_p sits high enough to keep MN1 and MN2 on with the line low} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MFN w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 270 0 1 {name=l6 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 80 300 0 0 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 120 300 0 1 {name=l8 sig_type=std_logic lab=vdd_rx}
T {matched to MFP, n-well on vdd_rx} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MSP w=0.2u l=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l9 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 520 70 0 1 {name=l10 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 480 100 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 100 0 1 {name=l12 sig_type=std_logic lab=vdd_rx}
T {0.2u/0.75u: strong inversion against the bias loop, small gate on bias} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MSN w=0.2u l=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l13 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 520 270 0 1 {name=l14 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 480 300 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 300 0 1 {name=l16 sig_type=std_logic lab=vdd_rx}
T {matched to MSP} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MKP w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 920 70 0 1 {name=l18 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l20 sig_type=std_logic lab=vdd_rx}
T {0.15u/4u: floor current for the DC level only} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MKN w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l21 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 920 270 0 1 {name=l22 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 880 300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l24 sig_type=std_logic lab=vdd_rx}
T {matched to MKP} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MPT w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l25 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1320 70 0 1 {name=l26 sig_type=std_logic lab=tail_src}
C {lab_pin.sym} 1280 100 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1320 100 0 1 {name=l28 sig_type=std_logic lab=vdd_rx}
T {8u/0.13u: PMOS tail, short L for headroom at 1.08 V, source on RTS} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MP1 w=1.25u l=0.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l29 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1320 270 0 1 {name=l30 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1280 300 0 0 {name=l31 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=vdd_rx}
T {1.25u/0.16u: gate on the line itself, so it never turns off at 1.08 V; bias branch at half the output branch} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MP2 w=2.5u l=0.16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 270 0 1 {name=l34 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1680 300 0 0 {name=l35 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1720 300 0 1 {name=l36 sig_type=std_logic lab=vdd_rx}
T {2 x 1.25u/0.16u: two fingers of MP1, so that the bias branch sits at the balance level of out} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MN1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l37 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1320 530 0 1 {name=l38 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1280 500 0 0 {name=l39 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 1320 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1.5u/0.13u: gate on the follower, half of MN2 like MP1} 1360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MN2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 530 0 1 {name=l42 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1680 500 0 0 {name=l43 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 1720 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2 x 1.5u/0.13u: two fingers of MN1} 1760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MNT w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l45 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1320 730 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 700 0 0 {name=l47 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1320 700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {4u/0.13u: NMOS tail, short L for headroom at 1.08 V} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPO w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l49 sig_type=std_logic lab=rxout}
C {lab_pin.sym} 2120 270 0 1 {name=l50 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 2080 300 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 300 0 1 {name=l52 sig_type=std_logic lab=vdd_rx}
T {1.5u/0.13u: output inverter, drives one cell input and 10 fF} 2160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNO w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l53 sig_type=std_logic lab=rxout}
C {lab_pin.sym} 2120 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 500 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1.5u/0.13u: pulls the trip down towards the balance level of out, 0.47 V at typical and 1.08 V} 2160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CFP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l75 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 100 530 0 0 {name=l76 sig_type=std_logic lab=in_p}
T {8u x 8u MIM, about 100 fF: carries each line edge past the follower, whose pull-up is only the floor current} 160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CFN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l77 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 100 730 0 0 {name=l78 sig_type=std_logic lab=in_n}
T {matched to CFP, bottom plate on the line} 160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CK model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l83 sig_type=std_logic lab=bias}
C {lab_pin.sym} 500 530 0 0 {name=l84 sig_type=std_logic lab=in_p}
T {7u x 7u MIM, about 75 fF: the in_p edge pushes bias toward the tail that out needs, so the core does not wait for the bias branch} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CD model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 530 0 0 {name=l86 sig_type=std_logic lab=in_n}
T {matched to CK, loads in_n as CK loads in_p} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 700 0 0 {name=RTS w=0.5u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 670 0 0 {name=l79 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1700 730 0 0 {name=l80 sig_type=std_logic lab=tail_src}
T {rppd 0.5u x 21u, about 11 kohm: limits the idle current at fast, where the bias branch conducts with in_p low} 1760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=CTS model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l81 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 2100 730 0 0 {name=l82 sig_type=std_logic lab=tail_src}
T {30u x 30u MIM, about 1.4 pF: supplies the edge current so that RTS does not slow the slow corner} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 850 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 820 0 0 {name=l57 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 100 880 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 850 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 820 0 0 {name=l59 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 250 880 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 850 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l61 sig_type=std_logic lab=fol_p}
C {lab_pin.sym} 400 880 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 850 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 550 820 0 0 {name=l63 sig_type=std_logic lab=fol_n}
C {lab_pin.sym} 550 880 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 850 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l65 sig_type=std_logic lab=bias}
C {lab_pin.sym} 700 880 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 850 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 850 820 0 0 {name=l67 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 850 880 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 820 0 0 {name=l69 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1000 880 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 850 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 820 0 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 1150 880 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 850 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 820 0 0 {name=l73 sig_type=std_logic lab=rxout}
C {lab_pin.sym} 1300 880 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Estimated wire loads. in_p and in_n include two MIM bottom plates each and the route to the PMOS pair, fol_p and fol_n the follower source, bias the CK top plate.} 100 950 0 0 0.2 0.2 {}
