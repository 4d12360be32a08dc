v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {booster_p.sch  typed out by cells/draw.py from booster_p.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=IB}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VREF}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 w=16u l=2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pin reference, four units} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MC0 w=1u l=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=VBNC}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {one unit} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MC1 w=1.74u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VBNC}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=VBNC}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=YC}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {0.44 of the cascode width} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MC2 w=5.1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=YC}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=YC}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
T {0.8 of the unit's density} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MSP w=0.15u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=SU}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=VBNC}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=VDD}
T {weak pull-up, under 0.5 uA in operation} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MSN w=1u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l21 lab=SU}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=VBNC}
C {lab_pin.sym} 1420 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 160 0 0 {name=l24 lab=VSS}
T {holds SU low once VBNC is up} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MSU w=0.3u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=SU}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VSS}
T {start-up pull-down} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MR0 w=8u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l29 lab=XR}
C {lab_pin.sym} 680 320 0 1 {name=l30 lab=IB}
C {lab_pin.sym} 720 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=VSS}
T {two units into the PMOS reference} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MR1 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 1380 320 0 1 {name=l34 lab=VBNC}
C {lab_pin.sym} 1420 350 0 0 {name=l35 lab=XR}
C {lab_pin.sym} 1420 320 0 0 {name=l36 lab=VSS}
T {cascode, Vds as XMB0} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP0 w=2u l=1.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=VBP}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VDD}
T {PMOS reference, two units} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MC3 w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=IB}
C {lab_pin.sym} 720 510 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=VSS}
T {one unit} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MC4 w=1u l=0.2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l45 lab=VBPC}
C {lab_pin.sym} 1380 480 0 1 {name=l46 lab=VBPC}
C {lab_pin.sym} 1420 450 0 0 {name=l47 lab=NQ}
C {lab_pin.sym} 1420 480 0 0 {name=l48 lab=VDD}
T {fold cascode density} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MC5 w=0.38u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=NQ}
C {lab_pin.sym} -20 640 0 1 {name=l50 lab=VBPC}
C {lab_pin.sym} 20 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=VDD}
T {triode, sets the fold source Vsd} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MT0 w=88u l=2u ng=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l53 lab=TC}
C {lab_pin.sym} 680 640 0 1 {name=l54 lab=IB}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 640 0 0 {name=l56 lab=VSS}
T {tail 22 units, slew at code 0} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MT1 w=88u l=1u ng=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1380 640 0 1 {name=l58 lab=VBNC}
C {lab_pin.sym} 1420 670 0 0 {name=l59 lab=TC}
C {lab_pin.sym} 1420 640 0 0 {name=l60 lab=VSS}
T {cascode, Vds as the reference} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1 w=16u l=0.2u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=FOLDN}
C {lab_pin.sym} -20 800 0 1 {name=l62 lab=INP}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {low Vgs for the tail cascode} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M2 w=16u l=0.2u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l65 lab=FOLDP}
C {lab_pin.sym} 680 800 0 1 {name=l66 lab=INN}
C {lab_pin.sym} 720 830 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 720 800 0 0 {name=l68 lab=VSS}
T {low Vgs for the tail cascode} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M3 w=30u l=1.5u ng=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l69 lab=FOLDP}
C {lab_pin.sym} 1380 800 0 1 {name=l70 lab=VBP}
C {lab_pin.sym} 1420 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l72 lab=VDD}
T {30 units, 19 through the cascode} 1520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M4 w=30u l=1.5u ng=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=FOLDN}
C {lab_pin.sym} -20 960 0 1 {name=l74 lab=VBP}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=VDD}
T {30 units, 19 through the cascode} 120 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M5 w=16u l=0.2u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 680 960 0 1 {name=l78 lab=VBPC}
C {lab_pin.sym} 720 930 0 0 {name=l79 lab=FOLDP}
C {lab_pin.sym} 720 960 0 0 {name=l80 lab=VDD}
T {low Vdsat, small fold node} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=M6 w=16u l=0.2u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 1380 960 0 1 {name=l82 lab=VBPC}
C {lab_pin.sym} 1420 930 0 0 {name=l83 lab=FOLDN}
C {lab_pin.sym} 1420 960 0 0 {name=l84 lab=VDD}
T {low Vdsat, small fold node} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M7 w=76u l=1u ng=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} -20 1120 0 1 {name=l86 lab=VBNC}
C {lab_pin.sym} 20 1150 0 0 {name=l87 lab=SNKP}
C {lab_pin.sym} 20 1120 0 0 {name=l88 lab=VSS}
T {cascode, 19 units, long for the gain} 120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=M8 w=76u l=1u ng=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 680 1120 0 1 {name=l90 lab=VBNC}
C {lab_pin.sym} 720 1150 0 0 {name=l91 lab=SNKN}
C {lab_pin.sym} 720 1120 0 0 {name=l92 lab=VSS}
T {cascode, 19 units, long for the gain} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=M9 w=56u l=2u ng=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l93 lab=SNKP}
C {lab_pin.sym} 1380 1120 0 1 {name=l94 lab=IB}
C {lab_pin.sym} 1420 1150 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1120 0 0 {name=l96 lab=VSS}
T {sink 14 units, control near 4} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M10 w=56u l=2u ng=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=SNKN}
C {lab_pin.sym} -20 1280 0 1 {name=l98 lab=IB}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=VSS}
T {sink 14 units, control near 4} 120 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=MS0 w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l101 lab=XS}
C {lab_pin.sym} 680 1280 0 1 {name=l102 lab=IB}
C {lab_pin.sym} 720 1310 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1280 0 0 {name=l104 lab=VSS}
T {one unit into the sense reference} 820 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1280 0 0 {name=MS1 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l105 lab=VBS}
C {lab_pin.sym} 1380 1280 0 1 {name=l106 lab=VBNC}
C {lab_pin.sym} 1420 1310 0 0 {name=l107 lab=XS}
C {lab_pin.sym} 1420 1280 0 0 {name=l108 lab=VSS}
T {cascode, Vds as XMB0} 1520 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MS2 w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=VBS}
C {lab_pin.sym} -20 1440 0 1 {name=l110 lab=VBS}
C {lab_pin.sym} 20 1410 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l112 lab=VDD}
T {sense reference, low Vsd finger} 120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=MCA w=4u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l113 lab=CMA}
C {lab_pin.sym} 680 1440 0 1 {name=l114 lab=VBS}
C {lab_pin.sym} 720 1410 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 720 1440 0 0 {name=l116 lab=VDD}
T {sense tail two units} 820 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MCB w=4u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l117 lab=CMB}
C {lab_pin.sym} 1380 1440 0 1 {name=l118 lab=VBS}
C {lab_pin.sym} 1420 1410 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1420 1440 0 0 {name=l120 lab=VDD}
T {sense tail two units} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSA1 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} -20 1600 0 1 {name=l122 lab=OUTP}
C {lab_pin.sym} 20 1570 0 0 {name=l123 lab=CMA}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=CMA}
T {sense, own well, low Vsg} 120 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MSA2 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1630 0 0 {name=l125 lab=CMC}
C {lab_pin.sym} 680 1600 0 1 {name=l126 lab=VREF}
C {lab_pin.sym} 720 1570 0 0 {name=l127 lab=CMA}
C {lab_pin.sym} 720 1600 0 0 {name=l128 lab=CMA}
T {sense, own well, low Vsg} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MSB1 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1380 1600 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 1420 1570 0 0 {name=l131 lab=CMB}
C {lab_pin.sym} 1420 1600 0 0 {name=l132 lab=CMB}
T {sense, own well, low Vsg} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MSB2 w=16u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l133 lab=CMC}
C {lab_pin.sym} -20 1760 0 1 {name=l134 lab=VREF}
C {lab_pin.sym} 20 1730 0 0 {name=l135 lab=CMB}
C {lab_pin.sym} 20 1760 0 0 {name=l136 lab=CMB}
T {sense, own well, low Vsg} 120 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1760 0 0 {name=MD w=4u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l137 lab=CMC}
C {lab_pin.sym} 680 1760 0 1 {name=l138 lab=CMC}
C {lab_pin.sym} 720 1790 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 720 1760 0 0 {name=l140 lab=VSS}
T {control diode, 2/1 um fingers for a fast CMC node} 820 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=M11 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l141 lab=SNKP}
C {lab_pin.sym} 1380 1760 0 1 {name=l142 lab=CMC}
C {lab_pin.sym} 1420 1790 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 1760 0 0 {name=l144 lab=VSS}
T {control, twice XMD, range 0 to 8 units} 1520 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M12 w=8u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l145 lab=SNKN}
C {lab_pin.sym} -20 1920 0 1 {name=l146 lab=CMC}
C {lab_pin.sym} 20 1950 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l148 lab=VSS}
T {control, twice XMD, range 0 to 8 units} 120 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1920 0 0 {name=C1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1890 0 0 {name=l149 lab=OUTP}
C {lab_pin.sym} 700 1950 0 0 {name=l150 lab=VSS}
T {output wire to cascode gate} 820 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1920 0 0 {name=C2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1890 0 0 {name=l151 lab=OUTN}
C {lab_pin.sym} 1400 1950 0 0 {name=l152 lab=VSS}
T {output wire to cascode gate} 1520 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l153 lab=FOLDP}
C {lab_pin.sym} 0 2110 0 0 {name=l154 lab=VSS}
T {fold node wire} 120 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2080 0 0 {name=C4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2050 0 0 {name=l155 lab=FOLDN}
C {lab_pin.sym} 700 2110 0 0 {name=l156 lab=VSS}
T {fold node wire} 820 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2080 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 2050 0 0 {name=l157 lab=CMC}
C {lab_pin.sym} 1400 2110 0 0 {name=l158 lab=VSS}
T {control wire} 1520 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=C6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l159 lab=TAIL}
C {lab_pin.sym} 0 2270 0 0 {name=l160 lab=VSS}
T {tail wire} 120 2230 0 0 0.2 0.2 {}
