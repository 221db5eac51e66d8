# Test input: the tables that the libraries of this folder lack, in the form of left_out.toml.
# The libraries are the committed samples of 8b2a69a at tt and wcs_cold, copied so that the tests of
# python -m apcorner.second read fixed tables.

[[table]]
cell = "DFFHQNx1_ASAP7_75t_R"
corner = "wcs_cold"
pin = "D"
timing_type = "setup_rising"
table = "fall_constraint"
error_ps = -0.17
check = "the second simulation of setup"


[[table]]
cell = "ICGx1_ASAP7_75t_R"
corner = "tt"
pin = "ENA"
timing_type = "setup_rising"
table = "rise_constraint"
error_ps = -0.196
check = "the second simulation of setup"
