Laboost trim step: the tester's 100 ns phase, then the 1 V decision flip
* ----------------------------------------------------------------------
* trim_step.sp            One trim code: procedure phase and 1 V step
* ----------------------------------------------------------------------
* Run by laboost/trim.py once per code. The procedure reads the output 30
* and 90 ns after the clock falls at 150 ns. The 1 V step is made at 350 ns
* by flipping the decision from +1 to -1 with the input sampled at zero.

.include stage_bench.spice

* ---------------------------------------------------------------- stimulus
* cycle        phi1         phi2
* warm-up      0 to 50      50 to 100     vin  0     D  0
* procedure    100 to 150   150 to 250    vin +0.5   D +1
* step         250 to 300   300 to 430    vin  0     D +1, then -1 at 350
vsup   VDD    0 {vdd}
vsupn  VDDN   0 {vdd}
vclk   CLK_S  0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0
+                   250n 0 250.1n {vdd} 300n {vdd} 300.1n 0)
vrst   RST_S  0 pwl(0 0 20n 0 20.1n {vdd})
vinp   VINP_S 0 pwl(0 {vcm} 75n {vcm} 75.1n {vcm + 0.25} 245n {vcm + 0.25} 245.1n {vcm})
vinn   VINN_S 0 pwl(0 {vcm} 75n {vcm} 75.1n {vcm - 0.25} 245n {vcm - 0.25} 245.1n {vcm})
vdhi   DHI_S  0 pwl(0 0 125n 0 125.1n {vdd} 350n {vdd} 350.1n 0)
vdlo   DLO_S  0 pwl(0 {vdd} 350n {vdd} 350.1n 0)

.options reltol=1e-5 vntol=1n
.save V(VOUTP) V(VOUTN)

.control
tran 20p 430n 0 20p
write trim_step.raw v(voutp) v(voutn)
.endc
