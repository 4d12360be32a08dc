* ----------------------------------------------------------------------
* booster_slew.sp         Output slew rate of both boosting amplifiers
* ----------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/booster_p.cir
.include ../cells/booster_n.cir
.temp 27

.param vdd=1.2
.param code=0
.param ib={(2 + code) * 1u}
.param vrefp=0.50
.param vrefn=0.65
.param step=0.1

* supply and references
VDD   vdd   0     {vdd}
VRP   vrp   0     {vrefp}
VRN   vrn   0     {vrefn}
VFP   xpp   0     {vdd - 0.15}
VFN   xnn   0     0.15
VOUT  out   0     {vdd / 2}

* trim current through kit mirrors
IREFP dp    0     {ib}
XMDP  dp    dp    vdd   vdd  sg13_lv_pmos w=4u l=1u ng=2
XMOP  ibp   dp    vdd   vdd  sg13_lv_pmos w=4u l=1u ng=2
IREFN vdd   dn    {ib}
XMDN  dn    dn    0     0    sg13_lv_nmos w=2u l=1u ng=2
XMON  ibn   dn    0     0    sg13_lv_nmos w=2u l=1u ng=2

* differential input step, 50 ohm sources with 100 ps edges
VSPP  spp   0     PULSE({vdd - 0.15 - step} {vdd - 0.15 + step} 100n 100p 100p 1u 2u)
VSPN  spn   0     PULSE({vdd - 0.15 + step} {vdd - 0.15 - step} 100n 100p 100p 1u 2u)
VSNP  snp   0     PULSE({0.15 - step} {0.15 + step} 100n 100p 100p 1u 2u)
VSNN  snn   0     PULSE({0.15 + step} {0.15 - step} 100n 100p 100p 1u 2u)
RSPP  spp   inpp  50
RSPN  spn   inpn  50
RSNP  snp   innp  50
RSNN  snn   innn  50

* boosting amplifiers
XBP   inpp  inpn  gpp   gpn   ibp   vrp   vdd   0     booster_p
XBN   innp  innn  gnp   gnn   ibn   vrn   vdd   0     booster_n

* The loads are the main cascodes, about 95 fF of gate capacitance each in inversion.
XLPP  out   gpp   xpp   vdd  sg13_lv_pmos w=40u l=0.3u ng=8
XLPN  out   gpn   xpp   vdd  sg13_lv_pmos w=40u l=0.3u ng=8
XLNP  out   gnp   xnn   0    sg13_lv_nmos w=40u l=0.3u ng=8
XLNN  out   gnn   xnn   0    sg13_lv_nmos w=40u l=0.3u ng=8

* slew through the middle 0.1 V of each edge
.tran 50p 300n
.meas tran tpr1 when v(gpp)='vrefp - 0.05' rise=1 td=100n
.meas tran tpr2 when v(gpp)='vrefp + 0.05' rise=1 td=100n
.meas tran tpf1 when v(gpn)='vrefp + 0.05' fall=1 td=100n
.meas tran tpf2 when v(gpn)='vrefp - 0.05' fall=1 td=100n
.meas tran tnr1 when v(gnp)='vrefn - 0.05' rise=1 td=100n
.meas tran tnr2 when v(gnp)='vrefn + 0.05' rise=1 td=100n
.meas tran tnf1 when v(gnn)='vrefn + 0.05' fall=1 td=100n
.meas tran tnf2 when v(gnn)='vrefn - 0.05' fall=1 td=100n
.meas tran slew_p_vus param='0.1 / max(tpr2 - tpr1, tpf2 - tpf1) / 1e6'
.meas tran slew_n_vus param='0.1 / max(tnr2 - tnr1, tnf2 - tnf1) / 1e6'
.meas tran slew_vus   param='min(slew_p_vus, slew_n_vus)'
.end
