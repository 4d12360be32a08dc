Laboost trim step: the tester's 100 ns phase, then the 1 V decision flip
* ----------------------------------------------------------------------
* trim_step.sp            One trim code: procedure phase and 1 V step
* ----------------------------------------------------------------------
* Run by laboost/trim.py once per code. The procedure reads the output 30
* and 90 ns after the clock falls at 470 ns. The 1 V step is made at 650 ns
* by flipping the decision from +1 to -1 with the input sampled at zero.
* The run opens with 20 ns of phi2, so that every bootstrap capacitor is
* charged once before its switch closes, and from outputs at VCM, with the
* CMFB node held at its reference by RST_N low. Four cycles at the clock
* rate follow, as a tester runs after power-up, because the CMFB halves its
* start-up error of the output common mode each cycle.

.include stage_bench.spice

* ---------------------------------------------------------------- stimulus
* cycle        phi1         phi2
* start                     0 to 20
* warm-up      20 to 70     70 to 120     vin  0     D  0, four cycles
* procedure    420 to 470   470 to 570    vin +0.5   D +1
* step         570 to 620   620 to 720    vin  0     D +1, then -1 at 650
vsup   VDD    0 {vdd}
vsupn  VDDN   0 {vdd}
vclk   CLK_S  0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+                   220n 0 220.1n {vdd} 270n {vdd} 270.1n 0 320n 0 320.1n {vdd} 370n {vdd} 370.1n 0
+                   420n 0 420.1n {vdd} 470n {vdd} 470.1n 0 570n 0 570.1n {vdd} 620n {vdd} 620.1n 0)
vrst   RST_S  0 pwl(0 0 20n 0 20.1n {vdd})
vinp   VINP_S 0 pwl(0 {vcm} 395n {vcm} 395.1n {vcm + 0.25} 565n {vcm + 0.25} 565.1n {vcm})
vinn   VINN_S 0 pwl(0 {vcm} 395n {vcm} 395.1n {vcm - 0.25} 565n {vcm - 0.25} 565.1n {vcm})
vdhi   DHI_S  0 pwl(0 0 445n 0 445.1n {vdd} 650n {vdd} 650.1n 0)
vdlo   DLO_S  0 pwl(0 {vdd} 650n {vdd} 650.1n 0)

.ic v(VOUTP)={vcm} v(VOUTN)={vcm}
.options reltol=1e-5 vntol=1n
.save V(VOUTP) V(VOUTN)

.control
tran 20p 720n 0 20p
write trim_step.raw v(voutp) v(voutn)
.endc
