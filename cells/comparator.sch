v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: NMOS-input StrongARM with integration capacitors and a charge-limited tail, and an SR latch that holds comp} -400 -840 0 0 0.4 0.4 {}
T {StrongARM} 0 -680 0 0 0.3 0.3 {}
T {tail} 250 80 0 0 0.3 0.3 {}
T {integration capacitors} 1000 -680 0 0 0.3 0.3 {}
T {SR latch and output} 1600 -680 0 0 0.3 0.3 {}
T {wire estimates} 2600 -680 0 0 0.3 0.3 {}
C {ipin.sym} -400 -740 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -710 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=clkc}
C {opin.sym} -300 -740 0 0 {name=p4 lab=comp}
C {iopin.sym} -300 -710 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -680 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 -590 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -560 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -530 0 1 {name=l4 sig_type=std_logic lab=op}
T {precharge} 60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -390 0 1 {name=l8 sig_type=std_logic lab=op}
T {latch PMOS} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -310 0 1 {name=l10 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 -280 0 1 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=xp}
T {latch NMOS} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l13 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -140 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -110 0 1 {name=l16 sig_type=std_logic lab=xp}
T {xp and xn are held at avdd in reset. Left to M3 and M4 they crept up} 60 -180 0 0 0.2 0.2 {}
T {for several clocks, and each decision moved the held plates by} 60 -160 0 0 0.2 0.2 {}
T {tens of uV through the gate-drain overlap for the next few strobes} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=tail}
T {input pair, 2.5 um2, wide and short for gm/ID and flicker noise. At 20u the noise fell 6 to 10 %,} 60 -20 0 0 0.2 0.2 {}
T {but the gate leakage of the held plates doubled and the strobe residue reached 5.5 uV at fast_hot} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l21 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 520 -590 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -560 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -530 0 1 {name=l24 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -420 0 0 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 -450 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -420 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -390 0 1 {name=l28 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -280 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 -310 0 1 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 520 -280 0 1 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 -250 0 1 {name=l32 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l33 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 520 -170 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -140 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 -110 0 1 {name=l36 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -30 0 1 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 0 0 1 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 30 0 1 {name=l40 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 160 0 0 {name=M11 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 160 0 0 {name=l41 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 270 130 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 160 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 270 190 0 1 {name=l44 sig_type=std_logic lab=tc}
T {tail switch, long enough to keep the pair near weak inversion} 310 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 270 270 0 1 {name=l46 sig_type=std_logic lab=tc}
C {lab_pin.sym} 270 300 0 1 {name=l47 sig_type=std_logic lab=avss}
C {lab_pin.sym} 270 330 0 1 {name=l48 sig_type=std_logic lab=avss}
T {empties CT in reset} 310 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 230 0 0 {name=CT model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 200 0 1 {name=l49 sig_type=std_logic lab=tc}
C {lab_pin.sym} 650 260 0 1 {name=l50 sig_type=std_logic lab=avss}
T {The pair discharges op and on into CT, which is empty at the strobe. Near the trip point CT} 250 380 0 0 0.2 0.2 {}
T {charges to about vcm less a threshold and the pair stops, so little inverted channel stays} 250 400 0 0 0.2 0.2 {}
T {under the input gates and the held plates lose little charge to gate tunnelling. With one} 250 420 0 0 0.2 0.2 {}
T {input far below the other only one side discharges, CT stops near 0.26 V at tt, and the} 250 440 0 0 0.2 0.2 {}
T {conducting gate tunnels until clkc falls (about 1 uV a strobe on 1 pF).} 250 460 0 0 0.2 0.2 {}
T {26 um square decides in 59 ns at slow_cold. At 20 um the pair stopped before some} 250 500 0 0 0.2 0.2 {}
T {decisions at fast_hot, and 32.9 um raised both the noise and the power.} 250 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l51 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1020 130 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 160 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 190 0 1 {name=l54 sig_type=std_logic lab=clkb}
T {clkc inverted for M12} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l55 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 1020 270 0 1 {name=l56 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 300 0 1 {name=l57 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 330 0 1 {name=l58 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1000 -560 0 0 {name=CI1 model=cap_cmim w=12.65e-6 l=12.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -590 0 1 {name=l59 sig_type=std_logic lab=op}
C {lab_pin.sym} 1000 -530 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1200 -560 0 0 {name=CI2 model=cap_cmim w=12.65e-6 l=12.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 1 {name=l61 sig_type=std_logic lab=on}
C {lab_pin.sym} 1200 -530 0 1 {name=l62 sig_type=std_logic lab=avss}
T {242 fF each, up from 150 fF, to bring the noise toward 60 uV. They also set most of the power} 1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -560 0 0 {name=l63 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 -590 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -560 0 1 {name=l65 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -530 0 1 {name=l66 sig_type=std_logic lab=q}
T {op low sets q} 1660 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -420 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -420 0 0 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -450 0 1 {name=l68 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -420 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -390 0 1 {name=l70 sig_type=std_logic lab=q}
T {cross-coupled keepers} 1660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=M17 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -280 0 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -310 0 1 {name=l72 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -280 0 1 {name=l73 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 -250 0 1 {name=l74 sig_type=std_logic lab=avss}
T {4 um long, so a set device wins with op only down to about 0.3 V,} 1660 -300 0 0 0.2 0.2 {}
T {where CT stops the discharge at slow_cold} 1660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -560 0 0 {name=l75 sig_type=std_logic lab=on}
C {lab_pin.sym} 2120 -590 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -560 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -530 0 1 {name=l78 sig_type=std_logic lab=qb}
T {on low sets qb} 2160 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -420 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -420 0 0 {name=l79 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 -450 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -420 0 1 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -390 0 1 {name=l82 sig_type=std_logic lab=qb}
T {four times the width of M16, so a DC operating point lands} 2160 -440 0 0 0.2 0.2 {}
T {in a held state with comp low} 2160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -280 0 0 {name=M20 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -280 0 0 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 -310 0 1 {name=l84 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -280 0 1 {name=l85 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2120 -250 0 1 {name=l86 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -130 0 1 {name=l88 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -100 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 -70 0 1 {name=l90 sig_type=std_logic lab=comp}
T {output inverter, comp high when inp was above inn} 2160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 40 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 10 0 1 {name=l92 sig_type=std_logic lab=comp}
C {lab_pin.sym} 2120 40 0 1 {name=l93 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2120 70 0 1 {name=l94 sig_type=std_logic lab=avss}
C {capa.sym} 2600 -560 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 2600 -590 0 1 {name=l95 sig_type=std_logic lab=op}
C {lab_pin.sym} 2600 -530 0 1 {name=l96 sig_type=std_logic lab=avss}
C {capa.sym} 2750 -560 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 2750 -590 0 1 {name=l97 sig_type=std_logic lab=on}
C {lab_pin.sym} 2750 -530 0 1 {name=l98 sig_type=std_logic lab=avss}
C {capa.sym} 2600 -420 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 2600 -450 0 1 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2600 -390 0 1 {name=l100 sig_type=std_logic lab=avss}
C {capa.sym} 2750 -420 0 0 {name=C4 m=1 value=0.5f}
C {lab_pin.sym} 2750 -450 0 1 {name=l101 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2750 -390 0 1 {name=l102 sig_type=std_logic lab=avss}
C {capa.sym} 2600 -280 0 0 {name=C5 m=1 value=0.5f}
C {lab_pin.sym} 2600 -310 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2600 -250 0 1 {name=l104 sig_type=std_logic lab=avss}
C {capa.sym} 2750 -280 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 2750 -310 0 1 {name=l105 sig_type=std_logic lab=clkc}
C {lab_pin.sym} 2750 -250 0 1 {name=l106 sig_type=std_logic lab=avss}
C {capa.sym} 2600 -140 0 0 {name=C7 m=1 value=0.5f}
C {lab_pin.sym} 2600 -170 0 1 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 2600 -110 0 1 {name=l108 sig_type=std_logic lab=avss}
C {capa.sym} 2750 -140 0 0 {name=C8 m=1 value=0.5f}
C {lab_pin.sym} 2750 -170 0 1 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2750 -110 0 1 {name=l110 sig_type=std_logic lab=avss}
C {capa.sym} 2600 0 0 0 {name=C9 m=1 value=1f}
C {lab_pin.sym} 2600 -30 0 1 {name=l111 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2600 30 0 1 {name=l112 sig_type=std_logic lab=avss}
C {capa.sym} 2750 0 0 0 {name=C10 m=1 value=0.5f}
C {lab_pin.sym} 2750 -30 0 1 {name=l113 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2750 30 0 1 {name=l114 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l200 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 490 0 1 {name=l201 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 460 0 1 {name=l202 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 430 0 1 {name=l203 sig_type=std_logic lab=avdd}
T {M23 holds the tail a threshold below avdd in reset. Left floating between M11 and a pair} 60 420 0 0 0.2 0.2 {}
T {with both gates near vcm, it crept up on leakage and stopped the simulator at a strobe.} 60 440 0 0 0.2 0.2 {}
T {A PMOS to avdd instead left 8.7 uV a decision on the plates at fast_hot} 60 460 0 0 0.2 0.2 {}
