# ------------------------------------------------------------------------------
# base.toml  rows and one cell for the crossing table tests
# ------------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[spec]]
name   = "s21"
figure = "sparams.s21_db"
min    = 16
unit   = "dB"

[[spec]]
name   = "k"
figure = "sparams.k_min"
min    = 1

[[spec]]
name   = "k_package"
figure = "sparams_package.k_min"
min    = 1

[[spec]]
name   = "k_board"
figure = "sparams_board.k_min"
min    = 1

[[spec]]
name    = "iq"
figure  = "iq.iq_ma"
max     = 60
unit    = "mA"
corners = ["tt"]

[[spec]]
name    = "iq_mismatch"
figure  = "iq.iq_ma"
max     = 60
samples = 20

[[spec]]
name   = "hbm_high"
figure = "hbm.vbase_max_v"
max    = 1.2
unit   = "V"

[[spec]]
name   = "model"
figure = "model.p1db_error_db"
max    = 0.5

[[cell]]
name      = "driver"
schematic = "build/xschem/driver.spice"
