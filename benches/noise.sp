Laboost noise: output noise of the amplify phase plus sampled kT/C
* ----------------------------------------------------------------------
* noise.sp                Output-referred differential noise estimate
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate:
* .noise of the static amplify phase, added in power to the kT/C that the
* top-plate switches leave on the top plate. laboost/noise.py runs the
* deck once per trim code, adds replicas of the top-plate capacitors and
* sums the noise generators by block.

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

* temperature
btemp  TK    0     v = temper + 273.15

* input capacitance of the OTA core
* A copy of the core with every pin held at the core's own node voltage by
* an ideal source, so its operating point matches and its noise reaches no
* output. Only its inputs carry the differential probe. The copy is of the
* whole core, so that its input wiring counts in either view.
bpinp  PINPB 0     v = v(TOPN)
bpinn  PINNB 0     v = v(TOPP)
vpinp  PINP  PINPB dc 0 ac 1
vpinn  PINN  PINNB dc 0 ac 1 180
bpoutp POUTP 0     v = v(OUTP)
bpoutn POUTN 0     v = v(OUTN)
bpcmfb PCMFB 0     v = v(VCMFB)
bpvbn  PVBN  0     v = v(VBN)
bpvbp  PVBP  0     v = v(VBP)
bpvcp  PVCP  0     v = v(VCP)
bpvcn  PVCN  0     v = v(VCN)
bpibn  PIBN  0     v = v(IBN)
bpibp  PIBP  0     v = v(IBP)
xprobe PINP PINN POUTP POUTN PCMFB PVBN PVBP PVCP PVCN PIBN PIBP VDD 0 ota_core

.control
set num_threads=1

* operating point
op
let temp_k = v(tk)
let cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcms))
print temp_k
print cm_mv

* top-plate capacitances at 1 MHz
* Each probe source drives 1 V, so a capacitance is its current's imaginary
* part over omega. The OTA probe is differential, hence the factor of two.
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cs_ff = 1e15 * abs(imag(i(vprobecs))) / omega
let cf_ff = 1e15 * abs(imag(i(vprobecf))) / omega
let wire_ff = 1e15 * abs(imag(i(vprobewire))) / omega
let input_ff = 1e15 * abs(imag(i(vpinp) - i(vpinn))) / (2 * omega)
print cs_ff cf_ff wire_ff input_ff

* amplify phase, every generator integrated
alter @vdrive[acmag] = 1
noise v(outp, outn) vdrive dec 20 10k 10g 1
setplot noise2
print all
.endc
