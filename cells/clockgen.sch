v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: non-overlapping phases with early copies, and the delayed comparator strobe} 60 -1100 0 0 0.4 0.4 {}
T {input inverters} 360 -880 0 0 0.3 0.3 {}
T {phi1e: AOI of clk low and ramp_en, or phi2} 760 -880 0 0 0.3 0.3 {}
T {phi2e: NOR of clk, ramp_en_b and phi1} 1360 -880 0 0 0.3 0.3 {}
T {late phases} 360 -180 0 0 0.3 0.3 {}
T {comparator strobe} 1160 -180 0 0 0.3 0.3 {}
T {wire estimates} 1960 -180 0 0 0.3 0.3 {}
T {Each gate waits for the other phase's late copy, so no two phases overlap at any corner.} 760 -1020 0 0 0.25 0.25 {}
T {With ramp_en low, phi1 stays high through the whole clock and every Cs plate stays driven.} 760 -990 0 0 0.25 0.25 {}
C {ipin.sym} 60 -1000 0 0 {name=p1 lab=clk}
C {ipin.sym} 60 -970 0 0 {name=p2 lab=ramp_en}
C {ipin.sym} 60 -940 0 0 {name=p3 lab=comp_en}
C {opin.sym} 260 -1000 0 0 {name=p4 lab=phi1}
C {opin.sym} 260 -970 0 0 {name=p5 lab=phi1_b}
C {opin.sym} 260 -940 0 0 {name=p6 lab=phi1e}
C {opin.sym} 260 -910 0 0 {name=p7 lab=phi2}
C {opin.sym} 260 -880 0 0 {name=p8 lab=phi2e}
C {opin.sym} 260 -850 0 0 {name=p9 lab=clkc}
C {iopin.sym} 60 -910 0 0 {name=p10 lab=avdd}
C {iopin.sym} 60 -880 0 0 {name=p11 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -790 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -760 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -730 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 -760 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {minimum inverter} 460 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -640 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -670 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 380 -640 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -610 0 1 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -640 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -500 0 0 {name=l10 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {minimum inverter} 460 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -410 0 1 {name=l13 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 380 -380 0 0 {name=l14 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 420 -350 0 1 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -380 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -760 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -790 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 -760 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 820 -730 0 1 {name=l19 sig_type=std_logic lab=phi1e_pu}
C {lab_pin.sym} 820 -760 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {two in series, twice the width} 860 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -670 0 1 {name=l21 sig_type=std_logic lab=phi1e_pu}
C {lab_pin.sym} 780 -640 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 820 -610 0 1 {name=l23 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 820 -640 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MP5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -670 0 1 {name=l25 sig_type=std_logic lab=phi1e_pu}
C {lab_pin.sym} 980 -640 0 0 {name=l26 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 1020 -610 0 1 {name=l27 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1020 -640 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 1 {name=l29 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 780 -500 0 0 {name=l30 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 820 -470 0 1 {name=l31 sig_type=std_logic lab=phi1e_pd}
C {lab_pin.sym} 820 -500 0 1 {name=l32 sig_type=std_logic lab=avss}
T {two in series, twice the width} 860 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -410 0 1 {name=l33 sig_type=std_logic lab=phi1e_pd}
C {lab_pin.sym} 780 -380 0 0 {name=l34 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 820 -350 0 1 {name=l35 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 -380 0 1 {name=l36 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -530 0 1 {name=l37 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 980 -500 0 0 {name=l38 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1020 -470 0 1 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 -500 0 1 {name=l40 sig_type=std_logic lab=avss}
T {minimum} 1060 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=MP6
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -790 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 -760 0 0 {name=l42 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 1420 -730 0 1 {name=l43 sig_type=std_logic lab=phi2e_p1}
C {lab_pin.sym} 1420 -760 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {three in series, three times the width} 1460 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=MP7
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l45 sig_type=std_logic lab=phi2e_p1}
C {lab_pin.sym} 1380 -640 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -610 0 1 {name=l47 sig_type=std_logic lab=phi2e_p2}
C {lab_pin.sym} 1420 -640 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 0 {name=MP8
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -550 0 1 {name=l49 sig_type=std_logic lab=phi2e_p2}
C {lab_pin.sym} 1380 -520 0 0 {name=l50 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1420 -490 0 1 {name=l51 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1420 -520 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -640 0 0 {name=MN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -670 0 1 {name=l53 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1580 -640 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 -610 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -640 0 1 {name=l56 sig_type=std_logic lab=avss}
T {minimum} 1660 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -520 0 0 {name=MN7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -550 0 1 {name=l57 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1580 -520 0 0 {name=l58 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 1620 -490 0 1 {name=l59 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -520 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MN8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -430 0 1 {name=l61 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1620 -370 0 1 {name=l63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -400 0 1 {name=l64 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -90 0 1 {name=l65 sig_type=std_logic lab=s9p}
C {lab_pin.sym} 380 -60 0 0 {name=l66 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 -30 0 1 {name=l67 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 420 -60 0 1 {name=l68 sig_type=std_logic lab=avdd}
T {minimum switch of a starved inverter; a long switch} 460 -110 0 0 0.2 0.2 {}
T {kicked phi1_b 0.5 V past the rails through its gate} 460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l69 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 380 60 0 0 {name=l70 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 90 0 1 {name=l71 sig_type=std_logic lab=s9n}
C {lab_pin.sym} 420 60 0 1 {name=l72 sig_type=std_logic lab=avss}
T {minimum switch, as MP9} 460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP10
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 -60 0 0 {name=l74 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 620 -30 0 1 {name=l75 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 -60 0 1 {name=l76 sig_type=std_logic lab=avdd}
T {0.4 um limits the crowbar} 660 -110 0 0 0.2 0.2 {}
T {current of the slow input} 660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN10
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l77 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 580 60 0 0 {name=l78 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 620 90 0 1 {name=l79 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 60 0 1 {name=l80 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -90 0 1 {name=l81 sig_type=std_logic lab=s11p}
C {lab_pin.sym} 780 -60 0 0 {name=l82 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 820 -30 0 1 {name=l83 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 820 -60 0 1 {name=l84 sig_type=std_logic lab=avdd}
T {as MP9} 860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l85 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 780 60 0 0 {name=l86 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 820 90 0 1 {name=l87 sig_type=std_logic lab=s11n}
C {lab_pin.sym} 820 60 0 1 {name=l88 sig_type=std_logic lab=avss}
T {as MN9} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MP12
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -90 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -60 0 0 {name=l90 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l91 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1020 -60 0 1 {name=l92 sig_type=std_logic lab=avdd}
T {as MP10} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN12
l=0.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l93 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 980 60 0 0 {name=l94 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1020 90 0 1 {name=l95 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 60 0 1 {name=l96 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MP13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -90 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l98 sig_type=std_logic lab=comp_en}
C {lab_pin.sym} 1220 -30 0 1 {name=l99 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1220 -60 0 1 {name=l100 sig_type=std_logic lab=avdd}
T {minimum, fast reset} 1260 -110 0 0 0.2 0.2 {}
T {of strobe_b} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MP14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -90 0 1 {name=l101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l102 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -30 0 1 {name=l103 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1420 -60 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MN13
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l105 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1180 60 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 90 0 1 {name=l107 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1220 60 0 1 {name=l108 sig_type=std_logic lab=avss}
T {20 um channel and CD delay the strobe} 1260 120 0 0 0.2 0.2 {}
T {36 to 45 ns after phi1 rises} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l109 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1180 200 0 0 {name=l110 sig_type=std_logic lab=comp_en}
C {lab_pin.sym} 1220 230 0 1 {name=l111 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 200 0 1 {name=l112 sig_type=std_logic lab=avss}
T {minimum} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CD
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 170 0 1 {name=l113 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1400 230 0 1 {name=l114 sig_type=std_logic lab=avss}
T {55 fF} 1430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MP15
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -90 0 1 {name=l115 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 -60 0 0 {name=l116 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1620 -30 0 1 {name=l117 sig_type=std_logic lab=early}
C {lab_pin.sym} 1620 -60 0 1 {name=l118 sig_type=std_logic lab=avdd}
T {1 um limits the crowbar current} 1660 -110 0 0 0.2 0.2 {}
T {of the slow strobe_b edge} 1660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MN15
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l119 sig_type=std_logic lab=early}
C {lab_pin.sym} 1580 60 0 0 {name=l120 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1620 90 0 1 {name=l121 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 60 0 1 {name=l122 sig_type=std_logic lab=avss}
C {capa.sym} 2000 -60 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2000 -90 0 1 {name=l123 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2000 -30 0 1 {name=l124 sig_type=std_logic lab=avss}
C {capa.sym} 2100 -60 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2100 -90 0 1 {name=l125 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2100 -30 0 1 {name=l126 sig_type=std_logic lab=avss}
C {capa.sym} 2200 -60 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 -90 0 1 {name=l127 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2200 -30 0 1 {name=l128 sig_type=std_logic lab=avss}
C {capa.sym} 2300 -60 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2300 -90 0 1 {name=l129 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2300 -30 0 1 {name=l130 sig_type=std_logic lab=avss}
C {capa.sym} 2400 -60 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2400 -90 0 1 {name=l131 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 2400 -30 0 1 {name=l132 sig_type=std_logic lab=avss}
C {capa.sym} 2500 -60 0 0 {name=CW6
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -90 0 1 {name=l133 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2500 -30 0 1 {name=l134 sig_type=std_logic lab=avss}
T {strobe pulse} 1160 340 0 0 0.3 0.3 {}
T {The strobe lasts 50 to 70 ns, so the input pair sits in its} 1160 370 0 0 0.2 0.2 {}
T {evaluation bias for a tenth of the clock. Held plates droop far less that way.} 1160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MP16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 510 0 1 {name=l300 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1180 480 0 0 {name=l301 sig_type=std_logic lab=early}
C {lab_pin.sym} 1220 450 0 1 {name=l302 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 480 0 1 {name=l303 sig_type=std_logic lab=avdd}
T {minimum, fast reset of late_b} 1260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN16
l=25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l304 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1180 600 0 0 {name=l305 sig_type=std_logic lab=early}
C {lab_pin.sym} 1220 630 0 1 {name=l306 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 600 0 1 {name=l307 sig_type=std_logic lab=avss}
T {25 um channel and CL set the pulse width} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CL
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 570 0 1 {name=l308 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1400 630 0 1 {name=l309 sig_type=std_logic lab=avss}
T {55 fF} 1430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MP17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 510 0 1 {name=l310 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 1580 480 0 0 {name=l311 sig_type=std_logic lab=early}
C {lab_pin.sym} 1620 450 0 1 {name=l312 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 480 0 1 {name=l313 sig_type=std_logic lab=avdd}
T {NAND of early and late_b} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=MP18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 510 0 1 {name=l314 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 1780 480 0 0 {name=l315 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1820 450 0 1 {name=l316 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 480 0 1 {name=l317 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 1 {name=l318 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 1580 600 0 0 {name=l319 sig_type=std_logic lab=early}
C {lab_pin.sym} 1620 630 0 1 {name=l320 sig_type=std_logic lab=pulse_m}
C {lab_pin.sym} 1620 600 0 1 {name=l321 sig_type=std_logic lab=avss}
T {two in series, twice the width} 1660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MN18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 690 0 1 {name=l322 sig_type=std_logic lab=pulse_m}
C {lab_pin.sym} 1580 720 0 0 {name=l323 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1620 750 0 1 {name=l324 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 720 0 1 {name=l325 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MP19
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 510 0 1 {name=l326 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1980 480 0 0 {name=l327 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 2020 450 0 1 {name=l328 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2020 480 0 1 {name=l329 sig_type=std_logic lab=avdd}
T {1 um PMOS and 4 um NMOS: clkc rises in about 2 ns and falls in about 3 ns.} 2060 420 0 0 0.2 0.2 {}
T {A sudden reset late in the quiet high half stalled the simulator} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN19
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 1 {name=l330 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1980 600 0 0 {name=l331 sig_type=std_logic lab=pulse_b}
C {lab_pin.sym} 2020 630 0 1 {name=l332 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 600 0 1 {name=l333 sig_type=std_logic lab=avss}
T {late_b squared by two inverters, so that the strobe ends} 1160 800 0 0 0.2 0.2 {}
T {on a clean edge and not on the slow RC edge of late_b} 1160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP20
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 0 1 {name=l400 sig_type=std_logic lab=late}
C {lab_pin.sym} 1180 900 0 0 {name=l401 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1220 870 0 1 {name=l402 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 900 0 1 {name=l403 sig_type=std_logic lab=avdd}
T {1 um limits the crowbar current of the slow late_b edge} 1260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MN20
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 990 0 1 {name=l404 sig_type=std_logic lab=late}
C {lab_pin.sym} 1180 1020 0 0 {name=l405 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1220 1050 0 1 {name=l406 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 1020 0 1 {name=l407 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MP21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 930 0 1 {name=l408 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1580 900 0 0 {name=l409 sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 870 0 1 {name=l410 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 900 0 1 {name=l411 sig_type=std_logic lab=avdd}
T {minimum} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MN21
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 990 0 1 {name=l412 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1580 1020 0 0 {name=l413 sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 1050 0 1 {name=l414 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 1020 0 1 {name=l415 sig_type=std_logic lab=avss}
T {starved phase inverters} 360 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP9S
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=l901 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 260 0 0 {name=l902 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 290 0 1 {name=l903 sig_type=std_logic lab=s9p}
C {lab_pin.sym} 420 260 0 1 {name=l904 sig_type=std_logic lab=avdd}
T {gate on avss: a source of about 1 uA, so that the early phases} 460 210 0 0 0.2 0.2 {}
T {lead the late ones by 5 to 18 ns (with CP1 and CP2)} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MN9S
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 350 0 1 {name=l905 sig_type=std_logic lab=s9n}
C {lab_pin.sym} 380 380 0 0 {name=l906 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 410 0 1 {name=l907 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 380 0 1 {name=l908 sig_type=std_logic lab=avss}
T {NMOS 2.5 times longer to match the PMOS current} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MP11S
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l909 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 260 0 0 {name=l910 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 290 0 1 {name=l911 sig_type=std_logic lab=s11p}
C {lab_pin.sym} 820 260 0 1 {name=l912 sig_type=std_logic lab=avdd}
T {as MP9S} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MN11S
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 350 0 1 {name=l913 sig_type=std_logic lab=s11n}
C {lab_pin.sym} 780 380 0 0 {name=l914 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 410 0 1 {name=l915 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 380 0 1 {name=l916 sig_type=std_logic lab=avss}
T {as MN9S} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CP1
model=cap_cmim
w=2.6e-6
l=2.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 490 0 1 {name=l917 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 400 550 0 1 {name=l918 sig_type=std_logic lab=avss}
T {10 fF: with the starved current it sets the late edge,} 440 500 0 0 0.2 0.2 {}
T {and it holds phi1_b against the kick of MP10 and MN10} 440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=CP2
model=cap_cmim
w=2.6e-6
l=2.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 490 0 1 {name=l919 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 800 550 0 1 {name=l920 sig_type=std_logic lab=avss}
T {as CP1} 840 500 0 0 0.2 0.2 {}
