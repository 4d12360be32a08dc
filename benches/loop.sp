Laboost loop: loop gains of the amplify phase at one trim code
* ----------------------------------------------------------------------
* loop.sp                 Phase margins of the main and boosting loops
* ----------------------------------------------------------------------
* Each loop is opened at a gate by a series source and a shunt current
* source, for double injection. laboost/loop.py adds the analyses, once per
* code. It writes the core flat in a copy of the netlist and opens there the
* boosting loops at the main cascodes' gates and each booster's common-mode
* loop at the gates on its net CMC.

.include phi2_bench.spice

* core with the main and common-mode loops opened at its pins
xcore  TOPN_G TOPP_G OUTP OUTN VCMFB_G VBN VBP VCP VCN IBN IBP VDD 0 ota_core

* break sources, each a series source X - Y and a current into X
vmainp TOPN_G TOPN dc 0 ac 0
imainp 0 TOPN_G dc 0 ac 0
vmainn TOPP_G TOPP dc 0 ac 0
imainn 0 TOPP_G dc 0 ac 0
vcmfbp VCMFB_G VCMFB dc 0 ac 0
icmfbp 0 VCMFB_G dc 0 ac 0
