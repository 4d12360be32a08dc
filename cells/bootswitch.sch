v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootswitch.sch  typed out by cells/draw.py from bootswitch.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=B}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=CK}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=CKB}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=32u l=0.13u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {R_on 31 ohm, spread 4.4 ohm at ss_cold} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP w=16u l=0.13u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=CKB}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {flattens R_on at the top of the range} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CB w=18u l=18u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=BOT}
T {486 fF, keeps 90 % of VDD on the gate} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MCH w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -20 160 0 1 {name=l12 lab=GATE}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 20 160 0 0 {name=l14 lab=TOP}
T {recharges CB within 10 ns} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MBOT w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=BOT}
C {lab_pin.sym} 680 160 0 1 {name=l16 lab=CKB}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 720 160 0 0 {name=l18 lab=VSS}
T {grounds bottom plate in off phase} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MTOP w=4u l=0.13u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l19 lab=GATE}
C {lab_pin.sym} 1380 160 0 1 {name=l20 lab=LIFT}
C {lab_pin.sym} 1420 130 0 0 {name=l21 lab=TOP}
C {lab_pin.sym} 1420 160 0 0 {name=l22 lab=TOP}
T {lifts gate within 0.3 ns} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MIN w=4u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=BOT}
C {lab_pin.sym} -20 320 0 1 {name=l24 lab=GATE}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=A}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=VSS}
T {puts the input under CB} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MLN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l27 lab=LIFT}
C {lab_pin.sym} 680 320 0 1 {name=l28 lab=CK}
C {lab_pin.sym} 720 350 0 0 {name=l29 lab=BOT}
C {lab_pin.sym} 720 320 0 0 {name=l30 lab=VSS}
T {starts the lift} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MLG w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l31 lab=LIFT}
C {lab_pin.sym} 1380 320 0 1 {name=l32 lab=GATE}
C {lab_pin.sym} 1420 350 0 0 {name=l33 lab=BOT}
C {lab_pin.sym} 1420 320 0 0 {name=l34 lab=VSS}
T {holds LIFT at V(A), so XMTOP sees VDD} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MLP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l35 lab=LIFT}
C {lab_pin.sym} -20 480 0 1 {name=l36 lab=CK}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l38 lab=VDD}
T {parks LIFT at VDD in off phase} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MOFF w=4u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l39 lab=GATE}
C {lab_pin.sym} 680 480 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 720 510 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 720 480 0 0 {name=l42 lab=VSS}
T {drains gate into CK, cascode against V(A) + VDD} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 480 0 0 {name=CG C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l43 lab=GATE}
C {lab_pin.sym} 1400 510 0 0 {name=l44 lab=VSS}
T {gate node, about 4 um} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CT C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l45 lab=TOP}
C {lab_pin.sym} 0 670 0 0 {name=l46 lab=VSS}
T {top plate, about 4 um} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 640 0 0 {name=CBT C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 610 0 0 {name=l47 lab=BOT}
C {lab_pin.sym} 700 670 0 0 {name=l48 lab=VSS}
T {cmim bottom plate and wire} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 640 0 0 {name=CB2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l49 lab=B}
C {lab_pin.sym} 1400 670 0 0 {name=l50 lab=VSS}
T {output wire, about 8 um} 1520 630 0 0 0.2 0.2 {}
