* ----------------------------------------------------------------------
* tgate.cir               Plain sg13_lv transmission gate
* ----------------------------------------------------------------------
.subckt tgate A B EN ENB VDD VSS

* switch pair
XMN  A EN  B VSS sg13_lv_nmos w=6u  l=0.3u ng=2 $ L = 0.3 um for the lower Vth, under 0.8 kohm at tt
XMP  A ENB B VDD sg13_lv_pmos w=12u l=0.3u ng=4 $ twice the NMOS width, balances the two halves

* wires
XCA  A VSS cparasitic C=5f                       $ about 4 um of wire
XCB  B VSS cparasitic C=5f                       $ about 4 um of wire
.ends
