* ----------------------------------------------------------------------
* booster_n.cir           PMOS-input boosting amplifier, NMOS cascodes
* ----------------------------------------------------------------------
.subckt booster_n INP INN OUTP OUTN IB VREF VDD VSS

* cascode bias from the trim current
* Every branch mirrors twice the pin current, so that the trim range spans
* the main loop's crossover.
* MN0 to MN3 are self-cascoded on the pin alone, so that the bias chain has no zero-current state.
XMN0  XN1   IB    VDD   VDD   sg13_lv_pmos w=27.2u  l=2u     ng=2   $ 0.5 IB into VBN reference
XMN1  VBN   IB    XN1   VDD   sg13_lv_pmos w=27.2u  l=2u     ng=2   $ self-cascode, start-up safe
XMN2  XN2   IB    VDD   VDD   sg13_lv_pmos w=27.2u  l=2u     ng=2   $ 0.5 IB into VBNC stack
XMN3  VBNC  IB    XN2   VDD   sg13_lv_pmos w=27.2u  l=2u     ng=2   $ self-cascode, start-up safe
XMQ1  NQ    VBNC  VSS   VSS   sg13_lv_nmos w=0.3u   l=4u     ng=1   $ triode, sets fold node above M3 Vdsat
XMQ2  VBNC  VBNC  NQ    VSS   sg13_lv_nmos w=1.2u   l=1u     ng=1   $ replica of M5 density
XMP0  YP    VBN   VSS   VSS   sg13_lv_nmos w=1u     l=3u     ng=1   $ sink reference, M3 finger density
XMP1  VBN   VBNC  YP    VSS   sg13_lv_nmos w=1.2u   l=1u     ng=1   $ reference cascode, Vds as M3
XMP2  YN    VBN   VSS   VSS   sg13_lv_nmos w=1u     l=3u     ng=1   $ 0.5 IB into VBPC stack, as MP0
XMP3  VBPC  VBNC  YN    VSS   sg13_lv_nmos w=1.2u   l=1u     ng=1   $ cascode of MP2
XMQ4  VBPC  VBPC  NQP   VDD   sg13_lv_pmos w=6.8u   l=2u     ng=1   $ replica of M7 density
XMQ3  NQP   VBPC  VDD   VDD   sg13_lv_pmos w=2.4u   l=2u     ng=1   $ triode, sets source Vsd
XMB0  XB    IB    VDD   VDD   sg13_lv_pmos w=27u    l=2u     ng=4   $ IB reference, 0.25 IB a finger
XMB1  IB    VBPC  XB    VDD   sg13_lv_pmos w=13.6u  l=2u     ng=4   $ reference cascode, Vsd as M9

* input pair and folding
XMT0  TAIL  IB    VDD   VDD   sg13_lv_pmos w=136u   l=2u     ng=10  $ tail 5 IB
XM1   FOLDN INP   TAIL  TAIL  sg13_lv_pmos w=24u    l=0.5u   ng=8   $ input, own well, area for offset and noise
XM2   FOLDP INN   TAIL  TAIL  sg13_lv_pmos w=24u    l=0.5u   ng=8   $ input, own well, area for offset and noise
XM3   FOLDP VBN   VSS   VSS   sg13_lv_nmos w=14u    l=3u     ng=14  $ fold sink 7 IB, long L for low gm/Id noise
XM4   FOLDN VBN   VSS   VSS   sg13_lv_nmos w=14u    l=3u     ng=14  $ fold sink 7 IB, long L for low gm/Id noise
XM5   OUTP  VBNC  FOLDP VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ cascode, fold pole
XM6   OUTN  VBNC  FOLDN VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ cascode, fold pole
XM7   OUTP  VBPC  SRCP  VDD   sg13_lv_pmos w=48u    l=2u     ng=7   $ source cascode, low Vdsat
XM8   OUTN  VBPC  SRCN  VDD   sg13_lv_pmos w=48u    l=2u     ng=7   $ source cascode, low Vdsat
XM9   SRCP  IB    VDD   VDD   sg13_lv_pmos w=96u    l=2u     ng=7   $ source 3.5 IB
XM10  SRCN  IB    VDD   VDD   sg13_lv_pmos w=96u    l=2u     ng=7   $ source 3.5 IB

* common-mode feedback into the fold nodes
XMCA  CMA   VBN   VSS   VSS   sg13_lv_nmos w=1u     l=3u     ng=1   $ sense tail 0.5 IB, as MP0
XMCB  CMB   VBN   VSS   VSS   sg13_lv_nmos w=1u     l=3u     ng=1   $ sense tail 0.5 IB, as MP0
XMSA1 VDD   OUTP  CMA   VSS   sg13_lv_nmos w=2u     l=1u     ng=1   $ sense, low Vth at long L
XMSA2 CMC   VREF  CMA   VSS   sg13_lv_nmos w=2u     l=1u     ng=1   $ sense, low Vth at long L
XMSB1 VDD   OUTN  CMB   VSS   sg13_lv_nmos w=2u     l=1u     ng=1   $ sense, low Vth at long L
XMSB2 CMC   VREF  CMB   VSS   sg13_lv_nmos w=2u     l=1u     ng=1   $ sense, low Vth at long L
XMD   CMC   CMC   VDD   VDD   sg13_lv_pmos w=3.4u   l=1u     ng=1   $ control diode
XM11  FOLDP CMC   VDD   VDD   sg13_lv_pmos w=6.8u   l=1u     ng=2   $ 1 IB control, cascoded by M5
XM12  FOLDN CMC   VDD   VDD   sg13_lv_pmos w=6.8u   l=1u     ng=2   $ 1 IB control, cascoded by M6

* wire loads
XC1   OUTP  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC2   OUTN  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC3   FOLDP VSS   cparasitic C=3f                                   $ fold node wire
XC4   FOLDN VSS   cparasitic C=3f                                   $ fold node wire
XC5   CMC   VSS   cparasitic C=3f                                   $ control wire
XC6   TAIL  VSS   cparasitic C=2f                                   $ tail wire
.ends booster_n
