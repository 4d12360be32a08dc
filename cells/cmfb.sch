v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch  typed out by cells/draw.py from cmfb.cir} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=VCM}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=VBREF}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=VCMFB}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=P1}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=P1B}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=P2}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=P2B}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=RST_N}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP w=10u l=10u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCMFB}
T {150 fF, with CR inside the 0.3 pF budget} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CSN w=10u l=10u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=VCMFB}
T {150 fF, with CR inside the 0.3 pF budget} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CRP w=10u l=10u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l5 lab=TOPP}
C {lab_pin.sym} 1400 30 0 0 {name=l6 lab=BOTP}
T {equal to CS, halves the error each cycle} 1520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CRN w=10u l=10u model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=TOPN}
C {lab_pin.sym} 0 190 0 0 {name=l8 lab=BOTN}
T {equal to CS, halves the error each cycle} 120 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MN1 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l9 lab=TOPP}
C {lab_pin.sym} 680 160 0 1 {name=l10 lab=P1}
C {lab_pin.sym} 720 190 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 720 160 0 0 {name=l12 lab=VSS}
T {150 fF in 48 ns, L = 0.3 um for the lower Vth} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MP1 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l13 lab=TOPP}
C {lab_pin.sym} 1380 160 0 1 {name=l14 lab=P1B}
C {lab_pin.sym} 1420 130 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 1420 160 0 0 {name=l16 lab=VDD}
T {PMOS half, VCM sits at mid-rail} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN2 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=BOTP}
C {lab_pin.sym} -20 320 0 1 {name=l18 lab=P1}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=VBREF}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VSS}
T {150 fF in 48 ns} 120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MP2 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l21 lab=BOTP}
C {lab_pin.sym} 680 320 0 1 {name=l22 lab=P1B}
C {lab_pin.sym} 720 290 0 0 {name=l23 lab=VBREF}
C {lab_pin.sym} 720 320 0 0 {name=l24 lab=VDD}
T {PMOS half, matches XMP6 injection} 820 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MN3 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l25 lab=TOPN}
C {lab_pin.sym} 1380 320 0 1 {name=l26 lab=P1}
C {lab_pin.sym} 1420 350 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 1420 320 0 0 {name=l28 lab=VSS}
T {mirror of XMN1} 1520 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP3 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l29 lab=TOPN}
C {lab_pin.sym} -20 480 0 1 {name=l30 lab=P1B}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 20 480 0 0 {name=l32 lab=VDD}
T {mirror of XMP1} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MN4 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l33 lab=BOTN}
C {lab_pin.sym} 680 480 0 1 {name=l34 lab=P1}
C {lab_pin.sym} 720 510 0 0 {name=l35 lab=VBREF}
C {lab_pin.sym} 720 480 0 0 {name=l36 lab=VSS}
T {mirror of XMN2} 820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MP4 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l37 lab=BOTN}
C {lab_pin.sym} 1380 480 0 1 {name=l38 lab=P1B}
C {lab_pin.sym} 1420 450 0 0 {name=l39 lab=VBREF}
C {lab_pin.sym} 1420 480 0 0 {name=l40 lab=VDD}
T {mirror of XMP2} 1520 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN5 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 lab=TOPP}
C {lab_pin.sym} -20 640 0 1 {name=l42 lab=P2}
C {lab_pin.sym} 20 670 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 640 0 0 {name=l44 lab=VSS}
T {small, loads the output by its junctions only} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MP5 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l45 lab=TOPP}
C {lab_pin.sym} 680 640 0 1 {name=l46 lab=P2B}
C {lab_pin.sym} 720 610 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 720 640 0 0 {name=l48 lab=VDD}
T {PMOS half over the output swing} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MN6 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l49 lab=BOTP}
C {lab_pin.sym} 1380 640 0 1 {name=l50 lab=P2}
C {lab_pin.sym} 1420 670 0 0 {name=l51 lab=VCMFB}
C {lab_pin.sym} 1420 640 0 0 {name=l52 lab=VSS}
T {same size on both sides of CR} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l53 lab=BOTP}
C {lab_pin.sym} -20 800 0 1 {name=l54 lab=P2B}
C {lab_pin.sym} 20 770 0 0 {name=l55 lab=VCMFB}
C {lab_pin.sym} 20 800 0 0 {name=l56 lab=VDD}
T {cancels part of the XMN6 injection} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MN7 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l57 lab=TOPN}
C {lab_pin.sym} 680 800 0 1 {name=l58 lab=P2}
C {lab_pin.sym} 720 830 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 720 800 0 0 {name=l60 lab=VSS}
T {mirror of XMN5} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MP7 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l61 lab=TOPN}
C {lab_pin.sym} 1380 800 0 1 {name=l62 lab=P2B}
C {lab_pin.sym} 1420 770 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 1420 800 0 0 {name=l64 lab=VDD}
T {mirror of XMP5} 1520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN8 w=1u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=BOTN}
C {lab_pin.sym} -20 960 0 1 {name=l66 lab=P2}
C {lab_pin.sym} 20 990 0 0 {name=l67 lab=VCMFB}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=VSS}
T {mirror of XMN6} 120 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=MP8 w=2u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l69 lab=BOTN}
C {lab_pin.sym} 680 960 0 1 {name=l70 lab=P2B}
C {lab_pin.sym} 720 930 0 0 {name=l71 lab=VCMFB}
C {lab_pin.sym} 720 960 0 0 {name=l72 lab=VDD}
T {mirror of XMP6} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MRP w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l73 lab=RST}
C {lab_pin.sym} 1380 960 0 1 {name=l74 lab=RST_N}
C {lab_pin.sym} 1420 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1420 960 0 0 {name=l76 lab=VDD}
T {minimum inverter} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MRN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l77 lab=RST}
C {lab_pin.sym} -20 1120 0 1 {name=l78 lab=RST_N}
C {lab_pin.sym} 20 1150 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=l80 lab=VSS}
T {minimum inverter} 120 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=MR w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l81 lab=VCMFB}
C {lab_pin.sym} 680 1120 0 1 {name=l82 lab=RST}
C {lab_pin.sym} 720 1150 0 0 {name=l83 lab=VBREF}
C {lab_pin.sym} 720 1120 0 0 {name=l84 lab=VSS}
T {under 20 kohm at ss_cold, VBREF 0.27 to 0.37 V} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1120 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1090 0 0 {name=l85 lab=VCMFB}
C {lab_pin.sym} 1400 1150 0 0 {name=l86 lab=VSS}
T {route to the sink gates, about 15 um} 1520 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1280 0 0 {name=CW2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l87 lab=TOPP}
C {lab_pin.sym} 0 1310 0 0 {name=l88 lab=VSS}
T {local, about 2 um} 120 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1280 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1250 0 0 {name=l89 lab=TOPN}
C {lab_pin.sym} 700 1310 0 0 {name=l90 lab=VSS}
T {local, about 2 um} 820 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1280 0 0 {name=CW4 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l91 lab=BOTP}
C {lab_pin.sym} 1400 1310 0 0 {name=l92 lab=VSS}
T {local, about 2 um} 1520 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CW5 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l93 lab=BOTN}
C {lab_pin.sym} 0 1470 0 0 {name=l94 lab=VSS}
T {local, about 2 um} 120 1430 0 0 0.2 0.2 {}
