# Booster DAC current offset

The booster bias currents came out 13 to 16 % high (2.29 uA instead of 2 uA at code 0, tt). The DAC
slices work with 0.6 to 0.8 V across them while the 10 uA input diode sits at its gate voltage of about
0.33 V, and at L = 2 um in moderate inversion that drain difference is worth more than 10 % of current.
The PMOS side adds the same error once more through the NMOS finger that feeds its reference diode.

The slice fingers and the PMOS reference feed are drawn narrower than the 1 um input fingers, in
proportion to the drain difference. The DAC now has a fixed part of 1.2 uA and slices of 0.6, 1.2 and
2.4 uA. The current into each booster's reference (XMB0) at tt, read from the operating point of the
dcgain deck, is 1.29, 3.72 and 5.56 uA (booster_n) and 1.30, 3.85 and 5.77 uA (booster_p) at codes 0, 4
and 7. booster_p mirrors three and booster_n two times this current into every branch.
