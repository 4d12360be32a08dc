Laboost trim step: the tester's 100 ns phase, then the 1 V decision flip
* ----------------------------------------------------------------------
* trim_step.sp            One trim code: procedure phase and 1 V step
* ----------------------------------------------------------------------
* Run by laboost/trim.py once per code. The procedure reads the output 30
* and 90 ns after the clock falls at 70 ns. The 1 V step is made at 250 ns
* by flipping the decision from +1 to -1 with the input sampled at zero.
* The run opens with 20 ns of phi2, so that every bootstrap capacitor is
* charged once before its switch closes, and from outputs at VCM.

.include stage_bench.spice

* ---------------------------------------------------------------- stimulus
* cycle        phi1         phi2
* start                     0 to 20
* procedure    20 to 70     70 to 170     vin +0.5   D +1
* step         170 to 220   220 to 320    vin  0     D +1, then -1 at 250
vsup   VDD    0 {vdd}
vsupn  VDDN   0 {vdd}
vclk   CLK_S  0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 170n 0 170.1n {vdd} 220n {vdd} 220.1n 0)
vrst   RST_S  0 {vdd}
vinp   VINP_S 0 pwl(0 {vcm + 0.25} 165n {vcm + 0.25} 165.1n {vcm})
vinn   VINN_S 0 pwl(0 {vcm - 0.25} 165n {vcm - 0.25} 165.1n {vcm})
vdhi   DHI_S  0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vdlo   DLO_S  0 pwl(0 {vdd} 250n {vdd} 250.1n 0)

.ic v(VOUTP)={vcm} v(VOUTN)={vcm}
.options reltol=1e-5 vntol=1n rshunt=1e10
.save V(VOUTP) V(VOUTN)

.control
tran 20p 320n 0 20p
write trim_step.raw v(voutp) v(voutn)
.endc
