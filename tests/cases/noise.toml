# ----------------------------------------------------------------------
# noise.toml              Cases for the noise bench's log reader
# ----------------------------------------------------------------------
# Each run is written as an ngspice log at test time. Generators are
# [block, device, generator, V rms]. Every device also gets its own total
# line, written wrong on purpose: the total that ngspice 45 prints for an
# OSDI device does not match its generators, so the reader must sum
# generators and skip totals.
# sampled_uv is 1e6 sqrt(2 k T (Cs + Cf + wire + input) / Cf^2), worked out
# once by hand.

# hot, the OTA dominates
[[run]]
name       = "hot"
temp_k     = 378.15
cm_mv      = -1.5
cs_ff      = 2000.0
cf_ff      = 2000.0
wire_ff    = 25.0
input_ff   = 145.0
sampled_uv = 104.3342
margins    = {xm2 = 545.0, xm3 = 544.0, xm4 = 13.0, xm5 = 14.0, xm6 = 207.0, xm7 = 208.0, xm8 = 219.0, xm9 = 220.0, xm10 = 3.0, xm11 = 2.5}
least      = "xm11"
generators = [
    ["ota",       "n.xcore.xota.xm2.nsg13_lv_nmos",   "flicker",  0.0],
    ["ota",       "n.xcore.xota.xm2.nsg13_lv_nmos",   "flicker",  12.0e-6],
    ["ota",       "n.xcore.xota.xm2.nsg13_lv_nmos",   "idid",     60.0e-6],
    ["ota",       "n.xcore.xota.xm2.nsg13_lv_nmos",   "igig",     3.0e-6],
    ["ota",       "n.xcore.xota.xm10.nsg13_lv_nmos",  "idid",     50.0e-6],
    ["ota",       "n.xcore.xota.xm1.nsg13_lv_nmos",   "idid",     1.0e-9],
    ["booster_p", "n.xcore.xbp.xm1.nsg13_lv_nmos",    "idid",     70.0e-6],
    ["booster_p", "n.xcore.xbp.xm1.nsg13_lv_nmos",    "flicker",  20.0e-6],
    ["booster_n", "n.xcore.xbn.xm11.nsg13_lv_pmos",    "idid",     40.0e-6],
    ["bias",      "n.xbias.xm1.nsg13_lv_nmos",        "idid",     1.5e-14],
    ["cmfb",      "r.xcmfb.xcsp.r1",                  "thermal",  2.0e-7],
    ["cmfb",      "n.xcmfb.xm1.nsg13_lv_nmos",        "idid",     8.0e-6],
    ["other",     "r.xcsp.r1",                        "thermal",  8.0e-7],
    ["other",     "r.xlp.r1",                         "1overf",   0.0],
    ["other",     "r.xlp.r1",                         "thermal",  2.4e-6],
]

# cold, the boosters dominate and the common mode is furthest from VCM
[[run]]
name       = "cold"
temp_k     = 300.15
cm_mv      = 4.2
cs_ff      = 1990.0
cf_ff      = 2010.0
wire_ff    = 25.0
input_ff   = 140.0
sampled_uv = 92.4352
margins    = {xm2 = 600.0, xm3 = 601.0, xm4 = 9.0, xm5 = 8.0, xm6 = 230.0, xm7 = 231.0, xm8 = 250.0, xm9 = 251.0, xm10 = 20.0, xm11 = 21.0}
least      = "xm5"
generators = [
    ["ota",       "n.xcore.xota.xm2.nsg13_lv_nmos",   "idid",     30.0e-6],
    ["ota",       "n.xcore.xota.xm11.nsg13_lv_nmos",  "idid",     25.0e-6],
    ["booster_p", "n.xcore.xbp.xm1.nsg13_lv_nmos",    "idid",     90.0e-6],
    ["booster_n", "n.xcore.xbn.xm11.nsg13_lv_pmos",    "idid",     60.0e-6],
    ["bias",      "n.xbias.xm5.nsg13_lv_pmos",        "idid",     2.0e-6],
    ["cmfb",      "n.xcmfb.xm1.nsg13_lv_nmos",        "idid",     5.0e-6],
    ["other",     "r.xcfp.r1",                        "thermal",  8.0e-7],
]
