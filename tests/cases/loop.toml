# ----------------------------------------------------------------------
# loop.toml               Cases for the loop bench's figures over codes
# ----------------------------------------------------------------------
# Each code's run is written as the lines of its ngspice log at test time.
# A loop is [phase margin in deg, unity-gain frequency in MHz, loop gain at
# 10 kHz in dB]. The figures under [expected] were worked out by hand from
# the codes.

[[code]]
cm_mv         = -0.5
margins       = {xm2 = 650.0, xm3 = 649.0, xm4 = 19.0, xm5 = 18.5, xm6 = 259.0, xm7 = 258.0, xm8 = 291.0, xm9 = 292.0, xm10 = 4.0, xm11 = 5.0}
pm            = [95.0, 100.0, 102.0]
cm_pm         = [116.0, 18.0, 48.0]
boost_p_pm    = [81.0, 30.0, 44.5]
boost_n_pm    = [79.0, 40.0, 41.0]
boost_p_cm_pm = [80.0, 6.5, 52.0]
boost_n_cm_pm = [72.0, 8.0, 50.0]

[[code]]
cm_mv         = 2.5
margins       = {xm2 = 640.0, xm3 = 641.0, xm4 = 17.0, xm5 = 17.5, xm6 = 250.0, xm7 = 251.0, xm8 = 280.0, xm9 = 281.0, xm10 = -0.4, xm11 = 0.2}
pm            = [90.0, 80.0, 101.5]
cm_pm         = [105.0, 21.0, 47.0]
boost_p_pm    = [77.0, 60.0, 39.5]
boost_n_pm    = [61.0, 100.0, 43.0]
boost_p_cm_pm = [78.0, 11.0, 51.0]
boost_n_cm_pm = [67.0, 17.0, 49.5]

[[code]]
cm_mv         = -1.8
margins       = {xm2 = 630.0, xm3 = 631.0, xm4 = 12.0, xm5 = 16.0, xm6 = 240.0, xm7 = 241.0, xm8 = 270.0, xm9 = 271.0, xm10 = 1.0, xm11 = 1.5}
pm            = [87.5, 50.0, 101.8]
cm_pm         = [102.0, 23.0, 47.5]
boost_p_pm    = [78.0, 40.0, 42.0]
boost_n_pm    = [74.0, 60.0, 40.5]
boost_p_cm_pm = [79.0, 12.8, 51.5]
boost_n_cm_pm = [65.5, 21.7, 49.0]

[expected]
pm_deg          = 87.5
cm_pm_deg       = 102.0
boost_pm_deg    = 61.0
boost_cm_pm_deg = 65.5
gbw_mhz         = 50.0
ratio_p_min     = 0.3
ratio_p_max     = 0.8
ratio_n_min     = 0.4
ratio_n_max     = 1.25
cm_abs_mv       = 2.5
margin_mv       = -0.4
sat_xm4_mv      = 12.0
sat_xm11_mv     = 0.2

# lowest loop gain at 10 kHz of both boosting loops, booster_p at code 1
[expected_boosters]
boost_gain_min_db = 39.5
