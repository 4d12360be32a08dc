Laboost trim step: the tester's 100 ns phase, then the 1 V decision flip
* ----------------------------------------------------------------------
* trim_step.sp            One trim code: procedure phase and 1 V step
* ----------------------------------------------------------------------
* Run by laboost/trim.py once per code. The procedure reads the output 30
* and 90 ns after the clock falls at 170 ns. The 1 V step is made at 350 ns
* by flipping the decision from +1 to -1 with the input sampled at zero.
*
* The step's final value is read 310 to 330 ns after the flip, because the
* settling time moves with a few uV of it. To make room within the run, the
* run starts settled: the operating point sets the outputs to VCM and VCMFB
* to VBREF, and RST_N is released at 1 ns, before the output common mode can
* run off with VCMFB pinned. One warm-up cycle then replaces four.

.include stage_bench.spice

.param stop=680n tmax=100p
.csparam stop={stop} tmax={tmax}

* ---------------------------------------------------------------- stimulus
* cycle        phi1         phi2
* start                     1 to 20
* warm-up      20 to 70     70 to 120     vin  0     D  0
* procedure    120 to 170   170 to 270    vin +0.5   D +1
* step         270 to 320   320 to 680    vin  0     D +1, then -1 at 350
vsup   VDD    0 {vdd}
vsupn  VDDN   0 {vdd}
vclk   CLK_S  0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+                   270n 0 270.1n {vdd} 320n {vdd} 320.1n 0)
vrst   RST_S  0 pwl(0 0 1n 0 1.1n {vdd})
vinp   VINP_S 0 pwl(0 {vcm} 95n {vcm} 95.1n {vcm + 0.25} 265n {vcm + 0.25} 265.1n {vcm})
vinn   VINN_S 0 pwl(0 {vcm} 95n {vcm} 95.1n {vcm - 0.25} 265n {vcm - 0.25} 265.1n {vcm})
vdhi   DHI_S  0 pwl(0 0 145n 0 145.1n {vdd} 350n {vdd} 350.1n 0)
vdlo   DLO_S  0 pwl(0 {vdd} 350n {vdd} 350.1n 0)

.ic v(VOUTP)={vcm} v(VOUTN)={vcm}
.options vntol=1n
.save V(VOUTP) V(VOUTN)

.control
set num_threads=1
* At ss, -40 C gmin and source stepping fail at some codes (a singular matrix
* at the bootstrap nodes), and the default fallback of 100 ns steps cannot
* follow the switches. The fallback here runs 100 ns in 10 ps steps.
optran 1 1 1 10p 100n 0
* A 100 ps step limit reads the settling time within 0.03 ns of 20 ps (note 24).
tran $&tmax $&stop 0 $&tmax
write trim_step.raw v(voutp) v(voutn)
.endc
