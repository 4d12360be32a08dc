# Delays of the logic bench

The kit's Verilog models of the standard cells give every path a delay of
zero, as `(0.0,0.0)` in their specify blocks. Icarus also ignores specify
blocks unless it is called with `-gspecify`. On those models alone every tap
of ctrl is empty, so P2 falls and P1 rises in the same time step, and the
bench's strict order rules fail on a correct design.

The runner `laboost/logic.py` therefore writes an SDF file before each run.
It takes each kit cell that `rtl/ctrl.sv` instantiates from the typical
1.20 V, 25 C Liberty, at 0.1 ns input slew, with 5 fF on inner nets and 65 fF
on the outputs. The bench annotates the file with `$sdf_annotate` and stops if
it is not given one. The cell models round the values to 10 ps.

| cell          | path  | rise ns | fall ns |
|---------------|-------|---------|---------|
| nand2b_1      | A_N Y | 0.098   | 0.113   |
| nand2b_1      | B Y   | 0.068   | 0.081   |
| dlygate4sd3_1 | A X   | 0.401   | 0.418   |
| dlygate4sd2_1 | A X   | 0.217   | 0.243   |
| nand2_1       | A Y   | 0.060   | 0.074   |
| nand2_1       | B Y   | 0.068   | 0.079   |
| nor2_1        | A Y   | 0.091   | 0.065   |
| nor2_1        | B Y   | 0.085   | 0.058   |
| inv_8         | A Y   | 0.064   | 0.062   |
| buf_8         | A X   | 0.120   | 0.124   |

With these delays the bench reads the margins below. They are typical values
only. The corners come from the SPICE runs of the synthesised netlist.

| margin                          | ns   |
|---------------------------------|------|
| P2 fall to P1 rise              | 0.57 |
| P1 fall to P2 rise              | 0.75 |
| P1E fall to P1 fall             | 0.66 |
| CLK rise to P2 fall             | 0.91 |
| select fall to next select rise | 0.22 |

Icarus cannot annotate a cell whose two inputs share one net. It prints
"Unable to match ModPath" and leaves that path at zero delay. The runner
stops on any SDF error or warning, so that such a run gives no figures.

The first run of the bench reported 60 decode failures on a correct design.
Its sampler ran in the same time step as a pin change, after the change but
before the bench had recorded its time, so the old select was judged against
the new code. The samples now fall 3 ps off the 10 ps grid of every stimulus
and cell edge.
