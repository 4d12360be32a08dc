* ----------------------------------------------------------------------
* cmfb.cir                Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------
.subckt cmfb OUTP OUTN VCM VBREF VCMFB P1 P1B P2 P2B RST_N VDD VSS

* sense capacitors
XCSP  OUTP  VCMFB cap_cmim w=10u l=10u                $ 150 fF, with CR inside the 0.3 pF budget
XCSN  OUTN  VCMFB cap_cmim w=10u l=10u                $ 150 fF, with CR inside the 0.3 pF budget

* refresh capacitors
XCRP  TOPP  BOTP  cap_cmim w=10u l=10u                $ equal to CS, halves the error each cycle
XCRN  TOPN  BOTN  cap_cmim w=10u l=10u                $ equal to CS, halves the error each cycle

* refresh in phi1
XMN1  TOPP  P1  VCM   VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ 150 fF in 48 ns, L = 0.3 um for the lower Vth
XMP1  TOPP  P1B VCM   VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ PMOS half, VCM sits at mid-rail
XMN2  BOTP  P1  VBREF VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ 150 fF in 48 ns
XMP2  BOTP  P1B VBREF VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ PMOS half, matches XMP6 injection
XMN3  TOPN  P1  VCM   VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ mirror of XMN1
XMP3  TOPN  P1B VCM   VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ mirror of XMP1
XMN4  BOTN  P1  VBREF VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ mirror of XMN2
XMP4  BOTN  P1B VBREF VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ mirror of XMP2

* share in phi2
XMN5  TOPP  P2  OUTP  VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ small, loads the output by its junctions only
XMP5  TOPP  P2B OUTP  VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ PMOS half over the output swing
XMN6  BOTP  P2  VCMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ same size on both sides of CR
XMP6  BOTP  P2B VCMFB VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ cancels part of the XMN6 injection
XMN7  TOPN  P2  OUTN  VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ mirror of XMN5
XMP7  TOPN  P2B OUTN  VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ mirror of XMP5
XMN8  BOTN  P2  VCMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ mirror of XMN6
XMP8  BOTN  P2B VCMFB VDD sg13_lv_pmos w=2u l=0.3u ng=1 $ mirror of XMP6

* reset of the CMFB node
* VCMFB has no DC path in operation. While RST_N is low it is tied to VBREF,
* which defines it at power-up and in a transient's operating point. The
* switch is off otherwise, so it never holds VCMFB against the CMFB.
XMRP  RST   RST_N VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
XMRN  RST   RST_N VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter
XMR   VCMFB RST   VBREF VSS sg13_lv_nmos w=1u l=0.5u ng=1   $ under 20 kohm at ss_cold, VBREF 0.27 to 0.37 V

* wires
XCW1  VCMFB VSS cparasitic C=20f                       $ route to the sink gates, about 15 um
XCW2  TOPP  VSS cparasitic C=3f                        $ local, about 2 um
XCW3  TOPN  VSS cparasitic C=3f                        $ local, about 2 um
XCW4  BOTP  VSS cparasitic C=3f                        $ local, about 2 um
XCW5  BOTN  VSS cparasitic C=3f                        $ local, about 2 um
.ends
