# Operating point of the trim check run

The trim bench reruns the two leading codes at tighter tolerance and fails
if the pick moves. At reltol 1e-6 the stage's operating point did not
converge (gmin and source stepping failed, then the transient operating
point stopped with a time step too small). The check run keeps reltol at
1e-5 and takes vntol, abstol and chgtol ten times tighter.

The residue deck asked for reltol 1e-5 and its operating point did not converge at ss, -40 C, so it now
keeps the corner header's 1e-4. The residue at tt, code 4 reads 103.59 uV at 1e-5 and 103.15 uV at 1e-4 (two
runs of `make main`, both with a trial booster DAC that note 02 describes), a change of under a tenth of the
margin to the 244 uV row. Note 15 compares the settling time of the trim bench at the two values.
