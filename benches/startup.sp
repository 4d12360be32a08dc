Laboost startup: supply ramp from zero with the clock running
* ----------------------------------------------------------------------
* startup.sp              Booster outputs after a supply ramp
* ----------------------------------------------------------------------

.include stage_bench.spice

* ---------------------------------------------------------------- stimulus
* The clock comes through a kit inverter on the ramping supply, so it never
* drives the stage above its own rail.
vsup   VDD    0 pwl(0 0 0.5u {vdd})
vsupn  VDDN   0 {vdd}
vclkin CLKIN  0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
xclkin CLK_S  CLKIN VDD 0 sg13g2_inv_1
vrst   RST_S  0 pwl(0 0 0.6u 0 0.6001u {vdd})
vinp   VINP_S 0 {vcm}
vinn   VINN_S 0 {vcm}
vdhi   DHI_S  0 0
vdlo   DLO_S  0 pwl(0 0 0.5u {vdd})

.save V(VDD) V(xdut.xcore.GPP) V(xdut.xcore.GPN) V(xdut.xcore.GNP) V(xdut.xcore.GNN)

.control
set num_threads=1
* A 1 ns step limit reads the rail margin within 0.1 mV of 100 ps (note 24).
tran 1n 1u

* distance of each booster output from the nearer rail
let dpp = v(xdut.xcore.gpp)
let dpn = v(xdut.xcore.gpn)
let dnp = v(vdd) - v(xdut.xcore.gnp)
let dnn = v(vdd) - v(xdut.xcore.gnn)
let upp = v(vdd) - v(xdut.xcore.gpp)
let upn = v(vdd) - v(xdut.xcore.gpn)
let unp = v(xdut.xcore.gnp)
let unn = v(xdut.xcore.gnn)
meas tran m1 min dpp from=0.9u to=1u
meas tran m2 min dpn from=0.9u to=1u
meas tran m3 min dnp from=0.9u to=1u
meas tran m4 min dnn from=0.9u to=1u
meas tran m5 min upp from=0.9u to=1u
meas tran m6 min upn from=0.9u to=1u
meas tran m7 min unp from=0.9u to=1u
meas tran m8 min unn from=0.9u to=1u
let margins = vector(8)
let margins[0] = m1
let margins[1] = m2
let margins[2] = m3
let margins[3] = m4
let margins[4] = m5
let margins[5] = m6
let margins[6] = m7
let margins[7] = m8
let rail_margin_mv = 1e3 * vecmin(margins)
print rail_margin_mv
.endc
