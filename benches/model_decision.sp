Laboost model decision: ctrl and reference switches after a decision flip
* ----------------------------------------------------------------------
* model_decision.sp       Decision delay for the Python model
* ----------------------------------------------------------------------
* The ctrl cell drives the six reference switches and the two sampling
* switches of the sampling capacitors' bottom plates, as in the stage. The
* clock falls at 2 ns, so the amplify phase holds D = +1 from the start, and
* both decision pins fall at 10 ns, as the trim step bench flips D to -1.
*
* Each top plate sees Cf into a next-stage capacitor and its wire, so the
* bottom plate moves against about the series load that it has in the stage.
* The delay is the time of the equivalent ideal step: the integral, from the
* start of the pins' edge, of the bottom plates' remaining fraction of the
* move.

.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.csparam vrefp={vrefp} vrefn={vrefn}

* ---------------------------------------------------------------- sources, 50 ohm
vsup   VDD     0      {vdd}
vrp    VREFP_S 0      {vrefp}
vrn    VREFN_S 0      {vrefn}
vcms   VCM_S   0      {vcm}
rrp    VREFP_S VREFP  50
rrn    VREFN_S VREFN  50
rcm    VCM_S   VCM    50
vclk   CLK_S   0      pwl(0 {vdd} 2n {vdd} 2.1n 0)
vdhi   DHI_S   0      pwl(0 {vdd} 10n {vdd} 10.1n 0)
vdlo   DLO_S   0      pwl(0 {vdd} 10n {vdd} 10.1n 0)
rclk   CLK_S   CLK    50
rdhi   DHI_S   DEC_HI 50
rdlo   DLO_S   DEC_LO 50

* ---------------------------------------------------------------- control
xctrl  CLK VDD DEC_HI DEC_LO P1 P1B P1E P1EB P2 P2B SELP SELPB SELZ SELZB SELN SELNB VDD 0 ctrl

* ---------------------------------------------------------------- P side
xsinp  VCM   BSP   P1   P1B   VDD 0 bootswitch
xrpp   VREFP BSP   SELP SELPB VDD 0 bootswitch
xrzp   VCM   BSP   SELZ SELZB VDD 0 bootswitch
xrnp   VREFN BSP   SELN SELNB VDD 0 bootswitch
xcsp   TOPP  BSP   cap_cmim w=36.5u l=36.5u
xcfp   TOPP  OUTP  cap_cmim w=36.5u l=36.5u
xlp    OUTP  0     cap_cmim w=36.5u l=36.5u
xwbsp  BSP   0     cparasitic C=30f
xwtopp TOPP  0     cparasitic C=25f
rtopp  TOPP  VCM   100meg
routp  OUTP  VCM   100meg

* ---------------------------------------------------------------- N side
xsinn  VCM   BSN   P1   P1B   VDD 0 bootswitch
xrpn   VREFN BSN   SELP SELPB VDD 0 bootswitch
xrzn   VCM   BSN   SELZ SELZB VDD 0 bootswitch
xrnn   VREFP BSN   SELN SELNB VDD 0 bootswitch
xcsn   TOPN  BSN   cap_cmim w=36.5u l=36.5u
xcfn   TOPN  OUTN  cap_cmim w=36.5u l=36.5u
xln    OUTN  0     cap_cmim w=36.5u l=36.5u
xwbsn  BSN   0     cparasitic C=30f
xwtopn TOPN  0     cparasitic C=25f
rtopn  TOPN  VCM   100meg
routn  OUTN  VCM   100meg

* Every node gets 10 Gohm to ground. Without it the operating point of the
* kit's logic cells does not converge at ss_cold.
.options rshunt=1e10
.save v(bsp) v(bsn)

.control
set num_threads=1
tran 10p 16n 0 20p
let bottom = v(bsp) - v(bsn)
meas tran bottom_from avg bottom from=8n to=10n
meas tran bottom_to avg bottom from=15n to=16n
* The move is counted towards the full reference step, so a switch that
* does not reach its reference within the window reads as a long delay.
let target = bottom_from - 2 * (vrefp - vrefn)
let remaining = (bottom - target) / (bottom_from - target)
meas tran delay_s integ remaining from=10n to=16n
let decision_delay_ns = 1e9 * delay_s
let bottom_step_v = bottom_to - bottom_from
print decision_delay_ns bottom_step_v
.endc
