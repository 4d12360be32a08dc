v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  typed out by cells/draw.py from ota.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=XPP}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=XPN}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=XNP}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=XNN}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=GPP}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=GPN}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=GNP}
C {iopin.sym} -600 -80 0 0 {name=p12 lab=GNN}
C {iopin.sym} -600 -60 0 0 {name=p13 lab=VCMFB}
C {iopin.sym} -600 -40 0 0 {name=p14 lab=VBN}
C {iopin.sym} -600 -20 0 0 {name=p15 lab=VBP}
C {iopin.sym} -600 0 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 20 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=224u l=1u ng=56 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {14 parts to each source's 15, long L tracks its bias finger} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 w=120u l=0.2u ng=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=XPN}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {input pair near gm/Id 19 for noise} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 w=120u l=0.2u ng=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=XPP}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {input pair near gm/Id 19 for noise} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4 w=240u l=0.3u ng=60 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=XPP}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VDD}
T {0.6 mA near gm/Id 11, noise against headroom} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=M5 w=240u l=0.3u ng=60 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=XPN}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=VDD}
T {0.6 mA near gm/Id 11, noise against headroom} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=M6 w=360u l=0.2u ng=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=GPP}
C {lab_pin.sym} 1420 130 0 0 {name=l23 lab=XPP}
C {lab_pin.sym} 1420 160 0 0 {name=l24 lab=VDD}
T {near gm/Id 19 for low Vdsat, gate above 0.35 V} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M7 w=360u l=0.2u ng=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=GPN}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=XPN}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VDD}
T {near gm/Id 19 for low Vdsat, gate above 0.35 V} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=M8 w=160u l=0.3u ng=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 680 320 0 1 {name=l30 lab=GNP}
C {lab_pin.sym} 720 350 0 0 {name=l31 lab=XNP}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=VSS}
T {near gm/Id 19 for low Vdsat, gate below 0.75 V} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M9 w=160u l=0.3u ng=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1380 320 0 1 {name=l34 lab=GNN}
C {lab_pin.sym} 1420 350 0 0 {name=l35 lab=XNN}
C {lab_pin.sym} 1420 320 0 0 {name=l36 lab=VSS}
T {near gm/Id 19 for low Vdsat, gate below 0.75 V} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M10 w=150u l=1u ng=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=XNP}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=VCMFB}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VSS}
T {0.33 mA near gm/Id 14, Vdsat for the swing at ss_hot} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M11 w=150u l=1u ng=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l41 lab=XNN}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=VCMFB}
C {lab_pin.sym} 720 510 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=VSS}
T {0.33 mA near gm/Id 14, Vdsat for the swing at ss_hot} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 480 0 0 {name=C1 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l45 lab=XPP}
C {lab_pin.sym} 1400 510 0 0 {name=l46 lab=VSS}
T {fold node wire} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C2 C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l47 lab=XPN}
C {lab_pin.sym} 0 670 0 0 {name=l48 lab=VSS}
T {fold node wire} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 640 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 610 0 0 {name=l49 lab=XNP}
C {lab_pin.sym} 700 670 0 0 {name=l50 lab=VSS}
T {sink node wire} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 640 0 0 {name=C4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l51 lab=XNN}
C {lab_pin.sym} 1400 670 0 0 {name=l52 lab=VSS}
T {sink node wire} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 0 830 0 0 {name=l54 lab=VSS}
T {output wire} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=C6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 700 830 0 0 {name=l56 lab=VSS}
T {output wire} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 800 0 0 {name=C7 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1400 830 0 0 {name=l58 lab=VSS}
T {tail node wire} 1520 790 0 0 0.2 0.2 {}
