Laboost booster slew: ota_core fed by the trim DAC, outputs held at VCM
* ----------------------------------------------------------------------
* booster_slew.sp         Booster slew and settling after a trim code step
* ----------------------------------------------------------------------
* The whole ota_core runs with its outputs held at VCM, so each booster
* regulates its fold node into the main cascode's gate, and the bias cell's
* DAC feeds both boosters. A 0.5 V differential input step steers the whole
* tail from one side to the other and back, so the PMOS cascode gates must
* move, and each is timed from 20 to 80 % of its move, at code 0 (150 and
* 250 ns) and at code 7 (1250 and 1350 ns). The NMOS cascodes carry the sink
* current alone, so their gates barely move, and the bench prints that move
* in place of a slew rate for booster_n.
*
* The trim code steps from 0 to 7 at 500 ns and back at 1600 ns, with the
* input at rest for 600 ns after each edge. Each gate is timed into 1 mV of the
* level that it holds over the last 20 ns before the next change, and its
* drift from 100 ns earlier shows whether it had settled at all.

.param vdd=1.2 vcm=0.6 ibias=10u step=0.25

* ---------------------------------------------------------------- supplies
vsup   VDD   0     {vdd}
vcms   VCMS  0     {vcm}
ibias  VDD   IBIAS {ibias}

* ---------------------------------------------------------------- trim code
* code 0 until 500 ns, 7 until 1600 ns, then 0, edges of 100 ps
vt0    T0    0     pwl(0 0 500n 0 500.1n {vdd} 1600n {vdd} 1600.1n 0)
vt1    T1    0     pwl(0 0 500n 0 500.1n {vdd} 1600n {vdd} 1600.1n 0)
vt2    T2    0     pwl(0 0 500n 0 500.1n {vdd} 1600n {vdd} 1600.1n 0)

* ---------------------------------------------------------------- input steps
vdrv   DRV   0     pwl(0 0 50n 0 50.1n {-step} 150n {-step} 150.1n {step} 250n {step} 250.1n {-step}
+                      350n {-step} 350.1n 0 1150n 0 1150.1n {-step} 1250n {-step} 1250.1n {step}
+                      1350n {step} 1350.1n {-step} 1450n {-step} 1450.1n 0)
einp   SIP   VCMI  DRV   0  0.5
einn   SIN   VCMI  DRV   0  -0.5
rinp   SIP   INP   50
rinn   SIN   INN   50

* ---------------------------------------------------------------- stage
xbias  IBIAS T0 T1 T2 VBN VBP VCP VCN VBREF VCMI IBN IBP VDD 0 bias
xcore  INP INN OUT OUT VBREF VBN VBP VCP VCN IBN IBP VDD 0 ota_core
vout   OUT   VCMS  0

.save v(xcore.gpp) v(xcore.gpn) v(xcore.gnp) v(xcore.gnn)

.control
set num_threads=1
tran 0.1n 2.2u
let failed = 0

* ---------------------------------------------------------------- slew
* Slots of move: 0 to 3 booster_p at code 0, 4 to 7 booster_n at code 0,
* 8 to 15 the same at code 7. Slots of slew: 0 to 3 booster_p at code 0,
* 4 to 7 at code 7, left at 1e9 where a gate moves by less than 50 mV.
let slew = vector(8)
let slew = slew * 0 + 1e9
let move = vector(16)
let number = 0
foreach output xcore.gpp xcore.gpn xcore.gnp xcore.gnn
  let slot = 2 * number
  foreach edge 150n 250n 1250n 1350n
    let start = $edge - 10n
    let settled = $edge + 80n
    let stop = $edge + 100n
    set start = "$&start"
    set settled = "$&settled"
    set stop = "$&stop"
    let first = -1
    let final = -1
    meas tran first avg v($output) from=$start to=$edge
    meas tran final avg v($output) from=$settled to=$stop
    if first < 0 or final < 0
      echo "booster_slew: no level of $output about $edge"
      let failed = failed + 1
    else
      let move[slot] = abs(final - first)
      if number < 2 and abs(final - first) >= 0.05
        let low = first + 0.2 * (final - first)
        let high = first + 0.8 * (final - first)
        set low = "$&low"
        set high = "$&high"
        let tlow = -1
        let thigh = -1
        meas tran tlow when v($output)=$low cross=1 td=$edge
        meas tran thigh when v($output)=$high cross=1 td=$edge
        if tlow < 0 or thigh < tlow
          echo "booster_slew: $output does not pass $low and $high after $edge"
          let failed = failed + 1
        else
          let place = slot
          if slot > 7
            let place = slot - 4
          end
          let slew[place] = 0.6 * abs(final - first) / (thigh - tlow) / 1e6
        end
      end
    end
    let slot = slot + 1
    if slot = 2 * number + 2
      let slot = slot + 6
    end
  end
  let number = number + 1
end
if vecmin(slew[0,3]) > 1e8 or vecmin(slew[4,7]) > 1e8
  echo "booster_slew: no PMOS cascode gate moved by 50 mV"
  let failed = failed + 1
end

* ---------------------------------------------------------------- code step
* Slots 0 to 3 hold the step from code 0 to 7, 4 to 7 the step back.
let settle = vector(8)
let glitch = vector(8)
let drift = vector(8)
let number = 0
foreach output xcore.gpp xcore.gpn xcore.gnp xcore.gnn
  let slot = number
  foreach edge 500n 1600n
    let early = $edge + 480n
    let late = $edge + 500n
    let rest = $edge + 580n
    let until = $edge + 600n
    set early = "$&early"
    set late = "$&late"
    set rest = "$&rest"
    set until = "$&until"
    let final = -1
    let before = -1
    meas tran final avg v($output) from=$rest to=$until
    meas tran before avg v($output) from=$early to=$late
    let distance = abs(v($output) - final)
    let peak = -1
    meas tran peak max distance from=$edge to=$until
    if peak < 0 or before < 0 or final < 0
      echo "booster_slew: no level of $output after $edge"
      let failed = failed + 1
    else
      let glitch[slot] = peak
      let drift[slot] = abs(final - before)
      if peak >= 1e-3
        let last = -1
        meas tran last when distance=1e-3 cross=last from=$edge to=$until
        if last < 0
          echo "booster_slew: $output does not settle after $edge"
          let failed = failed + 1
        else
          let settle[slot] = last - $edge
        end
      end
    end
    let slot = slot + 4
  end
  let number = number + 1
end

if failed > 0
  echo "booster_slew: $&failed measures did not run"
  quit 1
end
let slew_p_vus = vecmin(slew[0,3])
let slew_p_code7_vus = vecmin(slew[4,7])
let move_p_mv = 1e3 * vecmax(move[0,3])
let move_n_mv = 1e3 * vecmax(move[4,7])
if vecmax(move[8,11]) > move_p_mv / 1e3
  let move_p_mv = 1e3 * vecmax(move[8,11])
end
if vecmax(move[12,15]) > move_n_mv / 1e3
  let move_n_mv = 1e3 * vecmax(move[12,15])
end
let settle_up_ns = 1e9 * vecmax(settle[0,3])
let settle_down_ns = 1e9 * vecmax(settle[4,7])
let glitch_up_mv = 1e3 * vecmax(glitch[0,3])
let glitch_down_mv = 1e3 * vecmax(glitch[4,7])
let drift_up_mv = 1e3 * vecmax(drift[0,3])
let drift_down_mv = 1e3 * vecmax(drift[4,7])
print slew_p_vus slew_p_code7_vus move_p_mv move_n_mv
print settle_up_ns settle_down_ns glitch_up_mv glitch_down_mv drift_up_mv drift_down_mv
.endc
