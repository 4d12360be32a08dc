# Operating point of the trim check run

The trim bench reruns the two leading codes at tighter tolerance and fails
if the pick moves. At reltol 1e-6 the stage's operating point did not
converge (gmin and source stepping failed, then the transient operating
point stopped with a time step too small). The check run keeps reltol at
1e-5 and takes vntol, abstol and chgtol ten times tighter.
