v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {booster_n.sch  typed out by cells/draw.py from booster_n.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=IB}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VREF}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 w=8u l=3u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {pin reference, four units} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MR0 w=4u l=3u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {two units into the NMOS reference} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MP0 w=2u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {NMOS reference, two units} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MC3 w=2u l=3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=VBNC}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VDD}
T {one unit} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MC4 w=5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=VBNC}
C {lab_pin.sym} 720 190 0 0 {name=l19 lab=YC}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=VSS}
T {fold cascode length, Vgs above the unit} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MC5 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l21 lab=YC}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=YC}
C {lab_pin.sym} 1420 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 160 0 0 {name=l24 lab=VSS}
T {unit diode, the fold sinks' Vds} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MC0 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VBPC}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=VBN}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VSS}
T {one unit, Vds near XMP0's Vgs} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MC1 w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 680 320 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 720 290 0 0 {name=l31 lab=NQP}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=VDD}
T {source cascode density} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MC2 w=0.33u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l33 lab=NQP}
C {lab_pin.sym} 1380 320 0 1 {name=l34 lab=VBPC}
C {lab_pin.sym} 1420 290 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l36 lab=VDD}
T {triode, sets the source Vsd} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MT0 w=36u l=3u ng=18 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=IB}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VDD}
T {tail 18 units, slew at code 0} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=M1 w=8u l=0.4u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l41 lab=FOLDN}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=INP}
C {lab_pin.sym} 720 450 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=TAIL}
T {own well, area against the offset} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=M2 w=8u l=0.4u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l45 lab=FOLDP}
C {lab_pin.sym} 1380 480 0 1 {name=l46 lab=INN}
C {lab_pin.sym} 1420 450 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 1420 480 0 0 {name=l48 lab=TAIL}
T {own well, area against the offset} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M3 w=20u l=2u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=FOLDP}
C {lab_pin.sym} -20 640 0 1 {name=l50 lab=VBN}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=VSS}
T {20 units, 11 through the cascode} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=M4 w=20u l=2u ng=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l53 lab=FOLDN}
C {lab_pin.sym} 680 640 0 1 {name=l54 lab=VBN}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 640 0 0 {name=l56 lab=VSS}
T {20 units, 11 through the cascode} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=M5 w=40u l=0.5u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1380 640 0 1 {name=l58 lab=VBNC}
C {lab_pin.sym} 1420 670 0 0 {name=l59 lab=FOLDP}
C {lab_pin.sym} 1420 640 0 0 {name=l60 lab=VSS}
T {low Vdsat, 0.5 um for the gain} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 w=40u l=0.5u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} -20 800 0 1 {name=l62 lab=VBNC}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=FOLDN}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {low Vdsat, 0.5 um for the gain} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M7 w=26u l=0.5u ng=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 680 800 0 1 {name=l66 lab=VBPC}
C {lab_pin.sym} 720 770 0 0 {name=l67 lab=SRCP}
C {lab_pin.sym} 720 800 0 0 {name=l68 lab=VDD}
T {cascode, 13 fingers for 11 units} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M8 w=26u l=0.5u ng=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 1380 800 0 1 {name=l70 lab=VBPC}
C {lab_pin.sym} 1420 770 0 0 {name=l71 lab=SRCN}
C {lab_pin.sym} 1420 800 0 0 {name=l72 lab=VDD}
T {cascode, 13 fingers for 11 units} 1520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M9 w=16u l=3u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=SRCP}
C {lab_pin.sym} -20 960 0 1 {name=l74 lab=IB}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=VDD}
T {source 8 units, control near 3} 120 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M10 w=16u l=3u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l77 lab=SRCN}
C {lab_pin.sym} 680 960 0 1 {name=l78 lab=IB}
C {lab_pin.sym} 720 930 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 720 960 0 0 {name=l80 lab=VDD}
T {source 8 units, control near 3} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MCA w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l81 lab=CMA}
C {lab_pin.sym} 1380 960 0 1 {name=l82 lab=VBN}
C {lab_pin.sym} 1420 990 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 960 0 0 {name=l84 lab=VSS}
T {sense tail one unit} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MCB w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l85 lab=CMB}
C {lab_pin.sym} -20 1120 0 1 {name=l86 lab=VBN}
C {lab_pin.sym} 20 1150 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l88 lab=VSS}
T {sense tail one unit} 120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=MSA1 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 680 1120 0 1 {name=l90 lab=OUTP}
C {lab_pin.sym} 720 1150 0 0 {name=l91 lab=CMA}
C {lab_pin.sym} 720 1120 0 0 {name=l92 lab=VSS}
T {sense, low Vgs} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=MSA2 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l93 lab=CMC}
C {lab_pin.sym} 1380 1120 0 1 {name=l94 lab=VREF}
C {lab_pin.sym} 1420 1150 0 0 {name=l95 lab=CMA}
C {lab_pin.sym} 1420 1120 0 0 {name=l96 lab=VSS}
T {sense, low Vgs} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MSB1 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1280 0 1 {name=l98 lab=OUTN}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=CMB}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=VSS}
T {sense, low Vgs} 120 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=MSB2 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l101 lab=CMC}
C {lab_pin.sym} 680 1280 0 1 {name=l102 lab=VREF}
C {lab_pin.sym} 720 1310 0 0 {name=l103 lab=CMB}
C {lab_pin.sym} 720 1280 0 0 {name=l104 lab=VSS}
T {sense, low Vgs} 820 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MD w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l105 lab=CMC}
C {lab_pin.sym} 1380 1280 0 1 {name=l106 lab=CMC}
C {lab_pin.sym} 1420 1250 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l108 lab=VDD}
T {control diode, a third of XM11} 1520 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M11 w=6u l=0.5u ng=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=SRCP}
C {lab_pin.sym} -20 1440 0 1 {name=l110 lab=CMC}
C {lab_pin.sym} 20 1410 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l112 lab=VDD}
T {control, three times XMD, range 0 to 6 units} 120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=M12 w=6u l=0.5u ng=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l113 lab=SRCN}
C {lab_pin.sym} 680 1440 0 1 {name=l114 lab=CMC}
C {lab_pin.sym} 720 1410 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 720 1440 0 0 {name=l116 lab=VDD}
T {control, three times XMD, range 0 to 6 units} 820 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1440 0 0 {name=C1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 1400 1470 0 0 {name=l118 lab=VSS}
T {output wire to cascode gate} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 0 1630 0 0 {name=l120 lab=VSS}
T {output wire to cascode gate} 120 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1600 0 0 {name=C3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l121 lab=FOLDP}
C {lab_pin.sym} 700 1630 0 0 {name=l122 lab=VSS}
T {fold node wire} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=C4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l123 lab=FOLDN}
C {lab_pin.sym} 1400 1630 0 0 {name=l124 lab=VSS}
T {fold node wire} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l125 lab=CMC}
C {lab_pin.sym} 0 1790 0 0 {name=l126 lab=VSS}
T {control wire} 120 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1760 0 0 {name=C6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1730 0 0 {name=l127 lab=TAIL}
C {lab_pin.sym} 700 1790 0 0 {name=l128 lab=VSS}
T {tail wire} 820 1750 0 0 0.2 0.2 {}
