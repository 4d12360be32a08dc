# ----------------------------------------------------------------------
# model.toml              Example parameter set for the stage model
# ----------------------------------------------------------------------
# Typed in as a plausible stage, not read from a simulation. The transfer is
# vid = 0.4 mV + vout / 17783 + 4.974e-6 vout^2 + 1.5549e-4 vout^3, which is
# 85 dB at zero, 75 dB at +0.5 V and 75.5 dB at -0.5 V. R_on is
# 57 + 1.5 (u + 1)^2 ohm with u = (v - 0.6) / 0.3. Booster f_u goes as
# (2 + k)^0.65, its second pole as (2 + k)^0.3 and its slew rate as 2 + k.

[stage]
gbw_hz        = 80e6
px_hz         = 280e6
beta          = 0.45
slew_v_per_us = 100.0
cap_f         = 2e-12
temp_k        = 300.15
vrefp         = 0.85
vrefn         = 0.35
vcm           = 0.6
amplify_s     = 48.6e-9
fs            = 10e6
load_f        = 4e-12
cascode_gm_s  = 3e-3

# differential output and the OTA input difference that holds it, V
[transfer]
out_v = [-0.60, -0.55, -0.50, -0.45, -0.40, -0.35, -0.30, -0.25, -0.20, -0.15, -0.10, -0.05, 0.00,
          0.05,  0.10,  0.15,  0.20,  0.25,  0.30,  0.35,  0.40,  0.45,  0.50,  0.55,  0.60]
in_v  = [0.33446e-3, 0.34471e-3, 0.35369e-3, 0.36153e-3, 0.36835e-3, 0.37426e-3, 0.37938e-3,
         0.38382e-3, 0.38771e-3, 0.39115e-3, 0.39427e-3, 0.39718e-3, 0.40000e-3, 0.40284e-3,
         0.40583e-3, 0.40907e-3, 0.41269e-3, 0.41680e-3, 0.42152e-3, 0.42696e-3, 0.43324e-3,
         0.44048e-3, 0.44880e-3, 0.45830e-3, 0.46912e-3]

# bootswitch input voltage and on-resistance
[switch]
in_v    = [0.30,   0.35,   0.40,   0.45,   0.50,   0.55,   0.60,   0.65,   0.70,   0.75,   0.80,   0.85,   0.90]
ron_ohm = [57.000, 57.042, 57.167, 57.375, 57.667, 58.042, 58.500, 59.042, 59.667, 60.375, 61.167, 62.042, 63.000]

# trim code: boosting loop unity-gain frequency, second pole, output slew rate
[boost_p]
0 = { unity_hz =  39.17e6, second_pole_hz = 402.8e6, slew_v_per_us = 13.33 }
1 = { unity_hz =  50.98e6, second_pole_hz = 454.9e6, slew_v_per_us = 20.00 }
2 = { unity_hz =  61.47e6, second_pole_hz = 495.9e6, slew_v_per_us = 26.67 }
3 = { unity_hz =  71.06e6, second_pole_hz = 530.2e6, slew_v_per_us = 33.33 }
4 = { unity_hz =  80.00e6, second_pole_hz = 560.0e6, slew_v_per_us = 40.00 }
5 = { unity_hz =  88.43e6, second_pole_hz = 586.5e6, slew_v_per_us = 46.67 }
6 = { unity_hz =  96.45e6, second_pole_hz = 610.5e6, slew_v_per_us = 53.33 }
7 = { unity_hz = 104.12e6, second_pole_hz = 632.4e6, slew_v_per_us = 60.00 }

[boost_n]
0 = { unity_hz =  48.96e6, second_pole_hz = 431.5e6, slew_v_per_us = 13.33 }
1 = { unity_hz =  63.73e6, second_pole_hz = 487.4e6, slew_v_per_us = 20.00 }
2 = { unity_hz =  76.83e6, second_pole_hz = 531.3e6, slew_v_per_us = 26.67 }
3 = { unity_hz =  88.82e6, second_pole_hz = 568.1e6, slew_v_per_us = 33.33 }
4 = { unity_hz = 100.00e6, second_pole_hz = 600.0e6, slew_v_per_us = 40.00 }
5 = { unity_hz = 110.54e6, second_pole_hz = 628.4e6, slew_v_per_us = 46.67 }
6 = { unity_hz = 120.56e6, second_pole_hz = 654.1e6, slew_v_per_us = 53.33 }
7 = { unity_hz = 130.15e6, second_pole_hz = 677.6e6, slew_v_per_us = 60.00 }
