v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA, PMOS input pair, self-cascode NMOS mirror and second stage} 60 -620 0 0 0.4 0.4 {}
T {tail 9 x 0.1 uA} 350 -470 0 0 0.2 0.2 {}
T {pair 40 um2 each, gm/ID 25, offset} 120 -320 0 0 0.2 0.2 {}
T {self-cascode mirror, low gm/ID for offset} 60 60 0 0 0.2 0.2 {}
T {top 4/1 saturated, bottom 1.5/12 triode} 60 80 0 0 0.2 0.2 {}
T {second stage 3.6 uA for the phase margin with the drawn array's load} 640 60 0 0 0.2 0.2 {}
T {load 36 x 0.1 uA, Vsd 0.23 V at 0.85 V out} 760 -470 0 0 0.2 0.2 {}
T {Cc 0.59 pF, GBW 3 to 6 MHz} 600 -300 0 0 0.2 0.2 {}
T {Rz 120k, zero near p2} 520 -210 0 0 0.2 0.2 {}
C {ipin.sym} 60 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} 60 -530 0 0 {name=p2 lab=inn}
C {opin.sym} 160 -560 0 0 {name=p3 lab=out}
C {ipin.sym} 60 -500 0 0 {name=p4 lab=pb_tail}
C {ipin.sym} 60 -470 0 0 {name=p5 lab=pb_out}
C {iopin.sym} 160 -530 0 0 {name=p6 lab=avdd}
C {iopin.sym} 160 -500 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MT
l=2u
w=18u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l5 sig_type=std_logic lab=cs}
C {lab_pin.sym} 180 -250 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -220 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -250 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -250 0 0 {name=M2
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -280 0 1 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} 400 -250 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 -220 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 -250 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3A
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -70 0 1 {name=l15 sig_type=std_logic lab=m3}
C {lab_pin.sym} 220 -100 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3B
l=12u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=m3}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M4A
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -130 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -100 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 -70 0 1 {name=l23 sig_type=std_logic lab=m4}
C {lab_pin.sym} 440 -100 0 1 {name=l24 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M4B
l=12u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l25 sig_type=std_logic lab=m4}
C {lab_pin.sym} 400 0 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 30 0 1 {name=l27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 440 0 0 1 {name=l28 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=ML
l=2u
w=72u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 -400 0 0 {name=l30 sig_type=std_logic lab=pb_out}
C {lab_pin.sym} 720 -370 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -400 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M6A
l=0.5u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -100 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 -70 0 1 {name=l35 sig_type=std_logic lab=m6}
C {lab_pin.sym} 720 -100 0 1 {name=l36 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M6B
l=2u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l37 sig_type=std_logic lab=m6}
C {lab_pin.sym} 680 0 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 30 0 1 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 720 0 0 1 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 580 -250 0 0 {name=CC
model=cap_cmim
w=19.8e-6
l=19.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 580 -280 0 1 {name=l41 sig_type=std_logic lab=cz}
C {lab_pin.sym} 580 -220 0 1 {name=l42 sig_type=std_logic lab=out}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=RZ
w=0.5e-6
l=233e-6
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -190 0 1 {name=l43 sig_type=std_logic lab=cz}
C {lab_pin.sym} 500 -130 0 1 {name=l44 sig_type=std_logic lab=n1}
