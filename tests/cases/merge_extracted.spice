* ota_core, extracted by Magic
.subckt pair A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.2u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X2 A G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.2u pre_layout=0
X3 B G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.3u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
Cw0 A VSS 1.5e-15
Cw1 A B 2.5e-17
.ends pair
