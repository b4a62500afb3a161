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

# One series device of a current unit: four in series under one gate make a unit (w=1 l=20 x4).
# No guard ring of its own: the array has a p-tap ring; the gate contact on top only, so that
# the rows of the array stack at a small pitch.
ltd_gen 0 sky130_fd_pr__nfet_01v8 ltd_unit w 1 l 20 nf 1 guard 0 topc 1 botc 0
# Steering switches (XSN, XSP, XSPH) and the inverters' nfet: w=0.5 l=0.15, p-tap guard ring.
ltd_gen 40 sky130_fd_pr__nfet_01v8 ltd_nsw w 0.5 l 0.15 nf 1 guard 1
# Inverter pfet w=1 l=0.15, n-well with n-tap guard ring (VDD).
ltd_gen 60 sky130_fd_pr__pfet_01v8 ltd_pinv w 1 l 0.15 nf 1 guard 1
# Half unit's switch from VDD (XSDH) w=0.5 l=0.15.
ltd_gen 80 sky130_fd_pr__pfet_01v8 ltd_psw w 0.5 l 0.15 nf 1 guard 1
# XMBT: copy of PB's unit at 4.5/32 of its width, pfet_01v8_lvt w=4.5 l=2.
ltd_gen 100 sky130_fd_pr__pfet_01v8_lvt ltd_pbt w 4.5 l 2 nf 1 guard 1
# XHLP: the helper that drives the units' gates (VBT), nfet_01v8_lvt w=2 l=1, p-tap guard ring.
ltd_gen 120 sky130_fd_pr__nfet_01v8_lvt ltd_hlp w 2 l 1 nf 1 guard 1
# XPDN: the helper's standing current, nfet_01v8 w=0.5 l=1, p-tap guard ring.
ltd_gen 140 sky130_fd_pr__nfet_01v8 ltd_pdn w 0.5 l 1 nf 1 guard 1
# XCBA: MOS capacitor on VBA (gate VBA; drain, source and body on VSS), nfet_01v8 w=15 l=15,
# one finger (about 17 x 17 um with its p-tap guard ring, it fills the free corner above the pads).
ltd_gen 160 sky130_fd_pr__nfet_01v8 ltd_cba w 15 l 15 nf 1 guard 1

gds write $out
quit -noprompt
