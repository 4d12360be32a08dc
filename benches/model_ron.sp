Laboost model switch: bootswitch on-resistance against its input
* ----------------------------------------------------------------------
* model_ron.sp            Bootswitch R_on table for the Python model
* ----------------------------------------------------------------------
* The same sweep as switch_ron.sp, through the sign-off netlist, so that the
* model reads the switch as built. The input ramps over VREFN - 0.05 to
* VREFP + 0.05 V after the gate is lifted, and 100 uA leaves through B.

.param vdd=1.2 vrefp=0.85 vrefn=0.35

vsup   VDD   0     {vdd}
vclk   CLKIN 0     pulse(0 {vdd} 1n 0.1n 0.1n 60n 120n)
xinv1  CKB   CLKIN VDD 0 sg13g2_inv_2
xinv2  CK    CKB   VDD 0 sg13g2_inv_2

va     A     0     pwl(0 {vrefn - 0.05} 10n {vrefn - 0.05} 50n {vrefp + 0.05})
xsw    A     B     CK    CKB   VDD 0 bootswitch
itest  B     0     100u
.save v(a) v(b)

.control
set num_threads=1
tran 20p 50n
let ron = (v(a) - v(b)) / 100u
wrdata ron.txt v(a) ron
.endc
