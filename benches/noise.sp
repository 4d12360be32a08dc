Laboost noise: output noise of the amplify phase plus sampled kT/C
* ----------------------------------------------------------------------
* noise.sp                Output-referred differential noise estimate
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate:
* .noise of the static amplify phase, added in power to the kT/C that the
* top-plate switches leave on Cs + Cf, carried to the output by (Cs+Cf)/Cf.

.include phi2_bench.spice
xcore  TOPN TOPP OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD 0 ota_core

* temperature and a replica of Cs for the kT/C term
btemp  TK    0     v = temper + 273.15
vcap   CAPT  0     dc 0 ac 1
xcap   CAPT  0     cap_cmim w=36.5u l=36.5u

.control
op
let kelvin = v(tk)
ac lin 1 100meg 100meg
let farads = abs(imag(i(vcap))) / (2 * pi * 100e6)
alter @vdrive[acmag] = 1
noise v(outp, outn) vdrive dec 20 10k 10g
setplot noise2
let amplify = onoise_total
let sampled = 2 * 1.380649e-23 * op1.kelvin * (2 * ac1.farads) / ac1.farads^2
let out_uv = 1e6 * sqrt(amplify^2 + sampled)
let amplify_uv = 1e6 * amplify
let sampled_uv = 1e6 * sqrt(sampled)
print out_uv amplify_uv sampled_uv
.endc
