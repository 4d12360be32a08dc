* ----------------------------------------------------------------------
* ota_core.spice          Gain-boosted OTA with both boosting amplifiers
* ----------------------------------------------------------------------

.subckt ota_core INP INN OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS

* main amplifier
xota   INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS ota

* boosters
* Each booster inverts from a cascode's source to its gate, so its inputs are crossed.
xbp    XPN XPP GPP GPN IBP VCP VDD VSS booster_p
xbn    XNN XNP GNP GNN IBN VCN VDD VSS booster_n

* wires between the cells
xwgpp  GPP VSS cparasitic C=15f
xwgpn  GPN VSS cparasitic C=15f
xwgnp  GNP VSS cparasitic C=15f
xwgnn  GNN VSS cparasitic C=15f

.ends ota_core
