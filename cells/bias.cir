* ----------------------------------------------------------------------
* bias.cir                Wide-swing cascode bias and booster DAC
* ----------------------------------------------------------------------
.subckt bias IBIAS TRIM0 TRIM1 TRIM2 VBN VBP VCP VCN VBREF VCMI IBN IBP VDD VSS

* input diode
XM1  IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u   l=2u   ng=10 $ 10 uA master, 1 uA per finger

* PMOS source gate
XM2  VBP   IBIAS VSS VSS sg13_lv_nmos w=40u   l=2u   ng=40 $ 40 uA into the source replica
XM3  VBP   VBP   VDD VDD sg13_lv_pmos w=16u   l=0.3u ng=4  $ four fingers of the OTA's source

* tail gate
XM4  VBNC  VBP   VDD VDD sg13_lv_pmos w=16u   l=0.3u ng=4  $ four source fingers at the fold node's Vds
XM5  VBN   VCP   VBNC VDD sg13_lv_pmos w=48u  l=0.2u ng=4  $ four cascode fingers at the OTA's density
XM6  VBN   VBN   VSS VSS sg13_lv_nmos w=16u   l=1u   ng=4  $ four fingers of the OTA's tail

* PMOS cascode gate
XM7  VCP   IBIAS VSS VSS sg13_lv_nmos w=5u    l=2u   ng=5  $ 5 uA
XM8  VCP   VCP   PCS VDD sg13_lv_pmos w=6u    l=0.2u ng=1  $ cascode density, sets the fold node level
XM9  PCS   VCP   VDD VDD sg13_lv_pmos w=0.6u  l=0.3u ng=1  $ triode, puts source Vds near 0.2 V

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

* DAC cascode gate
* One diode at the density of XM1 and XM45 under one at the cascodes'
* density, so XM35 and the NMOS slices sit at their reference's Vgs.
* It is fed from VBP rather than from the DAC, which would give the DAC
* a state with no current.
XM48 VDG   VBP   VDD VDD sg13_lv_pmos w=1u    l=1u   ng=1  $ about 1 uA
XM49 VDG   VDG   DGS VSS sg13_lv_nmos w=1u    l=0.5u ng=1  $ cascode density
XM50 DGS   DGS   VSS VSS sg13_lv_nmos w=1u    l=2u   ng=1  $ XM1's density

* booster DAC reference
* Every DAC device is a 2/2 um PMOS or 1/4 um NMOS finger of 0.5 uA, one LSB, so each pin
* carries (6 + code) LSB and the slices run at their finger counts.
XM35 DACC  IBIAS VSS VSS sg13_lv_nmos w=4u    l=2u   ng=4  $ 4 uA into the PMOS reference
XM47 DACP  VDG   DACC VSS sg13_lv_nmos w=4u    l=0.5u ng=2  $ cascode, Vds as XM1
XM36 DACP  DACP  VDD VDD sg13_lv_pmos w=16u   l=2u   ng=8  $ PMOS reference, 0.5 uA a finger
XM44 DACN  DACP  VDD VDD sg13_lv_pmos w=8u    l=2u   ng=4  $ 2 uA into the NMOS reference
XM45 DACN  DACN  VSS VSS sg13_lv_nmos w=4u    l=4u   ng=4  $ NMOS reference, 0.5 uA a finger

* booster_n current, sunk
XM46 IBN   VDG   NSUM VSS sg13_lv_nmos w=4u    l=0.5u ng=2  $ common cascode, slices at the reference's Vds
XM28 NSUM  DACN  VSS VSS sg13_lv_nmos w=6u    l=4u   ng=6  $ fixed part, six LSB
XM29 NB0   DACN  VSS VSS sg13_lv_nmos w=1u    l=4u   ng=1  $ one LSB
XM30 NSUM  TRIM0 NB0 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch
XM31 NB1   DACN  VSS VSS sg13_lv_nmos w=2u    l=4u   ng=2  $ two LSB
XM32 NSUM  TRIM1 NB1 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch
XM33 NB2   DACN  VSS VSS sg13_lv_nmos w=4u    l=4u   ng=4  $ four LSB
XM34 NSUM  TRIM2 NB2 VSS sg13_lv_nmos w=1u    l=0.13u ng=1 $ slice switch

* booster_p current, sourced
XM37 IBP   DACP  VDD VDD sg13_lv_pmos w=12u   l=2u   ng=6  $ fixed part, six LSB
XM38 PB0   DACP  VDD VDD sg13_lv_pmos w=2u    l=2u   ng=1  $ one LSB
XM39 IBP   TRIM0B PB0 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch
XM40 PB1   DACP  VDD VDD sg13_lv_pmos w=4u    l=2u   ng=2  $ two LSB
XM41 IBP   TRIM1B PB1 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch
XM42 PB2   DACP  VDD VDD sg13_lv_pmos w=8u    l=2u   ng=4  $ four LSB
XM43 IBP   TRIM2B PB2 VDD sg13_lv_pmos w=1u   l=0.13u ng=1 $ slice switch

* wire loads
XC2  VCMI  VSS cparasitic C=20f                            $ VCMI wire to the top-plate switches
XC3  VBREF VSS cparasitic C=10f                            $ reference wire to the CMFB
.ends bias
