v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  typed out by cells/draw.py from bias.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=TRIM0}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=TRIM1}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=TRIM2}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VBP}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=VCP}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=VCN}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=VBREF}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=VCMI}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=IBN}
C {iopin.sym} -600 -80 0 0 {name=p12 lab=IBP}
C {iopin.sym} -600 -60 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=2u ng=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {10 uA master, 1 uA per finger} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 w=40u l=2u ng=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {40 uA into the source replica} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3 w=16u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {four fingers of the OTA's source} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4 w=16u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=VBNC}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VDD}
T {four source fingers at the fold node's Vds} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=M5 w=48u l=0.2u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=VCP}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VBNC}
C {lab_pin.sym} 720 160 0 0 {name=l20 lab=VDD}
T {four cascode fingers at the OTA's density} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=M6 w=16u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 1420 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 160 0 0 {name=l24 lab=VSS}
T {four fingers of the OTA's tail} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M7 w=5u l=2u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} -20 320 0 1 {name=l26 lab=IBIAS}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=VSS}
T {5 uA} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=M8 w=6u l=0.2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 680 320 0 1 {name=l30 lab=VCP}
C {lab_pin.sym} 720 290 0 0 {name=l31 lab=PCS}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=VDD}
T {cascode density, sets the fold node level} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M9 w=0.6u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l33 lab=PCS}
C {lab_pin.sym} 1380 320 0 1 {name=l34 lab=VCP}
C {lab_pin.sym} 1420 290 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l36 lab=VDD}
T {triode, puts source Vds near 0.2 V} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M10 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=VCN}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=VBP}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VDD}
T {5 uA} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M11 w=2.67u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l41 lab=VCN}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=VCN}
C {lab_pin.sym} 720 510 0 0 {name=l43 lab=NCS}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=VSS}
T {cascode density} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=M12 w=0.5u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l45 lab=NCS}
C {lab_pin.sym} 1380 480 0 1 {name=l46 lab=VCN}
C {lab_pin.sym} 1420 510 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 480 0 0 {name=l48 lab=VSS}
T {triode, sink Vds 13 to 25 mV above Vdsat} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M13 w=12u l=0.3u ng=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=VCMI}
C {lab_pin.sym} -20 640 0 1 {name=l50 lab=VBP}
C {lab_pin.sym} 20 610 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=VDD}
T {30 uA for a low output impedance} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=M14 w=7.5u l=0.2u ng=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l53 lab=VCMI}
C {lab_pin.sym} 680 640 0 1 {name=l54 lab=VCMI}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=ICS}
C {lab_pin.sym} 720 640 0 0 {name=l56 lab=VSS}
T {input pair density} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=M15 w=1.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l57 lab=ICS}
C {lab_pin.sym} 1380 640 0 1 {name=l58 lab=VCMI}
C {lab_pin.sym} 1420 670 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 640 0 0 {name=l60 lab=VSS}
T {triode, puts tail Vds near 0.22 V} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 w=36u l=36u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l61 lab=VCMI}
C {lab_pin.sym} 0 830 0 0 {name=l62 lab=VSS}
T {1.9 pF against top-plate kicks} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M16 w=32u l=0.3u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l63 lab=RXP}
C {lab_pin.sym} 680 800 0 1 {name=l64 lab=VBP}
C {lab_pin.sym} 720 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 720 800 0 0 {name=l66 lab=VDD}
T {eight source fingers, 2/15 of a side} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M17 w=10u l=0.2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l67 lab=RXP}
C {lab_pin.sym} 1380 800 0 1 {name=l68 lab=VCMI}
C {lab_pin.sym} 1420 830 0 0 {name=l69 lab=RTL}
C {lab_pin.sym} 1420 800 0 0 {name=l70 lab=VSS}
T {four input fingers} 1520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M18 w=16u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=RTL}
C {lab_pin.sym} -20 960 0 1 {name=l72 lab=VBN}
C {lab_pin.sym} 20 990 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=VSS}
T {four tail fingers} 120 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M19 w=48u l=0.2u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l75 lab=VBREF}
C {lab_pin.sym} 680 960 0 1 {name=l76 lab=VCP}
C {lab_pin.sym} 720 930 0 0 {name=l77 lab=RXP}
C {lab_pin.sym} 720 960 0 0 {name=l78 lab=VDD}
T {four PMOS cascode fingers} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=M20 w=21.32u l=0.3u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l79 lab=VBREF}
C {lab_pin.sym} 1380 960 0 1 {name=l80 lab=VCN}
C {lab_pin.sym} 1420 990 0 0 {name=l81 lab=RXN}
C {lab_pin.sym} 1420 960 0 0 {name=l82 lab=VSS}
T {four NMOS cascode fingers} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M21 w=20u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l83 lab=RXN}
C {lab_pin.sym} -20 1120 0 1 {name=l84 lab=VBREF}
C {lab_pin.sym} 20 1150 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l86 lab=VSS}
T {four sink fingers} 120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1120 0 0 {name=M22 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l87 lab=TRIM0B}
C {lab_pin.sym} 680 1120 0 1 {name=l88 lab=TRIM0}
C {lab_pin.sym} 720 1090 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 720 1120 0 0 {name=l90 lab=VDD}
T {minimum inverter} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1120 0 0 {name=M23 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l91 lab=TRIM0B}
C {lab_pin.sym} 1380 1120 0 1 {name=l92 lab=TRIM0}
C {lab_pin.sym} 1420 1150 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1420 1120 0 0 {name=l94 lab=VSS}
T {minimum inverter} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M24 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l95 lab=TRIM1B}
C {lab_pin.sym} -20 1280 0 1 {name=l96 lab=TRIM1}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l98 lab=VDD}
T {minimum inverter} 120 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1280 0 0 {name=M25 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l99 lab=TRIM1B}
C {lab_pin.sym} 680 1280 0 1 {name=l100 lab=TRIM1}
C {lab_pin.sym} 720 1310 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 720 1280 0 0 {name=l102 lab=VSS}
T {minimum inverter} 820 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=M26 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l103 lab=TRIM2B}
C {lab_pin.sym} 1380 1280 0 1 {name=l104 lab=TRIM2}
C {lab_pin.sym} 1420 1250 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l106 lab=VDD}
T {minimum inverter} 1520 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M27 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l107 lab=TRIM2B}
C {lab_pin.sym} -20 1440 0 1 {name=l108 lab=TRIM2}
C {lab_pin.sym} 20 1470 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 1440 0 0 {name=l110 lab=VSS}
T {minimum inverter} 120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1440 0 0 {name=M48 w=1u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l111 lab=VDG}
C {lab_pin.sym} 680 1440 0 1 {name=l112 lab=VBP}
C {lab_pin.sym} 720 1410 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 720 1440 0 0 {name=l114 lab=VDD}
T {about 1 uA} 820 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=M49 w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l115 lab=VDG}
C {lab_pin.sym} 1380 1440 0 1 {name=l116 lab=VDG}
C {lab_pin.sym} 1420 1470 0 0 {name=l117 lab=DGS}
C {lab_pin.sym} 1420 1440 0 0 {name=l118 lab=VSS}
T {cascode density} 1520 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M50 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l119 lab=DGS}
C {lab_pin.sym} -20 1600 0 1 {name=l120 lab=DGS}
C {lab_pin.sym} 20 1630 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l122 lab=VSS}
T {XM1's density} 120 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=M35 w=4u l=2u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l123 lab=DACC}
C {lab_pin.sym} 680 1600 0 1 {name=l124 lab=IBIAS}
C {lab_pin.sym} 720 1630 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 720 1600 0 0 {name=l126 lab=VSS}
T {4 uA into the PMOS reference} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M47 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l127 lab=DACP}
C {lab_pin.sym} 1380 1600 0 1 {name=l128 lab=VDG}
C {lab_pin.sym} 1420 1630 0 0 {name=l129 lab=DACC}
C {lab_pin.sym} 1420 1600 0 0 {name=l130 lab=VSS}
T {cascode, Vds as XM1} 1520 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M36 w=16u l=2u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l131 lab=DACP}
C {lab_pin.sym} -20 1760 0 1 {name=l132 lab=DACP}
C {lab_pin.sym} 20 1730 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 20 1760 0 0 {name=l134 lab=VDD}
T {PMOS reference, 0.5 uA a finger} 120 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1760 0 0 {name=M44 w=8u l=2u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l135 lab=DACN}
C {lab_pin.sym} 680 1760 0 1 {name=l136 lab=DACP}
C {lab_pin.sym} 720 1730 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 720 1760 0 0 {name=l138 lab=VDD}
T {2 uA into the NMOS reference} 820 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=M45 w=4u l=4u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l139 lab=DACN}
C {lab_pin.sym} 1380 1760 0 1 {name=l140 lab=DACN}
C {lab_pin.sym} 1420 1790 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 1760 0 0 {name=l142 lab=VSS}
T {NMOS reference, 0.5 uA a finger} 1520 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M46 w=4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l143 lab=IBN}
C {lab_pin.sym} -20 1920 0 1 {name=l144 lab=VDG}
C {lab_pin.sym} 20 1950 0 0 {name=l145 lab=NSUM}
C {lab_pin.sym} 20 1920 0 0 {name=l146 lab=VSS}
T {common cascode, slices at the reference's Vds} 120 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1920 0 0 {name=M28 w=6u l=4u ng=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l147 lab=NSUM}
C {lab_pin.sym} 680 1920 0 1 {name=l148 lab=DACN}
C {lab_pin.sym} 720 1950 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 720 1920 0 0 {name=l150 lab=VSS}
T {fixed part, six LSB} 820 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1920 0 0 {name=M29 w=1u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l151 lab=NB0}
C {lab_pin.sym} 1380 1920 0 1 {name=l152 lab=DACN}
C {lab_pin.sym} 1420 1950 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1420 1920 0 0 {name=l154 lab=VSS}
T {one LSB} 1520 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M30 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l155 lab=NSUM}
C {lab_pin.sym} -20 2080 0 1 {name=l156 lab=TRIM0}
C {lab_pin.sym} 20 2110 0 0 {name=l157 lab=NB0}
C {lab_pin.sym} 20 2080 0 0 {name=l158 lab=VSS}
T {slice switch} 120 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2080 0 0 {name=M31 w=2u l=4u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2050 0 0 {name=l159 lab=NB1}
C {lab_pin.sym} 680 2080 0 1 {name=l160 lab=DACN}
C {lab_pin.sym} 720 2110 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 720 2080 0 0 {name=l162 lab=VSS}
T {two LSB} 820 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2080 0 0 {name=M32 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 0 {name=l163 lab=NSUM}
C {lab_pin.sym} 1380 2080 0 1 {name=l164 lab=TRIM1}
C {lab_pin.sym} 1420 2110 0 0 {name=l165 lab=NB1}
C {lab_pin.sym} 1420 2080 0 0 {name=l166 lab=VSS}
T {slice switch} 1520 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M33 w=4u l=4u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l167 lab=NB2}
C {lab_pin.sym} -20 2240 0 1 {name=l168 lab=DACN}
C {lab_pin.sym} 20 2270 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 20 2240 0 0 {name=l170 lab=VSS}
T {four LSB} 120 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2240 0 0 {name=M34 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2210 0 0 {name=l171 lab=NSUM}
C {lab_pin.sym} 680 2240 0 1 {name=l172 lab=TRIM2}
C {lab_pin.sym} 720 2270 0 0 {name=l173 lab=NB2}
C {lab_pin.sym} 720 2240 0 0 {name=l174 lab=VSS}
T {slice switch} 820 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2240 0 0 {name=M37 w=12u l=2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l175 lab=IBP}
C {lab_pin.sym} 1380 2240 0 1 {name=l176 lab=DACP}
C {lab_pin.sym} 1420 2210 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1420 2240 0 0 {name=l178 lab=VDD}
T {fixed part, six LSB} 1520 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M38 w=2u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l179 lab=PB0}
C {lab_pin.sym} -20 2400 0 1 {name=l180 lab=DACP}
C {lab_pin.sym} 20 2370 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l182 lab=VDD}
T {one LSB} 120 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=M39 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2430 0 0 {name=l183 lab=IBP}
C {lab_pin.sym} 680 2400 0 1 {name=l184 lab=TRIM0B}
C {lab_pin.sym} 720 2370 0 0 {name=l185 lab=PB0}
C {lab_pin.sym} 720 2400 0 0 {name=l186 lab=VDD}
T {slice switch} 820 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=M40 w=4u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l187 lab=PB1}
C {lab_pin.sym} 1380 2400 0 1 {name=l188 lab=DACP}
C {lab_pin.sym} 1420 2370 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1420 2400 0 0 {name=l190 lab=VDD}
T {two LSB} 1520 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=M41 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l191 lab=IBP}
C {lab_pin.sym} -20 2560 0 1 {name=l192 lab=TRIM1B}
C {lab_pin.sym} 20 2530 0 0 {name=l193 lab=PB1}
C {lab_pin.sym} 20 2560 0 0 {name=l194 lab=VDD}
T {slice switch} 120 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2560 0 0 {name=M42 w=8u l=2u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2590 0 0 {name=l195 lab=PB2}
C {lab_pin.sym} 680 2560 0 1 {name=l196 lab=DACP}
C {lab_pin.sym} 720 2530 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 720 2560 0 0 {name=l198 lab=VDD}
T {four LSB} 820 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2560 0 0 {name=M43 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2590 0 0 {name=l199 lab=IBP}
C {lab_pin.sym} 1380 2560 0 1 {name=l200 lab=TRIM2B}
C {lab_pin.sym} 1420 2530 0 0 {name=l201 lab=PB2}
C {lab_pin.sym} 1420 2560 0 0 {name=l202 lab=VDD}
T {slice switch} 1520 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2720 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l203 lab=VCMI}
C {lab_pin.sym} 0 2750 0 0 {name=l204 lab=VSS}
T {VCMI wire to the top-plate switches} 120 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2720 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2690 0 0 {name=l205 lab=VBREF}
C {lab_pin.sym} 700 2750 0 0 {name=l206 lab=VSS}
T {reference wire to the CMFB} 820 2710 0 0 0.2 0.2 {}
