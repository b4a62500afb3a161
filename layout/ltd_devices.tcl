# ltd_devices.tcl: device cells of the trim DAC (llatune_ltd), from the kit's Magic generators.
# Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ltd_devices.tcl
# Writes build/layout/ltd/ltd_devices.gds (beside this script's ../build). Each generated cell is
# renamed with the part's prefix ltd_ so that its name cannot collide with another part's.
drc off
set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout ltd ltd_devices.gds]
if {[info exists env(LTD_DEVICES_GDS)]} { set out $env(LTD_DEVICES_GDS) }
file mkdir [file dirname $out]
load ltd_devices_top -silent

proc ltd_gen {x device name args} {
    box $x 0 $x 0
    eval magic::gencell sky130::$device $name $args
    set generated [instance list celldef]
    cellname rename $generated $name
}

# One series device of a current unit: eight in series under one gate make a unit (w=1 l=20 x8).
# No guard ring of its own: the array has a p-tap ring; the gate contact on top only, so that
# the rows of the array stack at a small pitch.
ltd_gen 0 sky130_fd_pr__nfet_01v8 ltd_unit w 1 l 20 nf 1 guard 0 topc 1 botc 0
# Steering switches (XSN, XSP, XSPH) and the inverters' nfet: w=0.5 l=0.15, p-tap guard ring.
ltd_gen 40 sky130_fd_pr__nfet_01v8 ltd_nsw w 0.5 l 0.15 nf 1 guard 1
# Inverter pfet w=1 l=0.15, n-well with n-tap guard ring (VDD).
ltd_gen 60 sky130_fd_pr__pfet_01v8 ltd_pinv w 1 l 0.15 nf 1 guard 1
# Half unit's switch from VDD (XSDH) w=0.5 l=0.15.
ltd_gen 80 sky130_fd_pr__pfet_01v8 ltd_psw w 0.5 l 0.15 nf 1 guard 1
# The reference, each with its own guard ring. XBP1..XBP5: w=32 l=2 as 4 fingers of 8.
ltd_gen 100 sky130_fd_pr__pfet_01v8_lvt ltd_bp w 8 l 2 nf 4 guard 1
# MP and MC units (XMPA, XMPB, XMCA, XMCB): w=8 l=12.
ltd_gen 120 sky130_fd_pr__pfet_01v8_lvt ltd_mp w 8 l 12 nf 1 guard 1
# OTA load XOLA, XOLB: w=4 l=4.
ltd_gen 140 sky130_fd_pr__pfet_01v8_lvt ltd_ol w 4 l 4 nf 1 guard 1
# XDO, XOT: w=4 l=4 m=4 as 4 fingers.
ltd_gen 160 sky130_fd_pr__nfet_01v8 ltd_n44 w 4 l 4 nf 4 guard 1
# XMX, the PB share into Q: w=5 l=4.
ltd_gen 180 sky130_fd_pr__nfet_01v8 ltd_mx w 5 l 4 nf 1 guard 1
# OTA pair XOA, XOB: w=10 l=2 m=2 as 2 fingers.
ltd_gen 200 sky130_fd_pr__nfet_01v8_lvt ltd_oab w 10 l 2 nf 2 guard 1
# XOC, the OTA's MOS capacitor: w=10 l=10.
ltd_gen 220 sky130_fd_pr__nfet_01v8 ltd_oc w 10 l 10 nf 1 guard 1
# XMN, the follower: w=4 l=1.
ltd_gen 240 sky130_fd_pr__nfet_01v8_lvt ltd_mn w 4 l 1 nf 1 guard 1
# XHLP: the native helper that drives VBT, w=10 l=0.9 as 2 fingers of 5; thick oxide, its
# guard ring inside the generator's hvi.
ltd_gen 260 sky130_fd_pr__nfet_03v3_nvt ltd_hlp w 5 l 0.9 nf 2 guard 1
# XPDN: the helper's standing current, w=0.5 l=1.
ltd_gen 280 sky130_fd_pr__nfet_01v8 ltd_pdn w 0.5 l 1 nf 1 guard 1
# XCBA: MOS capacitor on VBA (gate VBA; drain, source and body on VSS), w=15 l=15, one finger.
ltd_gen 300 sky130_fd_pr__nfet_01v8 ltd_cba w 15 l 15 nf 1 guard 1
# RT: twelve bars of res_high_po w=0.35 l=41.15 and a dummy at each end, side by side at the
# generator's pitch (nx 14, not snaked: each bar its own device, joined on met1 by ltd.py).
ltd_gen 320 sky130_fd_pr__res_high_po_0p35 ltd_rt l 41.15 nx 14 guard 0
# XRF: VBT to the units' gates VBTU, one bar of res_high_po w=0.35 l=20.
ltd_gen 360 sky130_fd_pr__res_high_po_0p35 ltd_rf l 20 nx 1 guard 0

gds write $out
quit -noprompt
