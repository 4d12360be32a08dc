* ----------------------------------------------------------------------
* stage_bench.spice       Whole stage with its sources and next stage
* ----------------------------------------------------------------------
* The deck that includes this file gives the supplies VDD and VDDN and the
* sources VINP_S, VINN_S, CLK_S, RST_S, DHI_S and DLO_S. The next stage is a
* second ctrl clocked by the inverted clock, as a user would clock it.

.include ../spice/laboost.spice
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 ibias=10u code=4

* Every node gets 10 Gohm to ground. Without it the operating point of the
* kit's logic cells does not converge at ss_cold.
.options rshunt=1e10

* references, 50 ohm
vrp    VREFP_S 0     {vrefp}
vrn    VREFN_S 0     {vrefn}
vcms   VCM_S  0      {vcm}
rrp    VREFP_S VREFP 50
rrn    VREFN_S VREFN 50
rcm    VCM_S  VCM    50
ibias  VDD    IBIAS  {ibias}
vt0    T0     0      {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1    T1     0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2    T2     0      {vdd * floor(code / 4)}

* signal and logic inputs, 50 ohm
rinp   VINP_S VINP   50
rinn   VINN_S VINN   50
rclk   CLK_S  CLK    50
rrst   RST_S  RST_N  50
rdhi   DHI_S  DEC_HI 50
rdlo   DLO_S  DEC_LO 50

* device under test
xdut   VINP VINN VREFP VREFN VCM VOUTP VOUTN IBIAS CLK RST_N DEC_HI DEC_LO T0 T1 T2 VDD 0 laboost

* next stage: bottom-plate sampling of 2 pF a side
* Its top-plate switches open on its early phase, about 0.3 ns after CLK
* rises, and fix the charge that it takes from this stage.
vncm   NVCM   0      {vcm}
rmid1  VDDN   NMID   1meg
rmid2  NMID   0      1meg
xinv   CLKN   CLK    VDDN 0 sg13g2_inv_1
xnext  CLKN RST_N 0 0 NP1 NP1B NP1E NP1EB NP2 NP2B NSP NSPB NSZ NSZB NSN NSNB VDDN 0 ctrl
xswbp  VOUTP  LBOTP  NP1  NP1B  VDDN 0 bootswitch
xswbn  VOUTN  LBOTN  NP1  NP1B  VDDN 0 bootswitch
xswtp  NVCM   LTOPP  NP1E NP1EB VDDN 0 bootswitch
xswtn  NVCM   LTOPN  NP1E NP1EB VDDN 0 bootswitch
xclp   LTOPP  LBOTP  cap_cmim w=36.5u l=36.5u
xcln   LTOPN  LBOTN  cap_cmim w=36.5u l=36.5u
xwlp   LTOPP  0      cparasitic C=25f
xwln   LTOPN  0      cparasitic C=25f
