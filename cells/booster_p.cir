* ----------------------------------------------------------------------
* booster_p.cir           NMOS-input boosting amplifier, PMOS cascodes
* ----------------------------------------------------------------------
.subckt booster_p INP INN OUTP OUTN IB VREF VDD VSS

* pin reference
* Every NMOS source is a 4/2 um finger and every PMOS source a 1/1.5 um finger,
* so each mirror runs at its finger ratio. One unit is a quarter of the pin.
* The sinks, the tail and the reference branches sit at one Vds, a little
* above the pin reference's Vgs, because the kit's NMOS gains 5 % of current
* for every 0.1 V of Vds at these lengths. The diode under VBNC runs at a
* higher density than the unit and the one above it at a lower, which moves
* that Vds down at -40 C, where the NMOS Vgs is largest.
XMB0  IB    IB    VSS   VSS   sg13_lv_nmos w=16u    l=2u     ng=4   $ pin reference, four units

* NMOS cascode gate
XMC0  VBNC  VBP   VDD   VDD   sg13_lv_pmos w=1u     l=1.5u   ng=1   $ one unit
XMC1  VBNC  VBNC  YC    VSS   sg13_lv_nmos w=1.74u  l=1u     ng=1   $ 0.44 of the cascode width
XMC2  YC    YC    VSS   VSS   sg13_lv_nmos w=5.1u   l=2u     ng=1   $ 0.8 of the unit's density

* start-up
* The loop through XMR1's gate has a state with no current, in which VBNC
* stays near ground. The inverter then pulls VBP down until VBNC is up.
XMSP  SU    VBNC  VDD   VDD   sg13_lv_pmos w=0.15u  l=10u    ng=1   $ weak pull-up, under 0.5 uA in operation
XMSN  SU    VBNC  VSS   VSS   sg13_lv_nmos w=1u     l=1u     ng=1   $ holds SU low once VBNC is up
XMSU  VBP   SU    VSS   VSS   sg13_lv_nmos w=0.3u   l=1u     ng=1   $ start-up pull-down

* PMOS source gate
XMR0  XR    IB    VSS   VSS   sg13_lv_nmos w=8u     l=2u     ng=2   $ two units into the PMOS reference
XMR1  VBP   VBNC  XR    VSS   sg13_lv_nmos w=8u     l=1u     ng=2   $ cascode, Vds as XMB0
XMP0  VBP   VBP   VDD   VDD   sg13_lv_pmos w=2u     l=1.5u   ng=2   $ PMOS reference, two units

* PMOS cascode gate
XMC3  VBPC  IB    VSS   VSS   sg13_lv_nmos w=4u     l=2u     ng=1   $ one unit
XMC4  VBPC  VBPC  NQ    VDD   sg13_lv_pmos w=1u     l=0.2u   ng=1   $ fold cascode density
XMC5  NQ    VBPC  VDD   VDD   sg13_lv_pmos w=0.38u  l=2u     ng=1   $ triode, sets the fold source Vsd

* input pair
XMT0  TC    IB    VSS   VSS   sg13_lv_nmos w=88u    l=2u     ng=22  $ tail 22 units, slew at code 0
XMT1  TAIL  VBNC  TC    VSS   sg13_lv_nmos w=88u    l=1u     ng=11  $ cascode, Vds as the reference
XM1   FOLDN INP   TAIL  VSS   sg13_lv_nmos w=16u    l=0.2u   ng=8   $ low Vgs for the tail cascode
XM2   FOLDP INN   TAIL  VSS   sg13_lv_nmos w=16u    l=0.2u   ng=8   $ low Vgs for the tail cascode

* fold sources and cascodes
XM3   FOLDP VBP   VDD   VDD   sg13_lv_pmos w=30u    l=1.5u   ng=30  $ 30 units, 19 through the cascode
XM4   FOLDN VBP   VDD   VDD   sg13_lv_pmos w=30u    l=1.5u   ng=30  $ 30 units, 19 through the cascode
XM5   OUTP  VBPC  FOLDP VDD   sg13_lv_pmos w=16u    l=0.2u   ng=8   $ low Vdsat, small fold node
XM6   OUTN  VBPC  FOLDN VDD   sg13_lv_pmos w=16u    l=0.2u   ng=8   $ low Vdsat, small fold node

* output sinks
XM7   OUTP  VBNC  SNKP  VSS   sg13_lv_nmos w=76u    l=1u     ng=19  $ cascode, 19 units, long for the gain
XM8   OUTN  VBNC  SNKN  VSS   sg13_lv_nmos w=76u    l=1u     ng=19  $ cascode, 19 units, long for the gain
XM9   SNKP  IB    VSS   VSS   sg13_lv_nmos w=56u    l=2u     ng=14  $ sink 14 units, control near 4
XM10  SNKN  IB    VSS   VSS   sg13_lv_nmos w=56u    l=2u     ng=14  $ sink 14 units, control near 4

* common-mode feedback into the sinks
XMS0  XS    IB    VSS   VSS   sg13_lv_nmos w=4u     l=2u     ng=1   $ one unit into the sense reference
XMS1  VBS   VBNC  XS    VSS   sg13_lv_nmos w=4u     l=1u     ng=1   $ cascode, Vds as XMB0
XMS2  VBS   VBS   VDD   VDD   sg13_lv_pmos w=2u     l=0.5u   ng=1   $ sense reference, low Vsd finger
XMCA  CMA   VBS   VDD   VDD   sg13_lv_pmos w=4u     l=0.5u   ng=2   $ sense tail two units
XMCB  CMB   VBS   VDD   VDD   sg13_lv_pmos w=4u     l=0.5u   ng=2   $ sense tail two units
XMSA1 VSS   OUTP  CMA   CMA   sg13_lv_pmos w=16u    l=1u     ng=4   $ sense, own well, low Vsg
XMSA2 CMC   VREF  CMA   CMA   sg13_lv_pmos w=16u    l=1u     ng=4   $ sense, own well, low Vsg
XMSB1 VSS   OUTN  CMB   CMB   sg13_lv_pmos w=16u    l=1u     ng=4   $ sense, own well, low Vsg
XMSB2 CMC   VREF  CMB   CMB   sg13_lv_pmos w=16u    l=1u     ng=4   $ sense, own well, low Vsg
XMD   CMC   CMC   VSS   VSS   sg13_lv_nmos w=4u     l=1u     ng=2   $ control diode, 2/1 um fingers for a fast CMC node
XM11  SNKP  CMC   VSS   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ control, twice XMD, range 0 to 8 units
XM12  SNKN  CMC   VSS   VSS   sg13_lv_nmos w=8u     l=1u     ng=4   $ control, twice XMD, range 0 to 8 units

* wire loads
XC1   OUTP  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC2   OUTN  VSS   cparasitic C=10f                                  $ output wire to cascode gate
XC3   FOLDP VSS   cparasitic C=3f                                   $ fold node wire
XC4   FOLDN VSS   cparasitic C=3f                                   $ fold node wire
XC5   CMC   VSS   cparasitic C=3f                                   $ control wire
XC6   TAIL  VSS   cparasitic C=2f                                   $ tail wire
.ends booster_p
