# llatune_lin device cells: the kit's Magic generators, run in batch.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/lin_devices.tcl      (from the project's root)
# Every device cell is renamed lin_<name> so that no name collides with another part's.
# Gates are contacted on one side only (topc 1 botc 0): the other side of each row is the
# wiring channel where the source/drain strips come out.
drc off
set out build/layout/lin/lin_devices.gds
load lin_devtop -silent

proc lin_gen {dev name x args} {
    box $x 0 $x 0
    set before [cellname list allcells]
    eval magic::gencell sky130::$dev $name $args
    foreach c [cellname list allcells] {
        if {[lsearch -exact $before $c] < 0 && [string match sky130_fd_pr__* $c]} {
            cellname rename $c $name
        }
    }
}

# input pair: one 24-finger row device per row (fingers paired ABBA by wiring), w16 l6
lin_gen sky130_fd_pr__pfet_01v8_lvt lin_pair    0 w 16 l 6 nf 24 guard 0 topc 1 botc 0
# the pair's end dummies, one finger each, on their own diffusion
lin_gen sky130_fd_pr__pfet_01v8_lvt lin_pdum  200 w 16 l 6 nf 1 guard 0 topc 1 botc 0
# tail (24 fingers) and bias diode (4 fingers, in the middle) in one 28-finger row, l2.
# Fingers of w16 rather than the schematic's w32 (same total W): a 32 um tall p-diffusion
# cannot have an n-tap within the 15 um that latch-up rule LU.3 asks.
lin_gen sky130_fd_pr__pfet_01v8_lvt lin_tail  250 w 16 l 2 nf 28 guard 0 topc 1 botc 0
# NMOS mirror: 24 fingers (12 a side), drains paired ABBA ABBA ABBA by wiring, w11 l4
lin_gen sky130_fd_pr__nfet_01v8_lvt lin_mir   300 w 11 l 4 nf 24 guard 0 topc 1 botc 0
lin_gen sky130_fd_pr__nfet_01v8_lvt lin_ndum  350 w 11 l 4 nf 1 guard 0 topc 1 botc 0
# calibration switches and the CAL inverter
lin_gen sky130_fd_pr__nfet_01v8     lin_sw    400 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
lin_gen sky130_fd_pr__nfet_01v8     lin_invn  420 w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
lin_gen sky130_fd_pr__pfet_01v8     lin_invp  440 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
# RPB's bridge (XSPN, XSPP) and the well's switch (XSW): gate contacts at the foot
lin_gen sky130_fd_pr__nfet_01v8     lin_spn   460 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
lin_gen sky130_fd_pr__pfet_01v8     lin_spp   480 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
lin_gen sky130_fd_pr__pfet_01v8     lin_sww   500 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1

gds write $out
quit -noprompt
