v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch  typed out by cells/draw.py from tgate.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=B}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=ENB}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=6u l=0.3u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L = 0.3 um for the lower Vth, under 0.8 kohm at tt} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP w=12u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {twice the NMOS width, balances the two halves} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CA C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=VSS}
T {about 4 um of wire} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CB C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=B}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=VSS}
T {about 4 um of wire} 120 150 0 0 0.2 0.2 {}
