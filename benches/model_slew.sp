Laboost model slew: OTA core in the static amplify phase, 1 V output step
* ----------------------------------------------------------------------
* model_slew.sp           OTA slew rate for the Python model
* ----------------------------------------------------------------------
* Run by laboost/model_bench.py at one code. The drive steps from -0.5 to
* +0.5 V at 10 ns, so the output moves by about 1 V with the sampling,
* feedback and next-stage capacitors as its load.
*
* The step is given to the static bench's DC drive by alter in place of a
* PWL source in the bench itself: a PWL drive changed how the DC benches'
* operating point fell back to a transient where it did not converge, and
* gave false first points at ss_cold (note 27).

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

.save v(outp) v(outn)

.control
set num_threads=1
alter @vdrive[pwl] = [ 0 -0.5 10n -0.5 10.1n 0.5 ]
tran 10p 40n 0 20p
let vout = v(outp) - v(outn)
meas tran out_start avg vout from=8n to=10n
meas tran out_end avg vout from=38n to=40n
let low = out_start + 0.2 * (out_end - out_start)
let high = out_start + 0.6 * (out_end - out_start)
set low = "$&low"
set high = "$&high"
meas tran slew_low when vout=$low cross=1 td=10n
meas tran slew_high when vout=$high cross=1 td=10n
let slew_vus = 0.4 * (out_end - out_start) / (slew_high - slew_low) / 1e6
let step_v = out_end - out_start
print slew_vus step_v
.endc
