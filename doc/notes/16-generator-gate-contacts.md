# Gate contacts of the Magic device generator

The first drawing of ota_core used the kit's Magic MOS generator with its own gate vias (viagate 100).
KLayout's deck then reported 581 Metal2 spacing errors (M2.b) inside the generated cells. Where the gate
is long, the Metal2 bar over the gate contacts reaches sideways over the source and drain stripes and
ends 0.15 um above their Metal2, against 0.21 um. Narrow fingers also failed the Metal1 spacing and area
rules (M1.b, M1.d). In the 0.15 um finger of XMQ1 in booster_n, the dogbone's diffusion contact sits
0.095 um from the gate contact in Metal1.

The generator is now called with viagate 0. The layout script puts a Metal1 pad of 0.3 by 0.455 um on the
gate contact row and carries it up as a Metal1 riser, past the source straps, to the gate's track. There a
stacked Via1 and Via2 with a Metal2 pad of 0.3 by 0.5 um (the Metal2 minimum area) land on Metal3. A finger
narrower than 0.3 um is drawn without the generator's top contact, and its poly is carried 0.5 um above the
channel to a contact of its own. Source and drain pads of fingers under 0.5 um get extra Metal1 for the
area rule.

Fingers of 1 um and wider get a single Via1 on each stripe (viadrn +1, viasrc -1), at the foot of the drain
stripes and at the head of the source stripes, so that Metal2 does not run the length of the finger beside
the other terminal. Narrower fingers keep the full via column. With these settings `signoff run
signoff/ota_core.toml --only drc,lvs` reports no DRC error and an LVS match.

Note that a PMOS cell from the generator is bounded by its own n-well, 0.31 um outside the diffusion,
while an NMOS cell is bounded by its poly end cap, 0.18 um below the channel. The script offsets its
straps by these amounts.
