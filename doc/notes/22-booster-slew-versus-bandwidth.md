# Booster slew rate at code 0

The output slew rate at code 0 is 21 V/us (booster_p) and 24 V/us (booster_n), against 40 V/us.

A class-A booster slews at SR = w_u / (gm/Id) at its output. With the input pair near gm/Id 11
and f_u between 50 and 90 MHz at code 4, code 0 has f_u near 45 MHz, which gives about 20 V/us.
Raising the tail current at code 0 raises f_u at code 4 above the window, and running the pair in
strong inversion shrinks the f_u span below 2.5:1.

This is open. Meeting 40 V/us at code 0 needs a slew-boosting input stage (adaptive or class-AB
tail) that leaves the small-signal gm unchanged, or an agreed relaxation to code 4 and above,
where both boosters exceed 40 V/us.
