v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: non-overlapping phases with early copies, and the comparator strobe late in phi1} 60 -1220 0 0 0.4 0.4 {}
T {Each early phase waits for the late copy of the other phase, so the two pairs never overlap.} 60 -1160 0 0 0.25 0.25 {}
T {While ramp_en is low, clk_r stays high: phi1e and phi1 stay high through the whole clock,} 60 -1130 0 0 0.25 0.25 {}
T {every Cs plate stays driven, and no phase gate switches.} 60 -1100 0 0 0.25 0.25 {}
T {In each NOR the clock device sits at the rail and the phase device at the output, so the node} 60 -1070 0 0 0.25 0.25 {}
T {between them is only left floating near mid-rail and the charge of a device turning off keeps it} 60 -1040 0 0 0.25 0.25 {}
T {inside the rails. No node is left between two off devices when the enables and clk are low.} 60 -1010 0 0 0.25 0.25 {}
C {ipin.sym} 60 -960 0 0 {name=p1 lab=clk}
C {ipin.sym} 60 -930 0 0 {name=p2 lab=ramp_en}
C {ipin.sym} 60 -900 0 0 {name=p3 lab=comp_en}
C {ipin.sym} 60 -870 0 0 {name=p4 lab=ibias}
C {opin.sym} 260 -960 0 0 {name=p5 lab=phi1}
C {opin.sym} 260 -930 0 0 {name=p6 lab=phi1_b}
C {opin.sym} 260 -900 0 0 {name=p7 lab=phi1e}
C {opin.sym} 260 -870 0 0 {name=p8 lab=phi2}
C {opin.sym} 260 -840 0 0 {name=p9 lab=phi2e}
C {opin.sym} 260 -810 0 0 {name=p10 lab=clkc}
C {iopin.sym} 60 -840 0 0 {name=p11 lab=avdd}
C {iopin.sym} 60 -810 0 0 {name=p12 lab=avss}
T {ramp-gated clock: clk while ramp_en is high, avdd while it is low} 360 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -760 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -790 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -760 0 0 {name=l2 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 420 -730 0 1 {name=l3 sig_type=std_logic lab=ramp_en_b}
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
C {lab_pin.sym} 420 -670 0 1 {name=l5 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 380 -640 0 0 {name=l6 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 420 -610 0 1 {name=l7 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -640 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -640 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -670 0 1 {name=l9 sig_type=std_logic lab=clk_r}
C {lab_pin.sym} 680 -640 0 0 {name=l10 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 720 -610 0 1 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 -640 0 1 {name=l12 sig_type=std_logic lab=avss}
T {transmission gate, so clk_r} 760 -680 0 0 0.2 0.2 {}
T {never floats while ramp_en turns} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -760 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -790 0 1 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 680 -760 0 0 {name=l14 sig_type=std_logic lab=ramp_en_b}
C {lab_pin.sym} 720 -730 0 1 {name=l15 sig_type=std_logic lab=clk_r}
C {lab_pin.sym} 720 -760 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {twice the NMOS width} 760 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -760 0 0 {name=MP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -790 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -760 0 0 {name=l18 sig_type=std_logic lab=ramp_en}
C {lab_pin.sym} 1020 -730 0 1 {name=l19 sig_type=std_logic lab=clk_r}
C {lab_pin.sym} 1020 -760 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {minimum: holds clk_r high} 1060 -800 0 0 0.2 0.2 {}
T {while ramp_en is low} 1060 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -500 0 0 {name=l22 sig_type=std_logic lab=clk_r}
C {lab_pin.sym} 420 -470 0 1 {name=l23 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 420 -500 0 1 {name=l24 sig_type=std_logic lab=avdd}
T {minimum inverter} 460 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -410 0 1 {name=l25 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 380 -380 0 0 {name=l26 sig_type=std_logic lab=clk_r}
C {lab_pin.sym} 420 -350 0 1 {name=l27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 -380 0 1 {name=l28 sig_type=std_logic lab=avss}
T {phi1e = not (clk_r_b or phi2)} 1360 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=MP6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -790 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 -760 0 0 {name=l30 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 1420 -730 0 1 {name=l31 sig_type=std_logic lab=phi1e_pu}
C {lab_pin.sym} 1420 -760 0 1 {name=l32 sig_type=std_logic lab=avdd}
T {minimum: phi1e rises slowly enough} 1460 -800 0 0 0.2 0.2 {}
T {that phi2 is below 0.1 vdd first} 1460 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=MP7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l33 sig_type=std_logic lab=phi1e_pu}
C {lab_pin.sym} 1380 -640 0 0 {name=l34 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1420 -610 0 1 {name=l35 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1420 -640 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {minimum} 1460 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=MN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -530 0 1 {name=l37 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1380 -500 0 0 {name=l38 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 1420 -470 0 1 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 -500 0 1 {name=l40 sig_type=std_logic lab=avss}
T {minimum, to keep its charge} 1460 -540 0 0 0.2 0.2 {}
T {from kicking phi1e below avss} 1460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MN7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -530 0 1 {name=l41 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1680 -500 0 0 {name=l42 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1720 -470 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1720 -500 0 1 {name=l44 sig_type=std_logic lab=avss}
T {holds phi1e low against the 2.8 fF} 1760 -540 0 0 0.2 0.2 {}
T {from phi2e in the drawn core} 1760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MP5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -530 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 -500 0 0 {name=l46 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 720 -470 0 1 {name=l47 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 720 -500 0 1 {name=l48 sig_type=std_logic lab=avdd}
T {minimum inverter: a sharp copy of} 760 -540 0 0 0.2 0.2 {}
T {the 2 ns clock edge, so phi2e falls fast} 760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l49 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 680 -380 0 0 {name=l50 sig_type=std_logic lab=clk_r_b}
C {lab_pin.sym} 720 -350 0 1 {name=l51 sig_type=std_logic lab=avss}
C {lab_pin.sym} 720 -380 0 1 {name=l52 sig_type=std_logic lab=avss}
T {phi2e = not (clk_s or phi1)} 1360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -210 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 -180 0 0 {name=l54 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1420 -150 0 1 {name=l55 sig_type=std_logic lab=phi2e_pu}
C {lab_pin.sym} 1420 -180 0 1 {name=l56 sig_type=std_logic lab=avdd}
T {as MP6, for phi1} 1460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MP9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -90 0 1 {name=l57 sig_type=std_logic lab=phi2e_pu}
C {lab_pin.sym} 1380 -60 0 0 {name=l58 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1420 -60 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {minimum} 1460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MN8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 50 0 1 {name=l61 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1380 80 0 0 {name=l62 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} 1420 110 0 1 {name=l63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 80 0 1 {name=l64 sig_type=std_logic lab=avss}
T {as MN6} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=MN9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 50 0 1 {name=l65 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1680 80 0 0 {name=l66 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1720 110 0 1 {name=l67 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1720 80 0 1 {name=l68 sig_type=std_logic lab=avss}
T {as MN7, against phi1e} 1760 40 0 0 0.2 0.2 {}
T {late phases} 360 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -90 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -60 0 0 {name=l70 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 -30 0 1 {name=l71 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 420 -60 0 1 {name=l72 sig_type=std_logic lab=avdd}
T {minimum inverter} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l73 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 380 60 0 0 {name=l74 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 420 90 0 1 {name=l75 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 60 0 1 {name=l76 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 -60 0 0 {name=l78 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 620 -30 0 1 {name=l79 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 -60 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l81 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 580 60 0 0 {name=l82 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 620 90 0 1 {name=l83 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 60 0 1 {name=l84 sig_type=std_logic lab=avss}
T {strong pull-down: phi1 is below} 660 20 0 0 0.2 0.2 {}
T {0.1 vdd before phi2e starts} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MP12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -90 0 1 {name=l85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 880 -60 0 0 {name=l86 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 920 -30 0 1 {name=l87 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 920 -60 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {as MP10} 960 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MN12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l89 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 880 60 0 0 {name=l90 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 920 90 0 1 {name=l91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 920 60 0 1 {name=l92 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MP13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -90 0 1 {name=l93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l94 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1120 -30 0 1 {name=l95 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1120 -60 0 1 {name=l96 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 1 {name=l97 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1080 60 0 0 {name=l98 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1120 90 0 1 {name=l99 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1120 60 0 1 {name=l100 sig_type=std_logic lab=avss}
T {as MN11, for phi1e} 1160 20 0 0 0.2 0.2 {}
T {wire estimates} 2060 -880 0 0 0.3 0.3 {}
C {capa.sym} 2100 -760 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2100 -790 0 1 {name=l101 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2100 -730 0 1 {name=l102 sig_type=std_logic lab=avss}
C {capa.sym} 2200 -760 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 -790 0 1 {name=l103 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2200 -730 0 1 {name=l104 sig_type=std_logic lab=avss}
C {capa.sym} 2300 -760 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2300 -790 0 1 {name=l105 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 2300 -730 0 1 {name=l106 sig_type=std_logic lab=avss}
C {capa.sym} 2400 -760 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2400 -790 0 1 {name=l107 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2400 -730 0 1 {name=l108 sig_type=std_logic lab=avss}
C {capa.sym} 2500 -760 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -790 0 1 {name=l109 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 2500 -730 0 1 {name=l110 sig_type=std_logic lab=avss}
C {capa.sym} 2600 -760 0 0 {name=CW6
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -790 0 1 {name=l111 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2600 -730 0 1 {name=l112 sig_type=std_logic lab=avss}
T {comparator strobe} 360 260 0 0 0.3 0.3 {}
T {delay falls from avdd at about 2 mV/ns once clk and comp_en are high. clkc rises when it crosses} 360 290 0 0 0.2 0.2 {}
T {the threshold of MP17 and MN17, and MN16 then pulls it to avss. clkc falls with clk.} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MP14
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 390 0 1 {name=l113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 420 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 450 0 1 {name=l115 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 420 0 1 {name=l116 sig_type=std_logic lab=avdd}
T {a fifth of the bias diode:} 460 380 0 0 0.2 0.2 {}
T {0.1 uA into the clockgen's own net} 460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MN14
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 510 0 1 {name=l117 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 540 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 570 0 1 {name=l119 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 540 0 1 {name=l120 sig_type=std_logic lab=avss}
T {diode of nbias} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MN15
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 630 0 1 {name=l121 sig_type=std_logic lab=delay}
C {lab_pin.sym} 680 660 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 690 0 1 {name=l123 sig_type=std_logic lab=avss}
C {lab_pin.sym} 720 660 0 1 {name=l124 sig_type=std_logic lab=avss}
T {mirror, about 0.13 uA} 760 620 0 0 0.2 0.2 {}
T {at its higher drain voltage} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MP15
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 390 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 420 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 450 0 1 {name=l127 sig_type=std_logic lab=delay}
C {lab_pin.sym} 720 420 0 1 {name=l128 sig_type=std_logic lab=avdd}
T {precharge, strong enough to} 760 380 0 0 0.2 0.2 {}
T {overcome MN16 as clk falls} 760 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MP16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 390 0 1 {name=l129 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 420 0 0 {name=l130 sig_type=std_logic lab=comp_en}
C {lab_pin.sym} 1020 450 0 1 {name=l131 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1020 420 0 1 {name=l132 sig_type=std_logic lab=avdd}
T {holds delay high} 1060 380 0 0 0.2 0.2 {}
T {while comp_en is low} 1060 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MN16
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l133 sig_type=std_logic lab=delay}
C {lab_pin.sym} 980 660 0 0 {name=l134 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1020 690 0 1 {name=l135 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 660 0 1 {name=l136 sig_type=std_logic lab=avss}
T {long channel for its low threshold: it} 1060 620 0 0 0.2 0.2 {}
T {starts to pull delay down while clkc} 1060 640 0 0 0.2 0.2 {}
T {is still near 0.3 V, so the trip} 1060 660 0 0 0.2 0.2 {}
T {regenerates at once} 1060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 540 0 0 {name=CD
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 510 0 1 {name=l137 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1200 570 0 1 {name=l138 sig_type=std_logic lab=avss}
T {55 fF: about 300 ns at tt} 1230 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=MP17
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 390 0 1 {name=l139 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 420 0 0 {name=l140 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1420 450 0 1 {name=l141 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1420 420 0 1 {name=l142 sig_type=std_logic lab=avdd}
T {ten times minimum, so that it crosses} 1460 380 0 0 0.2 0.2 {}
T {in well under a nanosecond even at} 1460 400 0 0 0.2 0.2 {}
T {slow_cold, and drives the comparator's} 1460 420 0 0 0.2 0.2 {}
T {clock gates with no buffer} 1460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MN17
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 510 0 1 {name=l143 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1380 540 0 0 {name=l144 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1420 570 0 1 {name=l145 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 540 0 1 {name=l146 sig_type=std_logic lab=avss}
