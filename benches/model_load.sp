Laboost model load: switch and wire loads of the amplify phase
* ----------------------------------------------------------------------
* model_load.sp           Stage loads missing from the static phi2 bench
* ----------------------------------------------------------------------
* The static amplify-phase bench has the capacitors and the core but none
* of the stage's switches and no wire load on the outputs or the feedback
* capacitors' bottom plates. Here those parts sit on the outputs and top
* plates in their amplify-phase states, without the capacitors themselves:
* the feedback switch, the next stage's bottom-plate switch, the input
* switch of the feedback capacitor, the reset gate and the top-plate switch.
* The bootstrapped switches are lifted at 5 ns. From 20 to 30 ns the outputs
* and the top plates ramp apart by 0.1 V differential, and each load is the
* mean current over the ramp's middle over the ramp's rate, per side.

.param vdd=1.2 vcm=0.6

* ---------------------------------------------------------------- sources
vsup   VDD   0     {vdd}
vcms   VCM   0     {vcm}
von    ON    0     pwl(0 0 5n 0 5.1n {vdd})
voff   OFF   0     pwl(0 {vdd} 5n {vdd} 5.1n 0)
voutp  VOUTP 0     pwl(0 {vcm} 20n {vcm} 30n {vcm + 0.05})
voutn  VOUTN 0     pwl(0 {vcm} 20n {vcm} 30n {vcm - 0.05})
vtopp  TOPP  0     pwl(0 {vcm} 20n {vcm} 30n {vcm + 0.05})
vtopn  TOPN  0     pwl(0 {vcm} 20n {vcm} 30n {vcm - 0.05})

* ---------------------------------------------------------------- outputs
xfbp   VOUTP BFP   ON   OFF   VDD 0 bootswitch
xfinp  VCM   BFP   OFF  ON    VDD 0 bootswitch
xfbn   VOUTN BFN   ON   OFF   VDD 0 bootswitch
xfinn  VCM   BFN   OFF  ON    VDD 0 bootswitch
xwbfp  BFP   0     cparasitic C=30f
xwbfn  BFN   0     cparasitic C=30f
xwop   VOUTP 0     cparasitic C=40f
xwon   VOUTN 0     cparasitic C=40f
xrst   VOUTP VOUTN OFF  ON    VDD 0 tgate

* next stage's bottom-plate switches
* Its top plates are held at VCM, so their own loads stay off the outputs.
xswbp  VOUTP LBOTP ON   OFF   VDD 0 bootswitch
xswbn  VOUTN LBOTN ON   OFF   VDD 0 bootswitch

* ---------------------------------------------------------------- top plates
xtopp  VCM   TOPP  OFF  ON    VDD 0 bootswitch
xtopn  VCM   TOPN  OFF  ON    VDD 0 bootswitch

.save i(voutp) i(voutn) i(vtopp) i(vtopn)

.control
set num_threads=1
tran 20p 30n 0 50p
meas tran out_p avg i(voutp) from=22n to=28n
meas tran out_n avg i(voutn) from=22n to=28n
meas tran top_p avg i(vtopp) from=22n to=28n
meas tran top_n avg i(vtopn) from=22n to=28n
let rate = 0.05 / 10n
let out_load_ff = -1e15 * (out_p - out_n) / (2 * rate)
let top_load_ff = -1e15 * (top_p - top_n) / (2 * rate)
print out_load_ff top_load_ff
.endc
