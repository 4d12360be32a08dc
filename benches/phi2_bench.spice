* ----------------------------------------------------------------------
* phi2_bench.spice        Static amplify phase around the OTA core
* ----------------------------------------------------------------------
* The deck that includes this file places the core between the network's
* nodes TOPN TOPP OUTP OUTN VCMFB and the bias outputs. The core itself
* comes from the netlist that signoff hands over, schematic or extracted.
* The switches are left out: in a static phi2 the bootstrap nodes have no
* DC level. Their loads (about 300 fF an output and 40 fF a top plate, from
* the model bench) are left out too, so the loop here is some 8 % faster
* than in the stage, and the main loop's phase margin here is the lower one.
*
* Each capacitor of the network gets a noiseless 100 Mohm in parallel, in
* series with a source at the voltage that the settled loop leaves on that
* capacitor (read from the same operating point). VCMFB gets
* one 0.5 Mohm instead, to a source that senses the output common mode
* without loading the outputs: the refresh capacitors of 150 fF at 10 MHz
* act as about 0.33 Mohm for the pair, and 100 Mohm would let the 0.16 nA
* that leaks into VCMFB at 105 C move the output common mode by 8 mV.

.param vdd=1.2 vcm=0.6 ibias=10u code=4

* supplies and references
vsup   VDD   0     {vdd}
vcms   VCMS  0     {vcm}
ibias  VDD   IBIAS {ibias}
vt0    T0    0     {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1    T1    0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2    T2    0     {vdd * floor(code / 4)}

* bias and common-mode feedback
xbias  IBIAS T0 T1 T2 VBN VBP VCP VCN VBREF VCMI IBN IBP VDD 0 bias
xcmfb  OUTP OUTN VCMS VBREF VCMFB P1 P1B P2 P2B VDD VDD 0 cmfb
vp1    P1    0     0
vp1b   P1B   0     {vdd}
vp2    P2    0     {vdd}
vp2b   P2B   0     0

* sampling and feedback capacitors
xcsp   TOPP  BSP   cap_cmim w=36.5u l=36.5u
xcfp   TOPP  OUTP  cap_cmim w=36.5u l=36.5u
xcsn   TOPN  BSN   cap_cmim w=36.5u l=36.5u
xcfn   TOPN  OUTN  cap_cmim w=36.5u l=36.5u
xwtopp TOPP  0     cparasitic C=25f
xwtopn TOPN  0     cparasitic C=25f

* next stage
xlp    OUTP  0     cap_cmim w=36.5u l=36.5u
xln    OUTN  0     cap_cmim w=36.5u l=36.5u

* capacitor fixtures
rfsp   TOPP  qsp   100meg noisy=0
bqsp   qsp   BSP   v = v(VCMI) - v(VCMS)
rffp   TOPP  qfp   100meg noisy=0
bqfp   qfp   OUTP  v = v(VCMI) - v(VCMS)
rfsn   TOPN  qsn   100meg noisy=0
bqsn   qsn   BSN   v = v(VCMI) - v(VCMS)
rffn   TOPN  qfn   100meg noisy=0
bqfn   qfn   OUTN  v = v(VCMI) - v(VCMS)
rfc    VCMFB qc    0.5meg noisy=0
bqc    qc    0     v = (v(OUTP) + v(OUTN)) / 2 + v(VBREF) - v(VCMS)

* differential drive of the sampling capacitors, 50 ohm
vdrive DRV   0     0
edrvp  DP    VCMS  DRV 0 -0.5
edrvn  DN    VCMS  DRV 0 0.5
rdrvp  DP    BSP   50 noisy=0
rdrvn  DN    BSN   50 noisy=0
