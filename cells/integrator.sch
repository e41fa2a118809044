v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Staircase integrator: two Cs units with bottom-plate switching into CF, binary trim units, T-switch reset} 60 -1100 0 0 0.4 0.4 {}
T {amplifier} 1300 -720 0 0 0.3 0.3 {}
T {feedback array} 140 -720 0 0 0.3 0.3 {}
T {CF is one kit instance with m=497, so a mismatch run gives it the spread of a single unit} 140 -680 0 0 0.2 0.2 {}
T {and overstates its mismatch. The drawn array keeps every unit.} 140 -660 0 0 0.2 0.2 {}
T {trim units 2, 4, 8, 16} 420 -620 0 0 0.2 0.2 {}
T {decoupling} 1700 -720 0 0 0.3 0.3 {}
T {2 pF each, because every phi1 edge dumps Cs times vref into vref and vbase} 1700 -690 0 0 0.2 0.2 {}
T {Cs units} 140 -420 0 0 0.3 0.3 {}
T {unit 1} 40 -260 0 0 0.3 0.3 {}
T {unit 2} 40 40 0 0 0.3 0.3 {}
T {With range low, MAP2 holds the left plate of unit 2 on vref through MAS2, and MSP2 holds its right plate on vbase through MSS2.} 140 -390 0 0 0.2 0.2 {}
T {Unit 1 has the same series and park devices, tied on and off, so both units inject the same charge.} 140 -370 0 0 0.2 0.2 {}
T {reset} 1900 -420 0 0 0.3 0.3 {}
T {trim switches} 140 380 0 0 0.3 0.3 {}
C {ipin.sym} 60 -1000 0 0 {name=p1 lab=vref}
C {ipin.sym} 60 -970 0 0 {name=p2 lab=vbase}
C {opin.sym} 460 -1000 0 0 {name=p3 lab=ramp}
C {iopin.sym} 460 -970 0 0 {name=p4 lab=sum}
C {ipin.sym} 60 -940 0 0 {name=p5 lab=phi1}
C {ipin.sym} 60 -910 0 0 {name=p6 lab=phi1_b}
C {ipin.sym} 60 -880 0 0 {name=p7 lab=phi1e}
C {ipin.sym} 60 -850 0 0 {name=p8 lab=phi2}
C {ipin.sym} 60 -820 0 0 {name=p9 lab=phi2e}
C {ipin.sym} 60 -790 0 0 {name=p10 lab=int_rst}
C {ipin.sym} 60 -760 0 0 {name=p11 lab=int_rst_b}
C {ipin.sym} 260 -1000 0 0 {name=p12 lab=range}
C {ipin.sym} 260 -970 0 0 {name=p13 lab=range_b}
C {ipin.sym} 260 -940 0 0 {name=p14 lab=trim0}
C {ipin.sym} 260 -910 0 0 {name=p15 lab=trim1}
C {ipin.sym} 260 -880 0 0 {name=p16 lab=trim2}
C {ipin.sym} 260 -850 0 0 {name=p17 lab=trim3}
C {ipin.sym} 260 -820 0 0 {name=p18 lab=trim0_b}
C {ipin.sym} 260 -790 0 0 {name=p19 lab=trim1_b}
C {ipin.sym} 260 -760 0 0 {name=p20 lab=trim2_b}
C {ipin.sym} 260 -730 0 0 {name=p21 lab=trim3_b}
C {ipin.sym} 460 -940 0 0 {name=p22 lab=pb_tail}
C {ipin.sym} 460 -910 0 0 {name=p23 lab=pb_out}
C {iopin.sym} 460 -880 0 0 {name=p24 lab=avdd}
C {iopin.sym} 460 -850 0 0 {name=p25 lab=avss}
C {cells/ota.sym} 1400 -600 0 0 {name=x1}
C {lab_pin.sym} 1300 -640 0 0 {name=l1 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1300 -620 0 0 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1500 -600 0 1 {name=l3 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1300 -580 0 0 {name=l4 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1300 -560 0 0 {name=l5 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 1400 -680 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1400 -520 0 1 {name=l7 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 200 -550 0 0 {name=CF
model=cap_cmim
w=4e-6
l=4e-6
m=497
spiceprefix=X
}
C {lab_pin.sym} 200 -580 0 1 {name=l8 sig_type=std_logic lab=sum}
C {lab_pin.sym} 200 -520 0 1 {name=l9 sig_type=std_logic lab=ramp}
T {497 units of 24.6 fF} 230 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -550 0 0 {name=CT0
model=cap_cmim
w=4e-6
l=4e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 440 -580 0 1 {name=l10 sig_type=std_logic lab=sum}
C {lab_pin.sym} 440 -520 0 1 {name=l11 sig_type=std_logic lab=t0}
C {sg13g2_pr/cap_cmim.sym} 600 -550 0 0 {name=CT1
model=cap_cmim
w=4e-6
l=4e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 600 -580 0 1 {name=l12 sig_type=std_logic lab=sum}
C {lab_pin.sym} 600 -520 0 1 {name=l13 sig_type=std_logic lab=t1}
C {sg13g2_pr/cap_cmim.sym} 760 -550 0 0 {name=CT2
model=cap_cmim
w=4e-6
l=4e-6
m=8
spiceprefix=X
}
C {lab_pin.sym} 760 -580 0 1 {name=l14 sig_type=std_logic lab=sum}
C {lab_pin.sym} 760 -520 0 1 {name=l15 sig_type=std_logic lab=t2}
C {sg13g2_pr/cap_cmim.sym} 920 -550 0 0 {name=CT3
model=cap_cmim
w=4e-6
l=4e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 920 -580 0 1 {name=l16 sig_type=std_logic lab=sum}
C {lab_pin.sym} 920 -520 0 1 {name=l17 sig_type=std_logic lab=t3}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=CDR
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -630 0 1 {name=l18 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1700 -570 0 1 {name=l19 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=CDB
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -630 0 1 {name=l20 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1800 -570 0 1 {name=l21 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MVN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 -250 0 0 {name=l31 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 -220 0 1 {name=l32 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 220 -250 0 1 {name=l33 sig_type=std_logic lab=avss}
T {vref TG, Ron about 250 kOhm} 140 -330 0 0 0.2 0.2 {}
T {at slow_cold, 6 ns with Cs} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MVN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 1 {name=l34 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 50 0 0 {name=l35 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 80 0 1 {name=l36 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 220 50 0 1 {name=l37 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -250 0 0 {name=MVP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -280 0 1 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 340 -250 0 0 {name=l39 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 380 -220 0 1 {name=l40 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 380 -250 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 50 0 0 {name=MVP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 20 0 1 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 340 50 0 0 {name=l43 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 380 80 0 1 {name=l44 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 380 50 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=MAS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -280 0 1 {name=l46 sig_type=std_logic lab=lp1}
C {lab_pin.sym} 500 -250 0 0 {name=l47 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 540 -220 0 1 {name=l48 sig_type=std_logic lab=a1}
C {lab_pin.sym} 540 -250 0 1 {name=l49 sig_type=std_logic lab=avss}
T {left plate to avss, two in series} 480 -330 0 0 0.2 0.2 {}
T {at 0.3 um, as fast as the TG} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 50 0 0 {name=MAS2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 20 0 1 {name=l50 sig_type=std_logic lab=lp2}
C {lab_pin.sym} 500 50 0 0 {name=l51 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 540 80 0 1 {name=l52 sig_type=std_logic lab=a2}
C {lab_pin.sym} 540 50 0 1 {name=l53 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MAR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -130 0 1 {name=l54 sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 -100 0 0 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 -70 0 1 {name=l56 sig_type=std_logic lab=avss}
C {lab_pin.sym} 540 -100 0 1 {name=l57 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MAR2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 170 0 1 {name=l58 sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 200 0 0 {name=l59 sig_type=std_logic lab=range}
C {lab_pin.sym} 540 230 0 1 {name=l60 sig_type=std_logic lab=avss}
C {lab_pin.sym} 540 200 0 1 {name=l61 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=MAP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -130 0 1 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 660 -100 0 0 {name=l63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 700 -70 0 1 {name=l64 sig_type=std_logic lab=a1}
C {lab_pin.sym} 700 -100 0 1 {name=l65 sig_type=std_logic lab=avss}
T {minimum, only holds the park} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MAP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 170 0 1 {name=l66 sig_type=std_logic lab=vref}
C {lab_pin.sym} 660 200 0 0 {name=l67 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 700 230 0 1 {name=l68 sig_type=std_logic lab=a2}
C {lab_pin.sym} 700 200 0 1 {name=l69 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 840 -250 0 0 {name=CS1
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 -280 0 1 {name=l70 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 840 -220 0 1 {name=l71 sig_type=std_logic lab=lp1}
T {separate units, their} 870 -270 0 0 0.2 0.2 {}
T {mismatch is the range ratio} 870 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 50 0 0 {name=CS2
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 20 0 1 {name=l72 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 840 80 0 1 {name=l73 sig_type=std_logic lab=lp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=MBS1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -280 0 1 {name=l74 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1060 -250 0 0 {name=l75 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1100 -220 0 1 {name=l76 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1100 -250 0 1 {name=l77 sig_type=std_logic lab=avss}
T {right plate switches minimum size,} 1040 -330 0 0 0.2 0.2 {}
T {their charge is a gain term} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 50 0 0 {name=MBS2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 20 0 1 {name=l78 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1060 50 0 0 {name=l79 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1100 80 0 1 {name=l80 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1100 50 0 1 {name=l81 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -250 0 0 {name=MSS1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -280 0 1 {name=l82 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1220 -250 0 0 {name=l83 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1260 -220 0 1 {name=l84 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 -250 0 1 {name=l85 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 50 0 0 {name=MSS2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 20 0 1 {name=l86 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1220 50 0 0 {name=l87 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1260 80 0 1 {name=l88 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 50 0 1 {name=l89 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=MSR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -130 0 1 {name=l90 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 -100 0 0 {name=l91 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1260 -70 0 1 {name=l92 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1260 -100 0 1 {name=l93 sig_type=std_logic lab=avss}
T {minimum, static} 1280 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MSR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 1 {name=l94 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 200 0 0 {name=l95 sig_type=std_logic lab=range}
C {lab_pin.sym} 1260 230 0 1 {name=l96 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1260 200 0 1 {name=l97 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MSP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l98 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 -100 0 0 {name=l99 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 -70 0 1 {name=l100 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1420 -100 0 1 {name=l101 sig_type=std_logic lab=avss}
T {minimum, only holds the park} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MSP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l102 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 200 0 0 {name=l103 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 1420 230 0 1 {name=l104 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1420 200 0 1 {name=l105 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -250 0 0 {name=MR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -280 0 1 {name=l106 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1940 -250 0 0 {name=l107 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 1980 -220 0 1 {name=l108 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1980 -250 0 1 {name=l109 sig_type=std_logic lab=avss}
T {1 um clears CF} 1900 -330 0 0 0.2 0.2 {}
T {within the reset clock} 1900 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -250 0 0 {name=MR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -280 0 1 {name=l110 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2100 -250 0 0 {name=l111 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 2140 -220 0 1 {name=l112 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2140 -250 0 1 {name=l113 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -250 0 0 {name=MR3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -280 0 1 {name=l114 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2260 -250 0 0 {name=l115 sig_type=std_logic lab=int_rst_b}
C {lab_pin.sym} 2300 -220 0 1 {name=l116 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 2300 -250 0 1 {name=l117 sig_type=std_logic lab=avss}
T {holds mid on vbase while open,} 2240 -190 0 0 0.2 0.2 {}
T {so MR1 sees no voltage and leaks nothing into sum} 2240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MTN[3:0]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l118 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 180 500 0 0 {name=l119 sig_type=std_logic lab=trim3,trim2,trim1,trim0}
C {lab_pin.sym} 220 530 0 1 {name=l120 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 220 500 0 1 {name=l121 sig_type=std_logic lab=avss}
T {TG 2 um, Ron at most 27 kOhm at slow_cold} 140 420 0 0 0.2 0.2 {}
T {over the ramp's 0.2 to 0.85 V} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 500 0 0 {name=MTP[3:0]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 470 0 1 {name=l122 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 340 500 0 0 {name=l123 sig_type=std_logic lab=trim3_b,trim2_b,trim1_b,trim0_b}
C {lab_pin.sym} 380 530 0 1 {name=l124 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 380 500 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MTV[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 470 0 1 {name=l126 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 500 500 0 0 {name=l127 sig_type=std_logic lab=trim3_b,trim2_b,trim1_b,trim0_b}
C {lab_pin.sym} 540 530 0 1 {name=l128 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 540 500 0 1 {name=l129 sig_type=std_logic lab=avss}
T {unused units on vbase, static} 480 560 0 0 0.2 0.2 {}
