# budgets for tests/cases/sizing_cell.spice (tests/test_measure.py); expected status in comments

# expect: ok
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMA"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: W
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMB"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: ok
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMC"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: L
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMD"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: device
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XME"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: m
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMF"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2

# expect: ok-gm
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMG"
device = "nfet_01v8"
L = 1.0
gm_id = 20
gm = 400e-6
m = 2

# expect: ok-small
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMS"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 0.5e-6
m = 1

# expect: missing
[[device]]
cell = "tests/cases/sizing_cell.spice"
instance = "XMH"
device = "nfet_01v8"
L = 1.0
gm_id = 20
id = 20e-6
m = 2
