# ------------------------------------------------------------------------------
# ladder_negative_ratio.toml    ladder with one negative ratio
# ------------------------------------------------------------------------------
# Test case: the written ladder with one ratio made negative.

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
into  = "integ1"
from  = "vin"
ratio = 0.178714
sign  = +1

[[branch]]
into  = "integ1"
from  = "integ1"
ratio = 0.164097
sign  = -1

[[branch]]
into  = "integ1"
from  = "integ2"
ratio = 0.122977
sign  = -1

[[branch]]
into  = "integ2"
from  = "integ1"
ratio = 0.090699
sign  = +1

[[branch]]
into  = "integ2"
from  = "integ3"
ratio = -0.053061
sign  = -1

[[branch]]
into  = "integ3"
from  = "integ2"
ratio = 0.087071
sign  = +1

[[branch]]
into  = "integ3"
from  = "integ4"
ratio = 0.063270
sign  = -1

[[branch]]
into  = "integ4"
from  = "integ3"
ratio = 0.176291
sign  = +1

[[branch]]
into  = "integ4"
from  = "integ4"
ratio = 0.164097
sign  = -1

[[branch]]
into  = "integ1"
from  = "vref"
ratio = 0.122977
sign  = +1

[[branch]]
into  = "integ2"
from  = "vref"
ratio = 0.053061
sign  = +1

[[branch]]
into  = "integ3"
from  = "vref"
ratio = 0.063270
sign  = +1

[[branch]]
into  = "integ4"
from  = "vref"
ratio = 0.164097
sign  = +1
