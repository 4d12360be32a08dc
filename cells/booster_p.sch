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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=24u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XN1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {1.5 IB into VBP reference} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1 w=24u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=XN1}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {self-cascode, start-up safe} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2 w=20.4u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=XN2}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {1.5 IB into VBPC stack} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN3 w=20.4u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=VBPC}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=XN2}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
T {self-cascode, start-up safe} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MQ1 w=1.8u l=4u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=NQ}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=VBPC}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=VDD}
T {triode, sets fold node above M3 Vdsat} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MQ2 w=5.4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l21 lab=VBPC}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=VBPC}
C {lab_pin.sym} 1420 130 0 0 {name=l23 lab=NQ}
C {lab_pin.sym} 1420 160 0 0 {name=l24 lab=VDD}
T {replica of M5 density} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MP0 w=6u l=3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=YP}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=VBP}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VDD}
T {source reference, M3 finger density} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MP1 w=5.4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 680 320 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 720 290 0 0 {name=l31 lab=YP}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=VDD}
T {reference cascode, Vsd as M3} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MP2 w=6u l=3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l33 lab=YN}
C {lab_pin.sym} 1380 320 0 1 {name=l34 lab=VBP}
C {lab_pin.sym} 1420 290 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l36 lab=VDD}
T {1.5 IB into VBNC stack, as MP0} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP3 w=5.4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=VBPC}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=YN}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VDD}
T {cascode of MP2} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MQ4 w=6u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l41 lab=VBNC}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=VBNC}
C {lab_pin.sym} 720 510 0 0 {name=l43 lab=NQN}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=VSS}
T {replica of M7 density} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MQ3 w=2.1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l45 lab=NQN}
C {lab_pin.sym} 1380 480 0 1 {name=l46 lab=VBNC}
C {lab_pin.sym} 1420 510 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 480 0 0 {name=l48 lab=VSS}
T {triode, sets sink Vds} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MB0 w=8u l=2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=XB}
C {lab_pin.sym} -20 640 0 1 {name=l50 lab=IB}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=VSS}
T {IB reference, 0.25 IB a finger} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MB1 w=4u l=2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l53 lab=IB}
C {lab_pin.sym} 680 640 0 1 {name=l54 lab=VBNC}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=XB}
C {lab_pin.sym} 720 640 0 0 {name=l56 lab=VSS}
T {reference cascode, Vds as M9} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MT0 w=120u l=2u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1380 640 0 1 {name=l58 lab=IB}
C {lab_pin.sym} 1420 670 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 640 0 0 {name=l60 lab=VSS}
T {tail 15 IB} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1 w=21.6u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=FOLDN}
C {lab_pin.sym} -20 800 0 1 {name=l62 lab=INP}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VSS}
T {input, area for offset, gm/Id near 20} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M2 w=21.6u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l65 lab=FOLDP}
C {lab_pin.sym} 680 800 0 1 {name=l66 lab=INN}
C {lab_pin.sym} 720 830 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 720 800 0 0 {name=l68 lab=VSS}
T {input, area for offset, gm/Id near 20} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M3 w=84u l=3u ng=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l69 lab=FOLDP}
C {lab_pin.sym} 1380 800 0 1 {name=l70 lab=VBP}
C {lab_pin.sym} 1420 770 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l72 lab=VDD}
T {fold source 21 IB, long L for low gm/Id noise} 1520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M4 w=84u l=3u ng=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=FOLDN}
C {lab_pin.sym} -20 960 0 1 {name=l74 lab=VBP}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l76 lab=VDD}
T {fold source 21 IB, long L for low gm/Id noise} 120 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M5 w=36u l=0.5u ng=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 680 960 0 1 {name=l78 lab=VBPC}
C {lab_pin.sym} 720 930 0 0 {name=l79 lab=FOLDP}
C {lab_pin.sym} 720 960 0 0 {name=l80 lab=VDD}
T {cascode, fold pole} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=M6 w=36u l=0.5u ng=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 1380 960 0 1 {name=l82 lab=VBPC}
C {lab_pin.sym} 1420 930 0 0 {name=l83 lab=FOLDN}
C {lab_pin.sym} 1420 960 0 0 {name=l84 lab=VDD}
T {cascode, fold pole} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M7 w=42u l=2u ng=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} -20 1120 0 1 {name=l86 lab=VBNC}
C {lab_pin.sym} 20 1150 0 0 {name=l87 lab=SNKP}
C {lab_pin.sym} 20 1120 0 0 {name=l88 lab=VSS}
T {sink cascode, low Vdsat} 120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=M8 w=42u l=2u ng=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 680 1120 0 1 {name=l90 lab=VBNC}
C {lab_pin.sym} 720 1150 0 0 {name=l91 lab=SNKN}
C {lab_pin.sym} 720 1120 0 0 {name=l92 lab=VSS}
T {sink cascode, low Vdsat} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=M9 w=84u l=2u ng=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l93 lab=SNKP}
C {lab_pin.sym} 1380 1120 0 1 {name=l94 lab=IB}
C {lab_pin.sym} 1420 1150 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1120 0 0 {name=l96 lab=VSS}
T {sink 10.5 IB} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M10 w=84u l=2u ng=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=SNKN}
C {lab_pin.sym} -20 1280 0 1 {name=l98 lab=IB}
C {lab_pin.sym} 20 1310 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1280 0 0 {name=l100 lab=VSS}
T {sink 10.5 IB} 120 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1280 0 0 {name=MCA w=6u l=3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1310 0 0 {name=l101 lab=CMA}
C {lab_pin.sym} 680 1280 0 1 {name=l102 lab=VBP}
C {lab_pin.sym} 720 1250 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 720 1280 0 0 {name=l104 lab=VDD}
T {sense tail 1.5 IB, as MP0} 820 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MCB w=6u l=3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l105 lab=CMB}
C {lab_pin.sym} 1380 1280 0 1 {name=l106 lab=VBP}
C {lab_pin.sym} 1420 1250 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l108 lab=VDD}
T {sense tail 1.5 IB, as MP0} 1520 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MSA1 w=12u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} -20 1440 0 1 {name=l110 lab=OUTP}
C {lab_pin.sym} 20 1410 0 0 {name=l111 lab=CMA}
C {lab_pin.sym} 20 1440 0 0 {name=l112 lab=CMA}
T {sense, own well, low Vth} 120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=MSA2 w=12u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l113 lab=CMC}
C {lab_pin.sym} 680 1440 0 1 {name=l114 lab=VREF}
C {lab_pin.sym} 720 1410 0 0 {name=l115 lab=CMA}
C {lab_pin.sym} 720 1440 0 0 {name=l116 lab=CMA}
T {sense, own well, low Vth} 820 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=MSB1 w=12u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1380 1440 0 1 {name=l118 lab=OUTN}
C {lab_pin.sym} 1420 1410 0 0 {name=l119 lab=CMB}
C {lab_pin.sym} 1420 1440 0 0 {name=l120 lab=CMB}
T {sense, own well, low Vth} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSB2 w=12u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l121 lab=CMC}
C {lab_pin.sym} -20 1600 0 1 {name=l122 lab=VREF}
C {lab_pin.sym} 20 1570 0 0 {name=l123 lab=CMB}
C {lab_pin.sym} 20 1600 0 0 {name=l124 lab=CMB}
T {sense, own well, low Vth} 120 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MD w=3u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l125 lab=CMC}
C {lab_pin.sym} 680 1600 0 1 {name=l126 lab=CMC}
C {lab_pin.sym} 720 1630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 720 1600 0 0 {name=l128 lab=VSS}
T {control diode} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M11 w=6u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l129 lab=FOLDP}
C {lab_pin.sym} 1380 1600 0 1 {name=l130 lab=CMC}
C {lab_pin.sym} 1420 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l132 lab=VSS}
T {3 IB control, cascoded by M5} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M12 w=6u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l133 lab=FOLDN}
C {lab_pin.sym} -20 1760 0 1 {name=l134 lab=CMC}
C {lab_pin.sym} 20 1790 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l136 lab=VSS}
T {3 IB control, cascoded by M6} 120 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1760 0 0 {name=C1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1730 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 700 1790 0 0 {name=l138 lab=VSS}
T {output wire to cascode gate} 820 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1760 0 0 {name=C2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1730 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 1400 1790 0 0 {name=l140 lab=VSS}
T {output wire to cascode gate} 1520 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l141 lab=FOLDP}
C {lab_pin.sym} 0 1950 0 0 {name=l142 lab=VSS}
T {fold node wire} 120 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1920 0 0 {name=C4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1890 0 0 {name=l143 lab=FOLDN}
C {lab_pin.sym} 700 1950 0 0 {name=l144 lab=VSS}
T {fold node wire} 820 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1920 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1890 0 0 {name=l145 lab=CMC}
C {lab_pin.sym} 1400 1950 0 0 {name=l146 lab=VSS}
T {control wire} 1520 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l147 lab=TAIL}
C {lab_pin.sym} 0 2110 0 0 {name=l148 lab=VSS}
T {tail wire} 120 2070 0 0 0.2 0.2 {}
