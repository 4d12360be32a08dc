# Wiring capacitance of the drawn core

## 1. Floorplan

The core is drawn as five blocks side by side. From left to right they are the bias column of booster_p, its
signal column, the OTA, the signal column of booster_n and its bias column. Each signal column stands beside
the OTA rows that it serves. The output rows of booster_p face the PMOS cascodes, and the fold and output rows
of booster_n face the sinks and NMOS cascodes. The OTA keeps its seven rows and its common-centroid and
interdigitated units with dummies.

Every row carries its body tap at the foot, then the drain tracks, the devices, the source tracks and the
gate tracks. Drains are strapped down and sources up, each from a single Via1 at the foot or head of its
stripe, so no two straps of a unit run side by side. A Metal3 track spans only from its first to its last pin
and, where needed, to its net's spine. A Metal4 spine joins the tracks of a net inside one block and spans
only those rows. A net that leaves its block crosses to the next block on Metal5. The supplies take the outer
tracks of a band, and the high-impedance nets (fold nodes, sink nodes, booster outputs and booster fold nodes)
take the inner tracks, 1.0 um from their neighbours.

The layout (doc/layout.png, drawn by `make layout-plot`) has no DRC error, matches its schematic and is
extracted (`signoff run signoff/ota_core.toml --only drc,lvs,pex`). Its area is 55,514 um2 (333.7 by
166.4 um). `make rules` finds no violation, and the farthest N+ area lies 15.4 um from a substrate tie.

## 2. Cause

The previous drawing was a single column of 22 rows with a bounding box of 146.5 by 350.8 um. Every Metal3
track ran from a Metal4 spine left of all rows to the last pin of its row, and every spine ran past rows that
did not use its net. Each finger carried a full column of Via1 with Metal2 along its whole width beside the
other terminal, and its strap crossed the body tap to reach its track.

## 3. Capacitance

The table below gives the capacitance of each net, summed over every C line of build/extracted/ota_core.spice
that touches it (`make layout && signoff extract signoff/ota_core.toml ota_core`). The first two columns use
the same cells, with booster_p at three times its pin current. The second is an earlier arrangement of the
present floorplan, in which the tail device of booster_p sat in its input row. The third is the present layout
with booster_p at six times its pin current, whose devices are twice as wide. The device floor is what the
generated devices carry on their own at the present sizes. It was found by extracting each unit of the layout
alone with the same generator settings and adding up the capacitance between its terminals, well and
substrate per net.

| net | previous (fF) | new (fF) | new, booster_p x6 (fF) | device floor (fF) | aim (fF) |
|---|---|---|---|---|---|
| xpp, xpn | 324, 305 | 135, 128 | 136, 129 | 93 | 120 |
| OUTP, OUTN | 202, 189 | 93, 83 | 93, 83 | 64 | 90 |
| xota_tail | 176 | 77 | 77 | 50 | 60 |
| xnp, xnn | 166, 159 | 64, 57 | 64, 57 | 32 | 70 |
| xbp_foldp, xbp_foldn | 97, 85 | 24, 25 | 32, 32 | 13 | 20 |
| xbn_foldp, xbn_foldn | 98, 87 | 29, 30 | 29, 30 | 6 | 20 |
| gpp, gpn | 86, 90 | 52, 49 | 56, 55 | 28 | 40 |
| gnp, gnn | 111, 98 | 49, 46 | 49, 47 | 20 | 40 |
| xbp_vbp, xbp_vbpc, xbp_vbnc | 138, 66, 101 | 91, 29, 47 | 128, 32, 61 | 93, 14, 35 | 30 |
| xbp_tail, xbp_cmc | 44, 65 | 19, 20 | 25, 21 | 13, 6 | 30 |
| xbn_vbn, xbn_vbpc, xbn_vbnc | 110, 124, 72 | 70, 68, 35 | 70, 68, 35 | 36, 41, 10 | 30 |
| xbn_tail, xbn_cmc | 74, 61 | 34, 19 | 34, 19 | 17, 5 | 30 |

The wiring part, the total less the device floor, now lies between 12 and 44 fF on every net listed. The
aims are met on the sink nodes, on OUTN and on the tail and CMC nodes of the boosters except xbn_tail. OUTP
misses by 3 fF, the fold nodes by 9 and 16 fF and xota_tail by 17 fF, whose devices alone carry 50 fF of
its aim of 60 fF. The booster fold nodes and outputs miss by 7 to 16 fF, and xbp_vbpc and xbn_vbnc by 2 and 5 fF.
The gates of the long-channel fold and reference devices in the boosters (xbp_vbp, xbp_vbnc, xbn_vbn,
xbn_vbpc) carry 35 fF or more on their own, mostly poly over the well, so their aim cannot be met by wiring.

## 4. Loop and noise

Both benches were run on the extracted core at tt (`signoff sim -j 2 --out DIR --corner tt
signoff/laboost.toml noise`, then `loop`). The table below gives the figures for the three states of section 3.

| figure | previous | new | new, booster_p x6 |
|---|---|---|---|
| out_uv at 105 C, worst code (limit 200) | 192.74 | 193.59 | 192.03 |
| out_uv at 27 C, worst code | 172.14 | 171.97 | 171.10 |
| booster_p share at 105 C (%) | 15.5 | 16.7 | 12.8 |
| booster_n share at 105 C (%) | 6.1 | 7.5 | 7.5 |
| ratio_n_min | 0.353 | 0.464 | 0.411 |
| ratio_p_min | 0.698 | 0.791 | 1.432 |
| boost_pm (deg) | 60.7 | 67.3 | 57.2 |
| gbw_mhz | 87.1 | 89.1 | 100.8 |

With the same cells the lighter load raised the unity-gain frequency of booster_n by about a third
(ratio_n_min) and improved boost_pm by 6.6 degrees. The output noise at 105 C did not fall. The share of
both boosters rose slightly, and the total moved by under 1 uV.
