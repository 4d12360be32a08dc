* ----------------------------------------------------------------------
* laboost.spice           1.5-bit MDAC residue stage, top level
* ----------------------------------------------------------------------

.subckt laboost VINP VINN VREFP VREFN VCM VOUTP VOUTN IBIAS CLK RST_N DEC_HI DEC_LO TRIM0 TRIM1 TRIM2 VDD VSS

* control and bias
xctrl  CLK RST_N DEC_HI DEC_LO P1 P1B P1E P1EB P2 P2B SELP SELPB SELZ SELZB SELN SELNB VDD VSS ctrl
xbias  IBIAS TRIM0 TRIM1 TRIM2 VBN VBP VCP VCN VBREF VCMI IBN IBP VDD VSS bias

* amplifier and common-mode feedback
* The P-side capacitors sit on the inverting input, so the stage does not invert.
xcore  TOPN TOPP VOUTP VOUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS ota_core
xcmfb  VOUTP VOUTN VCM VBREF VCMFB P1 P1B P2 P2B RST_N VDD VSS cmfb
xrst   VOUTP VOUTN P1 P1B VDD VSS tgate

* P side: sampling, references, feedback
xsinp  VINP  BSP   P1   P1B   VDD VSS bootswitch
xfinp  VINP  BFP   P1   P1B   VDD VSS bootswitch
xrpp   VREFP BSP   SELP SELPB VDD VSS bootswitch
xrzp   VCM   BSP   SELZ SELZB VDD VSS bootswitch
xrnp   VREFN BSP   SELN SELNB VDD VSS bootswitch
xfbp   VOUTP BFP   P2   P2B   VDD VSS bootswitch
xtopp  VCMI  TOPP  P1E  P1EB  VDD VSS bootswitch
xcsp   TOPP  BSP   cap_cmim w=36.5u l=36.5u
xcfp   TOPP  BFP   cap_cmim w=36.5u l=36.5u

* N side: sampling, references, feedback
xsinn  VINN  BSN   P1   P1B   VDD VSS bootswitch
xfinn  VINN  BFN   P1   P1B   VDD VSS bootswitch
xrpn   VREFN BSN   SELP SELPB VDD VSS bootswitch
xrzn   VCM   BSN   SELZ SELZB VDD VSS bootswitch
xrnn   VREFP BSN   SELN SELNB VDD VSS bootswitch
xfbn   VOUTN BFN   P2   P2B   VDD VSS bootswitch
xtopn  VCMI  TOPN  P1E  P1EB  VDD VSS bootswitch
xcsn   TOPN  BSN   cap_cmim w=36.5u l=36.5u
xcfn   TOPN  BFN   cap_cmim w=36.5u l=36.5u

* estimated wire loads
xwtopp TOPP  VSS   cparasitic C=25f
xwtopn TOPN  VSS   cparasitic C=25f
xwbsp  BSP   VSS   cparasitic C=30f
xwbsn  BSN   VSS   cparasitic C=30f
xwbfp  BFP   VSS   cparasitic C=30f
xwbfn  BFN   VSS   cparasitic C=30f
xwop   VOUTP VSS   cparasitic C=40f
xwon   VOUTN VSS   cparasitic C=40f

.ends laboost
