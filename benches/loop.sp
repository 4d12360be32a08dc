Laboost loop: loop gains of the amplify phase at one trim code
* ----------------------------------------------------------------------
* loop.sp                 Phase margins of the main and boosting loops
* ----------------------------------------------------------------------
* Each loop is opened at a gate by a series source and a shunt current
* source, for double injection. laboost/loop.py adds the analyses, once per
* code, and opens each booster's common-mode loop at the gates on its net
* CMC in a copy of the netlist.

.include phi2_bench.spice

* core from its leaf cells, with each loop's gate behind a source
xota   TOPN_G TOPP_G OUTP OUTN XPP XPN XNP XNN GPP_G GPN_G GNP_G GNN_G VCMFB_G VBN VBP VDD 0 ota
xbp    XPN XPP GPP GPN IBP VCP VDD 0 booster_p
xbn    XNN XNP GNP GNN IBN VCN VDD 0 booster_n
xwgpp  GPP 0 cparasitic C=15f
xwgpn  GPN 0 cparasitic C=15f
xwgnp  GNP 0 cparasitic C=15f
xwgnn  GNN 0 cparasitic C=15f
* break sources, each a series source X - Y and a current into X
vmainp TOPN_G TOPN dc 0 ac 0
imainp 0 TOPN_G dc 0 ac 0
vmainn TOPP_G TOPP dc 0 ac 0
imainn 0 TOPP_G dc 0 ac 0
vcmfbp VCMFB_G VCMFB dc 0 ac 0
icmfbp 0 VCMFB_G dc 0 ac 0
vboostpp GPP_G GPP dc 0 ac 0
iboostpp 0 GPP_G dc 0 ac 0
vboostpn GPN_G GPN dc 0 ac 0
iboostpn 0 GPN_G dc 0 ac 0
vboostnp GNP_G GNP dc 0 ac 0
iboostnp 0 GNP_G dc 0 ac 0
vboostnn GNN_G GNN dc 0 ac 0
iboostnn 0 GNN_G dc 0 ac 0
