# llatune_core: the device cells that the core's top script places itself (the passives), made
# by the kit's Magic generators. The parts' own cells come from layout/lin_devices.tcl,
# layout/lout_devices.tcl and layout/ltd_devices.tcl. Run in batch by layout/llatune_core.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/llatune_core.tcl <out.gds>
set out [lindex $argv end]
drc off
load lcp_top -silent
# Cc: six units of 30 x 25 um as one generated column (about 9 pF; the generator joins the
# plates of a column, not of a row)
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 lcp_cc w 30 l 25 nx 1 ny 6
# CFF: four units of 30 x 30 um in a column (about 7 pF)
box 200 0 200 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 lcp_cff w 30 l 30 nx 1 ny 4
# CPB: one unit of 30 x 30 um
box 400 0 400 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 lcp_cpb w 30 l 30
# divider unit: res_high_po w = 2.85, l = 55 (four in series make R1, four R2); no guard ring:
# layout/lcp.py draws p-tap strips between the bars and a ring round them all
box 600 0 600 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 lcp_rdiv l 55 guard 0
# RPB: res_high_po w = 0.35, l = 55 as a 5-fold snake (one end at the top, one at the foot);
# 5 x 11.73 um of poly less what the 4 bends lose reads l = 55 in Magic's extraction
box 700 0 700 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 lcp_rpb l 11.73 nx 5 snake 1 guard 0
gds write $out
quit -noprompt
