bootswitch R_on sweep
* ----------------------------------------------------------------------
* switch_ron.sp           Bootswitch on-resistance over the reference range
* ----------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bootswitch.cir
.param vdd=1.2 vrefp=0.85 vrefn=0.35

* ---------------------------------------------------------------- supplies
VDD   VDD   0 {vdd}
VSS   VSS   0 0

* ---------------------------------------------------------------- clock
VCLK  CLKIN 0 PULSE(0 {vdd} 1n 0.1n 0.1n 60n 120n)
XINV1 CKB   CLKIN VDD VSS sg13g2_inv_2
XINV2 CK    CKB   VDD VSS sg13g2_inv_2

* ---------------------------------------------------------------- switch
* The input ramps over the range after the gate is lifted, and 100 uA
* leaves through B, so R_on is V(A) - V(B) over the test current.
VA    A     0 PWL(0 {vrefn-0.05} 10n {vrefn-0.05} 50n {vrefp+0.05})
XSW   A B CK CKB VDD VSS bootswitch
ITEST B     0 100u

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 50n
let ron = (v(a) - v(b))/100u
meas tran ron_max max ron from=10n to=50n
meas tran ron_min min ron from=10n to=50n
let ron_max_ohm = ron_max
let ron_spread_ohm = ron_max - ron_min
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
.endc
.end
