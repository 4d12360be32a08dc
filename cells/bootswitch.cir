* ----------------------------------------------------------------------
* bootswitch.cir          Bootstrapped sg13_lv transmission gate
* ----------------------------------------------------------------------
.subckt bootswitch A B CK CKB VDD VSS

* switch pair
XMN   A  GATE B    VSS  sg13_lv_nmos w=32u   l=0.13u ng=8 $ R_on 31 ohm, spread 4.4 ohm at ss_cold
XMP   A  CKB  B    VDD  sg13_lv_pmos w=16u   l=0.13u ng=4 $ flattens R_on at the top of the range

* bootstrap capacitor
XCB   TOP BOT cap_cmim w=18u l=18u                       $ 486 fF, keeps 90 % of VDD on the gate
XMCH  VDD GATE TOP TOP  sg13_lv_pmos w=2u    l=0.13u ng=1 $ recharges CB within 10 ns
XMBOT BOT CKB  VSS VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 $ grounds bottom plate in off phase

* gate lift
XMTOP GATE LIFT TOP TOP sg13_lv_pmos w=4u    l=0.13u ng=2 $ lifts gate within 0.3 ns
XMIN  BOT GATE A    VSS sg13_lv_nmos w=4u    l=0.13u ng=2 $ puts the input under CB
XMLN  LIFT CK  BOT  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ starts the lift
XMLG  LIFT GATE BOT VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ holds LIFT at V(A), so XMTOP sees VDD
XMLP  LIFT CK  VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 $ parks LIFT at VDD in off phase

* gate release
XMOFF GATE VDD CK   VSS sg13_lv_nmos w=4u    l=0.13u ng=2 $ drains gate into CK, cascode against V(A) + VDD

* wires
XCG   GATE VSS cparasitic C=5f                          $ gate node, about 4 um
XCT   TOP  VSS cparasitic C=5f                          $ top plate, about 4 um
XCBT  BOT  VSS cparasitic C=15f                         $ cmim bottom plate and wire
XCB2  B    VSS cparasitic C=10f                         $ output wire, about 8 um
.ends
