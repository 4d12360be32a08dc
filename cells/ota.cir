* ----------------------------------------------------------------------
* ota.cir                 NMOS-input folded-cascode OTA
* ----------------------------------------------------------------------
.subckt ota INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS

* tail and input pair
XM1  TAIL VBN  VSS  VSS sg13_lv_nmos w=224u l=1u   ng=56  $ 14 parts to each source's 15, long L tracks its bias finger
XM2  XPN  INP  TAIL VSS sg13_lv_nmos w=120u l=0.2u ng=48  $ input pair near gm/Id 19 for noise
XM3  XPP  INN  TAIL VSS sg13_lv_nmos w=120u l=0.2u ng=48  $ input pair near gm/Id 19 for noise

* PMOS sources
XM4  XPP  VBP  VDD  VDD sg13_lv_pmos w=240u l=0.3u ng=60  $ 0.6 mA near gm/Id 11, noise against headroom
XM5  XPN  VBP  VDD  VDD sg13_lv_pmos w=240u l=0.3u ng=60  $ 0.6 mA near gm/Id 11, noise against headroom

* PMOS cascodes
XM6  OUTP GPP  XPP  VDD sg13_lv_pmos w=360u l=0.2u ng=30  $ near gm/Id 19 for low Vdsat, gate above 0.35 V
XM7  OUTN GPN  XPN  VDD sg13_lv_pmos w=360u l=0.2u ng=30  $ near gm/Id 19 for low Vdsat, gate above 0.35 V

* NMOS cascodes
XM8  OUTP GNP  XNP  VSS sg13_lv_nmos w=160u l=0.3u ng=30  $ near gm/Id 19 for low Vdsat, gate below 0.75 V
XM9  OUTN GNN  XNN  VSS sg13_lv_nmos w=160u l=0.3u ng=30  $ near gm/Id 19 for low Vdsat, gate below 0.75 V

* NMOS sinks
XM10 XNP  VCMFB VSS VSS sg13_lv_nmos w=150u l=1u   ng=30  $ 0.33 mA near gm/Id 14, Vdsat for the swing at ss_hot
XM11 XNN  VCMFB VSS VSS sg13_lv_nmos w=150u l=1u   ng=30  $ 0.33 mA near gm/Id 14, Vdsat for the swing at ss_hot

* wire loads
XC1  XPP  VSS cparasitic C=15f                            $ fold node wire
XC2  XPN  VSS cparasitic C=15f                            $ fold node wire
XC3  XNP  VSS cparasitic C=10f                            $ sink node wire
XC4  XNN  VSS cparasitic C=10f                            $ sink node wire
XC5  OUTP VSS cparasitic C=20f                            $ output wire
XC6  OUTN VSS cparasitic C=20f                            $ output wire
XC7  TAIL VSS cparasitic C=10f                            $ tail node wire
.ends ota
