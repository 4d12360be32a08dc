Laboost dcgain: OTA core with bias and CMFB, static amplify phase
* ----------------------------------------------------------------------
* dcgain.sp               Incremental DC gain and headroom of the OTA core
* ----------------------------------------------------------------------
* laboost/dcgain.py runs this deck with a .save card for the vds and vdss of
* one device of each role and the drain current of each finger of the tail
* and PMOS sources, found in the core's netlist, and fits the sweeps that it
* writes to codeN/dcgain.raw. One run steps through the eight trim codes by
* altering the trim sources, so the netlist and models load once.

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

.csparam trim_level={vdd}

.control
set num_threads=1

* vectors for the fits
save v(drv) v(outp) v(outn) v(topn) v(topp) v(vcms)
save v(xcore.xpp) v(xcore.xpn) v(xcore.xnp) v(xcore.xnn)

foreach code 0 1 2 3 4 5 6 7

  * trim sources, as phi2_bench.spice sets them from the parameter code
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter vt0 dc = trim_level * bit0
  alter vt1 dc = trim_level * bit1
  alter vt2 dc = trim_level * bit2

  * coarse sweep over the whole swing
  dc vdrive -0.56 0.56 0.02
  unset appendwrite
  write code$code/dcgain.raw
  set appendwrite
  let vout = v(outp) - v(outn)
  meas dc drive_zero find v(drv) when vout=0
  meas dc drive_high find v(drv) when vout=0.5
  meas dc drive_low find v(drv) when vout=-0.5

  * fine sweeps around zero and +-0.5 V
  * Steps of 0.5 mV of drive give about 1 mV of output, so each fit window
  * of +-10 mV holds some 20 points.
  let zero_from = drive_zero - 0.012
  let zero_to = drive_zero + 0.012
  let high_from = drive_high - 0.012
  let high_to = drive_high + 0.012
  let low_from = drive_low - 0.012
  let low_to = drive_low + 0.012
  set zero_from = "$&zero_from"
  set zero_to = "$&zero_to"
  set high_from = "$&high_from"
  set high_to = "$&high_to"
  set low_from = "$&low_from"
  set low_to = "$&low_to"
  dc vdrive $zero_from $zero_to 0.001
  write code$code/dcgain.raw
  dc vdrive $high_from $high_to 0.001
  write code$code/dcgain.raw
  dc vdrive $low_from $low_to 0.001
  write code$code/dcgain.raw

  * A failed measure keeps its old value, so no vector of this code is left
  * for the next.
  destroy all
end
.endc
