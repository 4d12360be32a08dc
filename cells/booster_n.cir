* ----------------------------------------------------------------------
* booster_n.cir           PMOS-input boosting amplifier, NMOS cascodes
* ----------------------------------------------------------------------
.subckt booster_n INP INN OUTP OUTN IB VREF VDD VSS

* pin reference
* Every PMOS source is a 2/3 um finger and every NMOS source a 1/2 um finger,
* so each mirror runs at its finger ratio. One unit is a quarter of the pin.
* The NMOS sinks sit at their reference's own Vgs, because the kit's NMOS
* loses 5 % of current for every 0.1 V of Vds at these lengths. The PMOS
* sources cannot: their Vsg is up to 0.7 V at ss, 105 C, so a triode sets
* their Vsd and the 3 um length holds their ratio within 3 %.
XMB0  IB    IB    VDD   VDD   sg13_lv_pmos w=8u     l=3u     ng=4   $ pin reference, four units

* NMOS sink gate
XMR0  VBN   IB    VDD   VDD   sg13_lv_pmos w=4u     l=3u     ng=2   $ two units into the NMOS reference
XMP0  VBN   VBN   VSS   VSS   sg13_lv_nmos w=2u     l=2u     ng=2   $ NMOS reference, two units

* NMOS cascode gate
XMC3  VBNC  IB    VDD   VDD   sg13_lv_pmos w=2u     l=3u     ng=1   $ one unit
XMC4  VBNC  VBNC  YC    VSS   sg13_lv_nmos w=5u     l=0.5u   ng=1   $ fold cascode length, Vgs above the unit
XMC5  YC    YC    VSS   VSS   sg13_lv_nmos w=1u     l=2u     ng=1   $ unit diode, the fold sinks' Vds

* PMOS cascode gate
XMC0  VBPC  VBN   VSS   VSS   sg13_lv_nmos w=1u     l=2u     ng=1   $ one unit, Vds near XMP0's Vgs
XMC1  VBPC  VBPC  NQP   VDD   sg13_lv_pmos w=2u     l=0.5u   ng=1   $ source cascode density
XMC2  NQP   VBPC  VDD   VDD   sg13_lv_pmos w=0.33u  l=2u     ng=1   $ triode, sets the source Vsd

* input pair
XMT0  TAIL  IB    VDD   VDD   sg13_lv_pmos w=36u    l=3u     ng=18  $ tail 18 units, slew at code 0
XM1   FOLDN INP   TAIL  TAIL  sg13_lv_pmos w=8u     l=0.4u   ng=4   $ own well, area against the offset
XM2   FOLDP INN   TAIL  TAIL  sg13_lv_pmos w=8u     l=0.4u   ng=4   $ own well, area against the offset

* fold sinks and cascodes
XM3   FOLDP VBN   VSS   VSS   sg13_lv_nmos w=20u    l=2u     ng=20  $ 20 units, 11 through the cascode
XM4   FOLDN VBN   VSS   VSS   sg13_lv_nmos w=20u    l=2u     ng=20  $ 20 units, 11 through the cascode
XM5   OUTP  VBNC  FOLDP VSS   sg13_lv_nmos w=40u    l=0.5u   ng=10  $ low Vdsat, 0.5 um for the gain
XM6   OUTN  VBNC  FOLDN VSS   sg13_lv_nmos w=40u    l=0.5u   ng=10  $ low Vdsat, 0.5 um for the gain

* output sources
XM7   OUTP  VBPC  SRCP  VDD   sg13_lv_pmos w=26u    l=0.5u   ng=13  $ cascode, 13 fingers for 11 units
XM8   OUTN  VBPC  SRCN  VDD   sg13_lv_pmos w=26u    l=0.5u   ng=13  $ cascode, 13 fingers for 11 units
XM9   SRCP  IB    VDD   VDD   sg13_lv_pmos w=16u    l=3u     ng=8   $ source 8 units, control near 3
XM10  SRCN  IB    VDD   VDD   sg13_lv_pmos w=16u    l=3u     ng=8   $ source 8 units, control near 3

* common-mode feedback into the sources
XMCA  CMA   VBN   VSS   VSS   sg13_lv_nmos w=1u     l=2u     ng=1   $ sense tail one unit
XMCB  CMB   VBN   VSS   VSS   sg13_lv_nmos w=1u     l=2u     ng=1   $ sense tail one unit
XMSA1 VDD   OUTP  CMA   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ sense, low Vgs
XMSA2 CMC   VREF  CMA   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ sense, low Vgs
XMSB1 VDD   OUTN  CMB   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ sense, low Vgs
XMSB2 CMC   VREF  CMB   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ sense, low Vgs
XMD   CMC   CMC   VDD   VDD   sg13_lv_pmos w=2u     l=0.5u   ng=1   $ control diode, a third of XM11
XM11  SRCP  CMC   VDD   VDD   sg13_lv_pmos w=6u     l=0.5u   ng=3   $ control, three times XMD, range 0 to 6 units
XM12  SRCN  CMC   VDD   VDD   sg13_lv_pmos w=6u     l=0.5u   ng=3   $ control, three times XMD, range 0 to 6 units

* wire loads
XC1   OUTP  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC2   OUTN  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC3   FOLDP VSS   cparasitic C=3f                                   $ fold node wire
XC4   FOLDN VSS   cparasitic C=3f                                   $ fold node wire
XC5   CMC   VSS   cparasitic C=3f                                   $ control wire
XC6   TAIL  VSS   cparasitic C=2f                                   $ tail wire
.ends booster_n
