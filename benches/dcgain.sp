Laboost dcgain: OTA core with bias and CMFB, static amplify phase
* ----------------------------------------------------------------------
* dcgain.sp               DC gain and offset of the OTA core
* ----------------------------------------------------------------------

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

.control
dc vdrive -0.56 0.56 0.004
let vout = v(outp) - v(outn)
let vid = v(topn) - v(topp)
let gain = deriv(vout) / deriv(vid)
meas dc gain_zero find gain when vout=0
meas dc gain_high find gain when vout=0.5
meas dc gain_low find gain when vout=-0.5
meas dc offset find vid when vout=0

* gain at swing, the lower side
let gain_zero_db = 20 * log10(abs(gain_zero))
let gain_swing_db = 20 * log10(abs(gain_high))
if abs(gain_low) < abs(gain_high)
  let gain_swing_db = 20 * log10(abs(gain_low))
end
let offset_mv = 1e3 * offset
print gain_zero_db gain_swing_db offset_mv
.endc
