# A state with no current in booster_p

With the pin reference as a plain diode and the PMOS reference fed through a cascode at VBNC (XMR1), booster_p
has a second operating point in which no current flows: VBNC stays near ground, XMR1 is off, VBP sits near
VDD, and XMC0, which would raise VBNC, is off with it. At ss, 1.14 V, -40 C the static amplify phase settled
there: gmin and source stepping failed, and the fallback gave VBNC 0.141 V, VBP 1.041 V, XPP 1.147 V (above
VDD) and 0.895 mA of supply against about 1.43 mA. The start-up of that version (an NMOS from VBP to VBNC with
its gate on the pin) needs the pin more than a threshold above VBNC, but the pin sits only 0.31 V above ground
at -40 C.

Fix: a weak inverter senses VBNC (XMSP, 0.15/10 um, and XMSN) and drives a pull-down on VBP (XMSU). While
VBNC is low the pull-down turns the PMOS sources on until VBNC is up, and in operation SU sits at ground and
the inverter draws under 0.5 uA. The operating point then converges at ss_cold without the fallback, with
VBNC 0.80 V and the supply at 1.43 mA (code 0) and 1.54 mA (code 7), read from the operating point of the
static amplify phase at ss_cold. booster_n has no such loop: its cascode gates come from the pin through
plain mirrors.
