v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: NMOS-input StrongARM, precharged while clkc is low, and an SR latch that holds comp} -400 -700 0 0 0.4 0.4 {}
T {StrongARM} 0 -540 0 0 0.3 0.3 {}
T {SR latch and output} 1000 -540 0 0 0.3 0.3 {}
T {wire estimates} 2000 -540 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clkc}
C {opin.sym} -300 -600 0 0 {name=p4 lab=comp}
C {iopin.sym} -300 -570 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -540 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -420 0 0 {name=l1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 -450 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -390 0 1 {name=l4 sig_type=std_logic lab=op}
T {precharge, minimum size: refills op well inside the low half} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M5
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -280 0 0 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -310 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -280 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=op}
T {latch PMOS, 1 um2 for matching} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -140 0 0 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 -140 0 1 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -110 0 1 {name=l12 sig_type=std_logic lab=xp}
T {latch NMOS, 1 um2 for matching; with the PMOS gates} 60 -160 0 0 0.2 0.2 {}
T {it is most of the charge that op integrates} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=tail}
T {input pair, 1 um2: its small gate charge moves the floating} 60 -20 0 0 0.2 0.2 {}
T {1 pF plates by about 10 mV at most. Wide and short for gm/ID,} 60 0 0 0 0.2 0.2 {}
T {so 4u/0.25u is quieter than 2u/0.5u at the same area} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 140 0 0 {name=l17 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 110 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 140 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 170 0 1 {name=l20 sig_type=std_logic lab=xp}
T {precharge, minimum size: gives xp its DC path in reset} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -420 0 0 {name=l21 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 520 -450 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -420 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -390 0 1 {name=l24 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=M6
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -280 0 0 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 -310 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -280 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -250 0 1 {name=l28 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=M4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -140 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 -170 0 1 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 520 -140 0 1 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 -110 0 1 {name=l32 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 0 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -30 0 1 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 0 0 1 {name=l35 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 30 0 1 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 140 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 140 0 0 {name=l37 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 520 110 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 140 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 170 0 1 {name=l40 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M11
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 230 300 0 0 {name=l41 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 270 270 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 300 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 270 330 0 1 {name=l44 sig_type=std_logic lab=avss}
T {tail switch, narrow and 4 um long so op and on integrate for several ns.} 310 280 0 0 0.2 0.2 {}
T {Longer pushes tail above avdd at the strobe: the channel charge of 8 um} 310 300 0 0 0.2 0.2 {}
T {lifted the floating tail to 1.27 V, of 20 um to 3.2 V} 310 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -420 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -420 0 0 {name=l45 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 -390 0 1 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -450 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 -420 0 1 {name=l48 sig_type=std_logic lab=avdd}
T {op low sets q, strong enough to overpower M14} 1060 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -280 0 0 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 -250 0 1 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -310 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 -280 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {cross-coupled keepers, minimum PMOS} 1060 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M14
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -140 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 -170 0 1 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -110 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 -140 0 1 {name=l56 sig_type=std_logic lab=avss}
T {weak NMOS keeper, 1 um long, so a set device flips it} 1060 -160 0 0 0.2 0.2 {}
T {Each latch node is driven by one device or another at all times.} 1060 -20 0 0 0.2 0.2 {}
T {The first NAND latch left the node inside each stack floating between} 1060 0 0 0 0.2 0.2 {}
T {two off devices, and the converter stalled as the strobe ended.} 1060 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -420 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -420 0 0 {name=l57 sig_type=std_logic lab=on}
C {lab_pin.sym} 1520 -390 0 1 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -450 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1520 -420 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {on low sets qb} 1560 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=M16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -280 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -250 0 1 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -310 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1520 -280 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {four times the width of M13, so a DC operating point lands in a held state} 1560 -300 0 0 0.2 0.2 {}
T {rather than on the metastable point} 1560 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -140 0 0 {name=M17
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -140 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -170 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -110 0 1 {name=l67 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1520 -140 0 1 {name=l68 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 140 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 140 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 110 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1520 140 0 1 {name=l79 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1520 170 0 1 {name=l80 sig_type=std_logic lab=comp}
T {output inverter, comp high when inp was above inn} 1560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=M21
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 280 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 250 0 1 {name=l82 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1520 280 0 1 {name=l83 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1520 310 0 1 {name=l84 sig_type=std_logic lab=avss}
C {capa.sym} 2000 -420 0 0 {name=C1
m=1
value=1f
}
C {lab_pin.sym} 2000 -450 0 1 {name=l85 sig_type=std_logic lab=op}
C {lab_pin.sym} 2000 -390 0 1 {name=l86 sig_type=std_logic lab=avss}
C {capa.sym} 2150 -420 0 0 {name=C2
m=1
value=1f
}
C {lab_pin.sym} 2150 -450 0 1 {name=l87 sig_type=std_logic lab=on}
C {lab_pin.sym} 2150 -390 0 1 {name=l88 sig_type=std_logic lab=avss}
C {capa.sym} 2000 -280 0 0 {name=C3
m=1
value=0.5f
}
C {lab_pin.sym} 2000 -310 0 1 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2000 -250 0 1 {name=l90 sig_type=std_logic lab=avss}
C {capa.sym} 2150 -280 0 0 {name=C4
m=1
value=0.5f
}
C {lab_pin.sym} 2150 -310 0 1 {name=l91 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2150 -250 0 1 {name=l92 sig_type=std_logic lab=avss}
C {capa.sym} 2000 -140 0 0 {name=C5
m=1
value=0.5f
}
C {lab_pin.sym} 2000 -170 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2000 -110 0 1 {name=l94 sig_type=std_logic lab=avss}
C {capa.sym} 2150 -140 0 0 {name=C6
m=1
value=2f
}
C {lab_pin.sym} 2150 -170 0 1 {name=l95 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2150 -110 0 1 {name=l96 sig_type=std_logic lab=avss}
C {capa.sym} 2000 0 0 0 {name=C7
m=1
value=0.5f
}
C {lab_pin.sym} 2000 -30 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 2000 30 0 1 {name=l98 sig_type=std_logic lab=avss}
C {capa.sym} 2150 0 0 0 {name=C8
m=1
value=0.5f
}
C {lab_pin.sym} 2150 -30 0 1 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2150 30 0 1 {name=l100 sig_type=std_logic lab=avss}
