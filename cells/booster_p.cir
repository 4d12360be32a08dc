* ----------------------------------------------------------------------
* booster_p.cir           NMOS-input boosting amplifier, PMOS cascodes
* ----------------------------------------------------------------------
.subckt booster_p INP INN OUTP OUTN IB VREF VDD VSS

* cascode bias from the trim current
* Every branch mirrors six times the pin current, so that the trim range
* spans the main loop's crossover.
* MN0 to MN3 are self-cascoded on the pin alone, so that the bias chain has no zero-current state.
XMN0  XN1   IB    VSS   VSS   sg13_lv_nmos w=24u    l=2u     ng=2   $ 1.5 IB into VBP reference
XMN1  VBP   IB    XN1   VSS   sg13_lv_nmos w=24u    l=2u     ng=2   $ self-cascode, start-up safe
XMN2  XN2   IB    VSS   VSS   sg13_lv_nmos w=20.4u  l=2u     ng=2   $ 1.5 IB into VBPC stack
XMN3  VBPC  IB    XN2   VSS   sg13_lv_nmos w=20.4u  l=2u     ng=2   $ self-cascode, start-up safe
XMQ1  NQ    VBPC  VDD   VDD   sg13_lv_pmos w=1.8u   l=4u     ng=1   $ triode, sets fold node above M3 Vdsat
XMQ2  VBPC  VBPC  NQ    VDD   sg13_lv_pmos w=5.4u   l=0.5u   ng=1   $ replica of M5 density
XMP0  YP    VBP   VDD   VDD   sg13_lv_pmos w=6u     l=3u     ng=1   $ source reference, M3 finger density
XMP1  VBP   VBPC  YP    VDD   sg13_lv_pmos w=5.4u   l=0.5u   ng=1   $ reference cascode, Vsd as M3
XMP2  YN    VBP   VDD   VDD   sg13_lv_pmos w=6u     l=3u     ng=1   $ 1.5 IB into VBNC stack, as MP0
XMP3  VBNC  VBPC  YN    VDD   sg13_lv_pmos w=5.4u   l=0.5u   ng=1   $ cascode of MP2
XMQ4  VBNC  VBNC  NQN   VSS   sg13_lv_nmos w=6u     l=2u     ng=1   $ replica of M7 density
XMQ3  NQN   VBNC  VSS   VSS   sg13_lv_nmos w=2.1u   l=2u     ng=1   $ triode, sets sink Vds
XMB0  XB    IB    VSS   VSS   sg13_lv_nmos w=8u     l=2u     ng=4   $ IB reference, 0.25 IB a finger
XMB1  IB    VBNC  XB    VSS   sg13_lv_nmos w=4u     l=2u     ng=4   $ reference cascode, Vds as M9

* input pair and folding
XMT0  TAIL  IB    VSS   VSS   sg13_lv_nmos w=120u   l=2u     ng=10  $ tail 15 IB
XM1   FOLDN INP   TAIL  VSS   sg13_lv_nmos w=21.6u  l=0.5u   ng=4   $ input, area for offset, gm/Id near 20
XM2   FOLDP INN   TAIL  VSS   sg13_lv_nmos w=21.6u  l=0.5u   ng=4   $ input, area for offset, gm/Id near 20
XM3   FOLDP VBP   VDD   VDD   sg13_lv_pmos w=84u    l=3u     ng=14  $ fold source 21 IB, long L for low gm/Id noise
XM4   FOLDN VBP   VDD   VDD   sg13_lv_pmos w=84u    l=3u     ng=14  $ fold source 21 IB, long L for low gm/Id noise
XM5   OUTP  VBPC  FOLDP VDD   sg13_lv_pmos w=36u    l=0.5u   ng=3   $ cascode, fold pole
XM6   OUTN  VBPC  FOLDN VDD   sg13_lv_pmos w=36u    l=0.5u   ng=3   $ cascode, fold pole
XM7   OUTP  VBNC  SNKP  VSS   sg13_lv_nmos w=42u    l=2u     ng=7   $ sink cascode, low Vdsat
XM8   OUTN  VBNC  SNKN  VSS   sg13_lv_nmos w=42u    l=2u     ng=7   $ sink cascode, low Vdsat
XM9   SNKP  IB    VSS   VSS   sg13_lv_nmos w=84u    l=2u     ng=7   $ sink 10.5 IB
XM10  SNKN  IB    VSS   VSS   sg13_lv_nmos w=84u    l=2u     ng=7   $ sink 10.5 IB

* common-mode feedback into the fold nodes
XMCA  CMA   VBP   VDD   VDD   sg13_lv_pmos w=6u     l=3u     ng=1   $ sense tail 1.5 IB, as MP0
XMCB  CMB   VBP   VDD   VDD   sg13_lv_pmos w=6u     l=3u     ng=1   $ sense tail 1.5 IB, as MP0
XMSA1 VSS   OUTP  CMA   CMA   sg13_lv_pmos w=12u    l=1u     ng=2   $ sense, own well, low Vth
XMSA2 CMC   VREF  CMA   CMA   sg13_lv_pmos w=12u    l=1u     ng=2   $ sense, own well, low Vth
XMSB1 VSS   OUTN  CMB   CMB   sg13_lv_pmos w=12u    l=1u     ng=2   $ sense, own well, low Vth
XMSB2 CMC   VREF  CMB   CMB   sg13_lv_pmos w=12u    l=1u     ng=2   $ sense, own well, low Vth
XMD   CMC   CMC   VSS   VSS   sg13_lv_nmos w=3u     l=1u     ng=1   $ control diode
XM11  FOLDP CMC   VSS   VSS   sg13_lv_nmos w=6u     l=1u     ng=2   $ 3 IB control, cascoded by M5
XM12  FOLDN CMC   VSS   VSS   sg13_lv_nmos w=6u     l=1u     ng=2   $ 3 IB control, cascoded by M6

* wire loads
XC1   OUTP  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC2   OUTN  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC3   FOLDP VSS   cparasitic C=3f                                   $ fold node wire
XC4   FOLDN VSS   cparasitic C=3f                                   $ fold node wire
XC5   CMC   VSS   cparasitic C=3f                                   $ control wire
XC6   TAIL  VSS   cparasitic C=2f                                   $ tail wire
.ends booster_p
