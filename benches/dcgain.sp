Laboost dcgain: OTA core with bias and CMFB, static amplify phase
* ----------------------------------------------------------------------
* dcgain.sp               DC gain and offset of the OTA core
* ----------------------------------------------------------------------

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

.options reltol=1e-6 vntol=1n

.control
* The gains are chords: output change over the change of the OTA's own input
* difference, from zero to +-0.5 V, and over +-50 mV around zero.
dc vdrive -0.56 0.56 0.004
let vout = v(outp) - v(outn)
let vid = v(topn) - v(topp)
meas dc vid_zero find vid when vout=0
meas dc vid_up find vid when vout=0.05
meas dc vid_down find vid when vout=-0.05
meas dc vid_high find vid when vout=0.5
meas dc vid_low find vid when vout=-0.5
let gain_zero = 0.1 / (vid_up - vid_down)
let gain_high = 0.5 / (vid_high - vid_zero)
let gain_low = 0.5 / (vid_zero - vid_low)

* gain at swing, the lower side
let gain_zero_db = 20 * log10(abs(gain_zero))
let gain_swing_db = 20 * log10(abs(gain_high))
if abs(gain_low) < abs(gain_high)
  let gain_swing_db = 20 * log10(abs(gain_low))
end
let offset_mv = 1e3 * vid_zero
print gain_zero_db gain_swing_db offset_mv
.endc
