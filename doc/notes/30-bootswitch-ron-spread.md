# Bootswitch R_on spread at ss_cold

The first bootswitch had a 24 um NMOS, a 12 um PMOS and a 384 fF bootstrap
capacitor. At ss_cold (1.14 V, -40 C) its R_on rose from 37.8 to 44.4 ohm over
0.27 to 0.87 V, a spread of 6.6 ohm against the 7 ohm limit.

The cause is body effect. The lifted gate holds Vgs near VDD, but the NMOS
threshold still rises with V(A) because its bulk sits at VSS, and the PMOS
conducts too weakly at ss_cold to cancel it.

The spread scales with R_on, so the switch was widened to 32 um (PMOS 16 um)
and the capacitor to 486 fF to keep 90 % of VDD on the gate. The sweep now
gives 31.4 ohm and a 4.4 ohm spread at ss_cold.
