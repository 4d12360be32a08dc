* ----------------------------------------------------------------------
* probe_schematic.spice   Reduced OTA core, schematic hierarchy
* ----------------------------------------------------------------------
* The main OTA is whole. Each booster keeps its input pair, its CMC loop
* and one sense gate on a cascode gate net, written after ota_core.

.subckt ota_core INP INN OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS
xota   INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS ota
xbp    XPN XPP GPP GPN IBP VCP VDD VSS booster_p
xbn    XNN XNP GNP GNN IBN VCN VDD VSS booster_n
.ends ota_core

.subckt ota INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS
XM1  TAIL VBN  VSS  VSS sg13_lv_nmos w=240u l=1u   ng=60
XM2  XPN  INP  TAIL VSS sg13_lv_nmos w=120u l=0.2u ng=48
XM3  XPP  INN  TAIL VSS sg13_lv_nmos w=120u l=0.2u ng=48
XM4  XPP  VBP  VDD  VDD sg13_lv_pmos w=240u l=0.3u ng=60
XM5  XPN  VBP  VDD  VDD sg13_lv_pmos w=240u l=0.3u ng=60
XM6  OUTP GPP  XPP  VDD sg13_lv_pmos w=240u l=0.2u ng=30
XM7  OUTN GPN  XPN  VDD sg13_lv_pmos w=240u l=0.2u ng=30
XM8  OUTP GNP  XNP  VSS sg13_lv_nmos w=105u l=0.3u ng=30
XM9  OUTN GNN  XNN  VSS sg13_lv_nmos w=105u l=0.3u ng=30
XM10 XNP  VCMFB VSS VSS sg13_lv_nmos w=90u  l=1u   ng=30
+ m=1
XM11 XNN  VCMFB VSS VSS sg13_lv_nmos w=90u  l=1u   ng=30 $ sink
.ends ota

.subckt booster_p INP INN OUTP OUTN IB VREF VDD VSS
XM1   FOLDN INP   TAIL  VSS   sg13_lv_nmos w=3.6u l=0.5u ng=4
XM2   FOLDP INN   TAIL  VSS   sg13_lv_nmos w=3.6u l=0.5u ng=4
XMSA1 VSS   OUTP  CMA   CMA   sg13_lv_pmos w=2u   l=1u   ng=2
XMD   CMC   CMC   VSS   VSS   sg13_lv_nmos w=0.5u l=1u   ng=1
XM11  FOLDP CMC   VSS   VSS   sg13_lv_nmos w=1u   l=1u   ng=2
XM12  FOLDN CMC   VSS   VSS   sg13_lv_nmos w=1u   l=1u   ng=2
XC5   CMC   VSS   cparasitic C=3f
.ends booster_p

.subckt booster_n INP INN OUTP OUTN IB VREF VDD VSS
XM1   FOLDN INP   TAIL  TAIL  sg13_lv_pmos w=12u  l=0.5u ng=8
XM2   FOLDP INN   TAIL  TAIL  sg13_lv_pmos w=12u  l=0.5u ng=8
XMSA1 VDD   OUTP  CMA   VSS   sg13_lv_nmos w=1u   l=1u   ng=1
XMD   CMC   CMC   VDD   VDD   sg13_lv_pmos w=1.7u l=1u   ng=1
XM11  FOLDP CMC   VDD   VDD   sg13_lv_pmos w=3.4u l=1u   ng=2
XM12  FOLDN CMC   VDD   VDD   sg13_lv_pmos w=3.4u l=1u   ng=2
.ends booster_n
