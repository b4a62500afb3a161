* test cell for design/sizing.py (tests/test_measure.py); budgets in sizing_budgets.toml
* with a synthetic table of 1 uA/um at gm/ID = 20, every budget derives W = 10 um (XMS: 0.5 um)
.subckt sizing_cell d g s b
XMA d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 m=2          $ matches
XMB d g s b sky130_fd_pr__nfet_01v8
+ w = 12 l = 1 m = 2                                       $ drifted +20 %, on a continuation line
XMC d g s b sky130_fd_pr__nfet_01v8 w=10.9 l=1 m=2        $ +9 %: inside the 10 % tolerance
XMD d g s b sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2        $ L differs
XME d g s b sky130_fd_pr__pfet_01v8 w=10 l=1 m=2          $ device differs
XMF d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 m=1          $ m differs
XMG d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 m=2          $ gm budget, matches
XMS d g s b sky130_fd_pr__nfet_01v8 w=0.58 l=1            $ +16 % but only 0.08 um: inside 0.1 um
* XMH is commented out, so the budget's instance is missing:
* XMH d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 m=2
.ends sizing_cell
