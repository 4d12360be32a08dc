Laboost loop: loop gains of the amplify phase at one trim code
* ----------------------------------------------------------------------
* loop.sp                 Phase margins of the main and boosting loops
* ----------------------------------------------------------------------
* Each loop is opened at a gate by a series source (voltage injection),
* which is exact where the gate's impedance is far above the driver's.
* T = -V(driver side) / V(gate side), and the margin is 180 + phase(T) at
* |T| = 1. Run by laboost/loop.py once per code.

.include phi2_bench.spice

* core from its leaf cells, with each loop's gate behind a source
xota   TOPN_G TOPP_G OUTP OUTN XPP XPN XNP XNN GPP_G GPN_G GNP_G GNN_G VCMFB_G VBN VBP VDD 0 ota
xbp    XPN XPP GPP GPN IBP VCP VDD 0 booster_p
xbn    XNN XNP GNP GNN IBN VCN VDD 0 booster_n
xwgpp  GPP 0 cparasitic C=15f
xwgpn  GPN 0 cparasitic C=15f
xwgnp  GNP 0 cparasitic C=15f
xwgnn  GNN 0 cparasitic C=15f
vmainp TOPN_G TOPN dc 0 ac 0
vmainn TOPP_G TOPP dc 0 ac 0
vcm    VCMFB_G VCMFB dc 0 ac 0
vbpp   GPP_G GPP dc 0 ac 0
vbpn   GPN_G GPN dc 0 ac 0
vbnp   GNP_G GNP dc 0 ac 0
vbnn   GNN_G GNN dc 0 ac 0

.control
* main differential loop
alter @vmainp[acmag] = 0.5
alter @vmainn[acmag] = 0.5
alter @vmainn[acphase] = 180
ac dec 40 10k 10g
let loop = -(v(topn) - v(topp)) / (v(topn_g) - v(topp_g))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=last
meas ac crossing find phase at=unity
let pm_deg = 180 + crossing
let gbw_mhz = unity / 1e6
print pm_deg gbw_mhz
alter @vmainp[acmag] = 0
alter @vmainn[acmag] = 0

* common-mode loop of the OTA
alter @vcm[acmag] = 1
ac dec 40 10k 10g
let loop = -v(vcmfb) / v(vcmfb_g)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=last
meas ac crossing find phase at=unity
let cm_pm_deg = 180 + crossing
print cm_pm_deg
alter @vcm[acmag] = 0

* boosting loop of the PMOS cascodes
alter @vbpp[acmag] = 0.5
alter @vbpn[acmag] = 0.5
alter @vbpn[acphase] = 180
ac dec 40 10k 10g
let loop = -(v(gpp) - v(gpn)) / (v(gpp_g) - v(gpn_g))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=last
meas ac crossing find phase at=unity
let boost_p_pm_deg = 180 + crossing
let boost_p_unity_mhz = unity / 1e6
print boost_p_pm_deg boost_p_unity_mhz
alter @vbpp[acmag] = 0
alter @vbpn[acmag] = 0

* boosting loop of the NMOS cascodes
alter @vbnp[acmag] = 0.5
alter @vbnn[acmag] = 0.5
alter @vbnn[acphase] = 180
ac dec 40 10k 10g
let loop = -(v(gnp) - v(gnn)) / (v(gnp_g) - v(gnn_g))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=last
meas ac crossing find phase at=unity
let boost_n_pm_deg = 180 + crossing
let boost_n_unity_mhz = unity / 1e6
print boost_n_pm_deg boost_n_unity_mhz
.endc
