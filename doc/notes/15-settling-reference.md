# Final value of the trim bench's 1 V step

The trim bench took the final value of the 1 V step as the mean over
719 to 720 ns, 70 ns after the decision flip, at the end of the run. The
0.01 % band is 100 uV wide, and 70 ns after the flip the output still moves
by a few uV, so the settling time followed that small error of the final
value. In the run of the reworked bench at ss_hot (`signoff sim -j 2
--corner ss_hot signoff/laboost.toml trim`), the final value read 310 to
330 ns after the flip lies 4.0 uV (code 7) to 27.9 uV (code 0) below the
value read 69 to 70 ns after it. On the same waveforms the early reading
gives 29.07 ns instead of 28.83 ns at code 7, and 44.83 ns instead of
42.45 ns at code 0.

The final value is now read 310 to 330 ns after the flip, and the run is
40 ns shorter than before. To make room, the bench releases RST_N at 1 ns,
right after the operating point has set the outputs to VCM and VCMFB to
VBREF, so the output common mode cannot run off while VCMFB is pinned, and
one warm-up cycle takes the place of four. The procedure phase follows at
120 ns, and the decision flips at 350 ns and is held until the run ends at
680 ns. The output must stay in the band from its crossing to the end of the
run. In a run of the deck alone at ss_cold and code 7, the corner that needed
the four cycles (note 08), the output common mode stayed within 0.562 to 0.572 V (VCM
0.570 V) throughout, the procedure difference was 2.0 uV and the step settled
in 25.09 ns. The bench also prints the distance from the final value 35 and
45 ns after the flip (err35_uv, err45_uv), so that a tail lingering at the
band's edge shows.

The figure was checked against a tighter tolerance at ss_hot, code 7, the
code that the procedure picks there. The normal run is the code's run within
the trim command above. The tight run is the same deck with `.options
reltol=1e-5` after the corner header, run alone with ngspice. Note that the
header's `reltol=1e-4` comes after the deck's own options and wins, so every
trim run has used reltol 1e-4, although the deck used to ask for 1e-5. The
two runs compare as follows.

| run    | reltol | time points | settle_ns | err35_uv | err45_uv |
|--------|--------|-------------|-----------|----------|----------|
| normal | 1e-4   | 34499       | 28.827    | 38.4     | 5.7      |
| tight  | 1e-5   | 36455       | 28.816    | 38.3     | 5.6      |

The settling time moves by 0.011 ns, against a margin of 16.2 ns to the
45 ns limit.
