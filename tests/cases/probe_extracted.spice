* ----------------------------------------------------------------------
* probe_extracted.spice   Reduced OTA core, flat as the extractor writes it
* ----------------------------------------------------------------------
* One device per finger, two fingers a role, drain and source in either
* order. Every finger of xm5 is written source first. X90 and X91 are
* shorted dummies.
.subckt ota_core INP INN OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS
X0 xbn_foldp xnp xbn_tail xbn_tail sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.5u pre_layout=0
X1 xpp VBP VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X2 xota_tail VBN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 VSS VBN xota_tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X4 xota_tail INP xpn VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X5 xpn INP xota_tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X6 xpp INN xota_tail VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X7 xota_tail INN xpp VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X8 VDD VBP xpp VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X9 VDD VBP xpn VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X10 VDD VBP xpn VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X11 xpp gpp OUTP VDD sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0
X12 OUTP gpp xpp VDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0
X13 OUTN gpn xpn VDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.2u pre_layout=0
X14 xpn gpn OUTN VDD sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.2u pre_layout=0
X15 OUTP gnp xnp VSS sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.3u pre_layout=0
X16 xnp gnp OUTP VSS sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=0.3u pre_layout=0
X17 xnn gnn OUTN VSS sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.3u pre_layout=0
X18 OUTN gnn xnn VSS sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.3u pre_layout=0
X19 VSS VCMFB xnp VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X20 xnp VCMFB VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0
X21 xnn VCMFB VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0
X22 VSS VCMFB xnn VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=1u pre_layout=0
X23 xbp_foldn xpn xbp_tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=0.9u l=0.5u pre_layout=0
X24 xbp_cma gpp VSS xbp_cma sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X25 xbp_cmc xbp_cmc VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=0.5u l=1u pre_layout=0
X26 xbp_foldp xbp_cmc VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=0.5u l=1u pre_layout=0
X27 VSS xbp_cmc xbp_foldn VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=0.5u l=1u pre_layout=0
X28 xbn_cmc xbn_cmc VDD VDD sg13_lv_pmos ad=0.323p pd=2.08u as=0.578p ps=4.08u w=1.7u l=1u pre_layout=0
X29 VDD xbn_cmc xbn_foldp VDD sg13_lv_pmos ad=0.323p pd=2.08u as=0.578p ps=4.08u w=1.7u l=1u pre_layout=0
X30 xbn_foldn xbn_cmc VDD VDD sg13_lv_pmos ad=0.323p pd=2.08u as=0.578p ps=4.08u w=1.7u l=1u pre_layout=0
X90 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.30868n ps=2.31781m w=4u l=0.3u pre_layout=0
X91 VSS VSS VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=0.2u pre_layout=0
Cw0 IBN VDD 8.23713e-14
Cw1 gpp VSS 1.5e-14
Cw2 xbp_cmc VSS 3e-15
Cw3 xota_tail xpn 5.33163e-14
.ends ota_core
