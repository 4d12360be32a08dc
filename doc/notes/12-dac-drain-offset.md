# Booster DAC current offset

The booster bias currents came out 13 to 16 % high (2.29 uA instead of 2 uA at code 0, tt). The DAC
slices work with 0.6 to 0.8 V across them while the 10 uA input diode sits at its gate voltage of about
0.33 V, and at L = 2 um in moderate inversion that drain difference is worth more than 10 % of current.
The PMOS side adds the same error once more through the NMOS finger that feeds its reference diode.

The slice fingers and the PMOS reference feed are now 0.9 um wide against the 1 um input fingers.
The DAC gives 2.06, 6.05 and 9.08 uA (booster_n) and 2.10, 6.26 and 9.38 uA (booster_p) at codes 0, 4
and 7 at tt, with the pins held at 0.7 V and 0.5 V.
