# ------------------------------------------------------------------------------
# ladder_garbled.toml    ladder file cut off in a branch
# ------------------------------------------------------------------------------
# Test case: the written ladder cut off inside its first branch.

fclk_hz       = 1000000.0
f3db_hz       = 20000.0
band_hz       = [20.0, 20000.0]
noise_uvrms   = 200.0
noise_temp_c  = 125.0
cmin_f        = 1e-13
ctot_max_f    = 4e-11
m_max         = 16
f3db_tol_pct  = 0.5
gain_tol_db   = 0.1

[[integrator]]
name  = "integ1"
phase = 1

[[integrator]]
name  = "integ2"
phase = 2

[[integrator]]
name  = "integ3"
phase = 1

[[integrator]]
name  = "integ4"
phase = 2

[[branch]]
into  = "integ1
from = vin
