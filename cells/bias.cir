* ----------------------------------------------------------------------
* bias.cir                Wide-swing cascode bias and booster DAC
* ----------------------------------------------------------------------
.subckt bias IBIAS TRIM0 TRIM1 TRIM2 VBN VBP VCP VCN VBREF VCMI IBN IBP VDD VSS

* input diode
XM1  IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u   l=2u   ng=10 $ 10 uA master, 1 uA per finger

* PMOS source gate
XM2  VBP   IBIAS VSS VSS sg13_lv_nmos w=10u   l=2u   ng=10 $ 10 uA into the source replica
XM3  VBP   VBP   VDD VDD sg13_lv_pmos w=4u    l=0.3u ng=1  $ one finger of the OTA's source

* tail gate
XM4  VBNC  VBP   VDD VDD sg13_lv_pmos w=4u    l=0.3u ng=1  $ one source finger at the fold node's Vds
XM5  VBN   VCP   VBNC VDD sg13_lv_pmos w=8u   l=0.2u ng=1  $ cascode finger, so the tail tracks the sources
XM6  VBN   VBN   VSS VSS sg13_lv_nmos w=4u    l=1u   ng=1  $ one finger of the OTA's tail

* PMOS cascode gate
XM7  VCP   IBIAS VSS VSS sg13_lv_nmos w=5u    l=2u   ng=5  $ 5 uA
XM8  VCP   VCP   PCS VDD sg13_lv_pmos w=6u    l=0.2u ng=1  $ cascode density, sets the fold node level
XM9  PCS   VCP   VDD VDD sg13_lv_pmos w=0.6u  l=0.3u ng=1  $ triode, puts source Vds near 0.19 V

* fold node ceiling
* At fast, hot corners the PMOS cascode's Vsg is small, and PCS alone would
* leave booster_p's output cascode in triode. XM48 pulls PCS, and with it the
* fold node, down only where three diodes and its own Vgs fall below PCS,
* which at 1.14 V happens at ff, 105 C and not at ss.
XM44 CL3   VBP   VDD VDD sg13_lv_pmos w=4u    l=0.3u ng=1  $ one source finger, about 11 uA
XM45 CL1   CL1   VSS VSS sg13_lv_nmos w=11u   l=1u   ng=1  $ diode, moderate inversion
XM46 CL2   CL2   CL1 VSS sg13_lv_nmos w=11u   l=1u   ng=1  $ diode, as XM45
XM47 CL3   CL3   CL2 VSS sg13_lv_nmos w=11u   l=1u   ng=1  $ diode, as XM45
XM48 PCS   PCS   CL3 VSS sg13_lv_nmos w=64u   l=1u   ng=1  $ weak inversion for a sharp knee, 55 nA at ss, 105 C

* NMOS cascode gate
XM10 VCN   VBP   VDD VDD sg13_lv_pmos w=2u    l=0.3u ng=1  $ 5 uA
XM11 VCN   VCN   NCS VSS sg13_lv_nmos w=2.67u l=0.3u ng=1  $ cascode density
XM12 NCS   VCN   VSS VSS sg13_lv_nmos w=0.5u  l=1u   ng=1  $ triode, sink Vds 13 to 25 mV above Vdsat

* input common mode
XM13 VCMI  VBP   VDD VDD sg13_lv_pmos w=12u   l=0.3u ng=3  $ 30 uA for a low output impedance
XM14 VCMI  VCMI  ICS VSS sg13_lv_nmos w=7.5u  l=0.2u ng=3  $ input pair density
XM15 ICS   VCMI  VSS VSS sg13_lv_nmos w=1.3u  l=0.5u ng=1  $ triode, puts tail Vds near 0.22 V
XC1  VCMI  VSS cap_cmim w=36u l=36u                        $ 1.9 pF against top-plate kicks

* sink gate replica
* Four fingers of each device, so that the replica's mismatch moves the output
* common mode by a few mV only.
XM16 RXP   VBP   VDD VDD sg13_lv_pmos w=32u    l=0.3u ng=8  $ eight source fingers, 2/15 of a side
XM17 RXP   VCMI  RTL VSS sg13_lv_nmos w=10u    l=0.2u ng=4  $ four input fingers
XM18 RTL   VBN   VSS VSS sg13_lv_nmos w=16u    l=1u   ng=4  $ four tail fingers
XM19 VBREF VCP   RXP VDD sg13_lv_pmos w=48u    l=0.2u ng=4  $ four PMOS cascode fingers
XM20 VBREF VCN   RXN VSS sg13_lv_nmos w=21.32u l=0.3u ng=4  $ four NMOS cascode fingers
XM21 RXN   VBREF VSS VSS sg13_lv_nmos w=20u    l=1u   ng=4  $ four sink fingers

* trim complements
XM22 TRIM0B TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
XM23 TRIM0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter
XM24 TRIM1B TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
XM25 TRIM1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter
XM26 TRIM2B TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
XM27 TRIM2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter

* booster_n current, sunk
XM28 IBN   IBIAS VSS VSS sg13_lv_nmos w=1.08u l=2u   ng=2  $ 1.2 uA fixed part
XM29 NB0   IBIAS VSS VSS sg13_lv_nmos w=0.54u l=2u   ng=1  $ 0.6 uA slice, one LSB
XM30 IBN   TRIM0 NB0 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch
XM31 NB1   IBIAS VSS VSS sg13_lv_nmos w=1.08u l=2u   ng=2  $ 1.2 uA slice
XM32 IBN   TRIM1 NB1 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch
XM33 NB2   IBIAS VSS VSS sg13_lv_nmos w=2.16u l=2u   ng=4  $ 2.4 uA slice
XM34 IBN   TRIM2 NB2 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch

* booster_p current, sourced
XM35 DACP  IBIAS VSS VSS sg13_lv_nmos w=2.7u  l=2u   ng=5  $ 3 uA into the PMOS reference
XM36 DACP  DACP  VDD VDD sg13_lv_pmos w=5u    l=1u   ng=5  $ PMOS DAC reference, 0.6 uA a finger
XM37 IBP   DACP  VDD VDD sg13_lv_pmos w=2u    l=1u   ng=2  $ 1.2 uA fixed part
XM38 PB0   DACP  VDD VDD sg13_lv_pmos w=0.665u l=1u  ng=1  $ 0.4 uA slice, one LSB, so booster_p stays saturated at code 7
XM39 IBP   TRIM0B PB0 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch
XM40 PB1   DACP  VDD VDD sg13_lv_pmos w=1.33u l=1u   ng=2  $ 0.8 uA slice
XM41 IBP   TRIM1B PB1 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch
XM42 PB2   DACP  VDD VDD sg13_lv_pmos w=2.66u l=1u   ng=4  $ 1.6 uA slice
XM43 IBP   TRIM2B PB2 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch

* wire loads
XC2  VCMI  VSS cparasitic C=20f                            $ VCMI wire to the top-plate switches
XC3  VBREF VSS cparasitic C=10f                            $ reference wire to the CMFB
.ends bias
