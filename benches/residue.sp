Laboost residue: whole stage at 10 MS/s over the three decisions
* ----------------------------------------------------------------------
* residue.sp              Residue error and power at 10 MS/s
* ----------------------------------------------------------------------

.include stage_bench.spice

* ---------------------------------------------------------------- stimulus
* Cycle k samples in 100k to 100k+50 ns and amplifies until 100k+100 ns.
* cycle   0 warm-up    vin  0      D  0
*         1 offset     vin  0      D  0
*         2            vin +0.50   D +1
*         3            vin +0.12   D  0
*         4            vin -0.50   D -1
vsup   VDD    0 {vdd}
vsupn  VDDN   0 {vdd}
vclk   CLK_S  0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
vrst   RST_S  0 pwl(0 0 20n 0 20.1n {vdd})
vinp   VINP_S 0 pwl(0 {vcm} 175n {vcm} 175.1n {vcm + 0.25} 275n {vcm + 0.25} 275.1n {vcm + 0.06}
+                   375n {vcm + 0.06} 375.1n {vcm - 0.25})
vinn   VINN_S 0 pwl(0 {vcm} 175n {vcm} 175.1n {vcm - 0.25} 275n {vcm - 0.25} 275.1n {vcm - 0.06}
+                   375n {vcm - 0.06} 375.1n {vcm + 0.25})
vdhi   DHI_S  0 pwl(0 0 225n 0 225.1n {vdd} 325n {vdd} 325.1n 0)
vdlo   DLO_S  0 pwl(0 {vdd} 225n {vdd} 225.1n {vdd} 425n {vdd} 425.1n 0)

.ic v(VOUTP)={vcm} v(VOUTN)={vcm}
* The header's reltol of 1e-4 holds: at 1e-5 the operating point at ss, -40 C
* does not converge.
.options vntol=1n
.save V(VOUTP) V(VOUTN) V(NP1E) V(NMID) V(VREFP) V(VREFN) V(VDD) I(vsup)
.save V(VINP_S) V(VINN_S) V(DHI_S) V(DLO_S)

.control
set num_threads=1
* At ss, -40 C gmin and source stepping can fail (a singular matrix at the
* bootstrap nodes), and the default fallback of 100 ns steps cannot follow
* the switches. The fallback here runs 100 ns in 10 ps steps.
optran 1 1 1 10p 100n 0
* A 100 ps step limit reads the error within 0.4 uV of 20 ps (note 24).
tran 100p 503n

* inputs as sampled, decisions and references in each amplify phase
let vin = v(vinp_s) - v(vinn_s)
let dec = (v(dhi_s) + v(dlo_s)) / v(vdd) - 1
let ref = v(vrefp) - v(vrefn)
meas tran in1 find vin at=145n
meas tran in2 find vin at=245n
meas tran in3 find vin at=345n
meas tran in4 find vin at=445n
meas tran dec1 find dec at=190n
meas tran dec2 find dec at=290n
meas tran dec3 find dec at=390n
meas tran dec4 find dec at=490n
meas tran ref1 find ref at=199.7n
meas tran ref2 find ref at=299.7n
meas tran ref3 find ref at=399.7n
meas tran ref4 find ref at=499.7n

* outputs at the end of each amplify phase, and as the next stage takes
* them, when its top-plate switches open
let out = v(voutp) - v(voutn)
meas tran out1 find out at=199.7n
meas tran out2 find out at=299.7n
meas tran out3 find out at=399.7n
meas tran out4 find out at=499.7n
* the first fall of the next stage's early phase ends its reset at 20 ns
meas tran held1 find out when v(np1e)=v(nmid) fall=3
meas tran held2 find out when v(np1e)=v(nmid) fall=4
meas tran held3 find out when v(np1e)=v(nmid) fall=5
meas tran held4 find out when v(np1e)=v(nmid) fall=6
meas tran supply avg i(vsup) from=100n to=500n

meas tran volts avg v(vdd) from=100n to=500n

* errors against 2 vin - D (VREFP - VREFN), offset removed
let errors = vector(3)
let errors[0] = abs(held2 - held1 - (1.0 - ref2))
let errors[1] = abs(held3 - held1 - 0.24)
let errors[2] = abs(held4 - held1 - (-1.0 + ref4))
let error_uv = 1e6 * vecmax(errors)
let errors[0] = abs(out2 - out1 - (1.0 - ref2))
let errors[1] = abs(out3 - out1 - 0.24)
let errors[2] = abs(out4 - out1 - (-1.0 + ref4))
let error_out_uv = 1e6 * vecmax(errors)
let power_mw = -1e3 * supply * volts
print error_uv error_out_uv power_mw
.endc
