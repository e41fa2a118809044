v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate sample-and-hold: every enable and its complement come from the control logic} 0 -140 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vin}
C {ipin.sym} 0 40 0 0 {name=p2 lab=vrefs}
C {ipin.sym} 0 80 0 0 {name=p3 lab=ramp}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbase}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} 0 200 0 0 {name=p6 lab=sh_top_b}
C {ipin.sym} 0 240 0 0 {name=p7 lab=sel_vin}
C {ipin.sym} 0 280 0 0 {name=p8 lab=sel_vin_b}
C {ipin.sym} 0 320 0 0 {name=p9 lab=sel_vrefs}
C {ipin.sym} 0 360 0 0 {name=p10 lab=sel_vrefs_b}
C {ipin.sym} 0 400 0 0 {name=p11 lab=sh_ramp}
C {ipin.sym} 0 440 0 0 {name=p12 lab=sh_ramp_b}
C {opin.sym} 0 480 0 0 {name=p13 lab=inp}
C {opin.sym} 0 520 0 0 {name=p14 lab=inn}
C {iopin.sym} 0 560 0 0 {name=p15 lab=avdd}
C {iopin.sym} 0 600 0 0 {name=p16 lab=avss}
T {hold capacitors} 300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 2 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 30 2 0 {name=l2 sig_type=std_logic lab=bp}
T {1.0 pF, kT/C 0.1 LSB rms a ramp} 430 -10 0 0 0.2 0.2 {}
T {top plate on the comparator side} 430 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 110 2 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 170 2 0 {name=l4 sig_type=std_logic lab=vbase}
T {equal to C1, so both plates droop alike} 430 130 0 0 0.2 0.2 {}
T {top plates to vcm} 300 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 2 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=sh_top_b}
C {lab_pin.sym} 420 270 2 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 300 2 0 {name=l8 sig_type=std_logic lab=vcm}
T {minimum size: its overlap leakage sets the droop} 460 280 0 0 0.2 0.2 {}
T {well on vcm keeps Ron near 100 kOhm at slow_cold} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 2 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 420 0 0 {name=l10 sig_type=std_logic lab=sh_top_b}
C {lab_pin.sym} 420 390 2 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 420 2 0 {name=l12 sig_type=std_logic lab=vcm}
T {same as M1, equal pedestal on both plates} 460 410 0 0 0.2 0.2 {}
T {bottom plate transmission gates} 900 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=sel_vin}
C {lab_pin.sym} 1020 30 2 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 0 2 0 {name=l16 sig_type=std_logic lab=avss}
T {settles 1 pF behind 10 kOhm to 0.1 LSB in 3 us} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 2 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 140 0 0 {name=l18 sig_type=std_logic lab=sel_vin_b}
C {lab_pin.sym} 1020 110 2 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 140 2 0 {name=l20 sig_type=std_logic lab=avdd}
T {twice the NMOS width for inputs to 0.8 V} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 250 2 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 280 0 0 {name=l22 sig_type=std_logic lab=sel_vrefs}
C {lab_pin.sym} 1020 310 2 0 {name=l23 sig_type=std_logic lab=vrefs}
C {lab_pin.sym} 1020 280 2 0 {name=l24 sig_type=std_logic lab=avss}
T {same as the vin gate, so both samples see one pedestal} 1060 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 2 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 420 0 0 {name=l26 sig_type=std_logic lab=sel_vrefs_b}
C {lab_pin.sym} 1020 390 2 0 {name=l27 sig_type=std_logic lab=vrefs}
C {lab_pin.sym} 1020 420 2 0 {name=l28 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 2 0 {name=l29 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 560 0 0 {name=l30 sig_type=std_logic lab=sh_ramp}
C {lab_pin.sym} 1020 590 2 0 {name=l31 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 560 2 0 {name=l32 sig_type=std_logic lab=avss}
T {long and wide: the comparator's kick on inp must reach the ramp,} 1060 540 0 0 0.2 0.2 {}
T {not float with bp, at every ramp level; L = 1 um for its lower threshold} 1060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M8 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 2 0 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 700 0 0 {name=l34 sig_type=std_logic lab=sh_ramp_b}
C {lab_pin.sym} 1020 670 2 0 {name=l35 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 700 2 0 {name=l36 sig_type=std_logic lab=avdd}
T {carries the ramp above 0.6 V, where the NMOS is off;} 1060 680 0 0 0.2 0.2 {}
T {it switches only at connect, so its charge never reaches the held plate} 1060 700 0 0 0.2 0.2 {}
T {wire and plate estimates} 1500 -60 0 0 0.3 0.3 {}
C {capa.sym} 1600 0 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 1600 -30 2 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1600 30 2 0 {name=l38 sig_type=std_logic lab=avss}
C {capa.sym} 1600 140 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1600 110 2 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1600 170 2 0 {name=l40 sig_type=std_logic lab=avss}
C {capa.sym} 1600 280 0 0 {name=C5 m=1 value=15f}
C {lab_pin.sym} 1600 250 2 0 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1600 310 2 0 {name=l42 sig_type=std_logic lab=avss}
