# llatune_lout device cells: the kit's Magic generators, one cell per distinct device.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lout_devices.tcl [out.gds]
# Every cell is renamed lout_<name> so that it never collides with another part's cells.
# No guard rings here (guard 0): layout/lout.py draws the p-tap and n-tap rings round groups.
drc off
load lout_devices -silent
set out build/layout/lout/lout_devices.gds
if {[info exists argv] && [llength $argv] > 0} { set out [lindex $argv end] }
set x 0
proc dev {name type args} {
    global x
    box ${x}um 0 ${x}um 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args guard 0
    cellname rename [instance list celldef $name] $name
    set x [expr {$x + 100}]
}
# big PMOS current source M7: 52 fingers w=32 l=2, drawn as 104 of w=16 (4 rows of 26) so that
# every p-diffusion lies within 15 um of an n-tap; MR, its 3-finger copy, as 2 x 3 of w=16
dev lout_m7   pfet_01v8_lvt w 16 l 2 nf 26
dev lout_mr   pfet_01v8_lvt w 16 l 2 nf 3
# output NMOS M6 (48 fingers w=20 l=2) as two halves of 24, one each side of M11; M11 and MD
# (replicas, 4 fingers of M6's finger) with gate contacts at the bottom only, so that M6's top
# gate bar runs on over M11; a one-finger dummy of the same at each end of M6's row
dev lout_m6   nfet_01v8_lvt w 20 l 2 nf 24
dev lout_n4   nfet_01v8_lvt w 20 l 2 nf 4 topc 0 botc 1
dev lout_dum  nfet_01v8_lvt w 20 l 2 nf 1 topc 0 botc 1
# Mz: w=40 x2 drawn as 4 fingers of w=20 (same row height as M6); gate contacts at the bottom
# only, so that M6's gate bar (TN) runs on over its top to its TN source strips
dev lout_mz   nfet_01v8_lvt w 20 l 0.5 nf 4 topc 0 botc 1
# M10 and MF (copy of M10)
dev lout_n8   nfet_01v8_lvt w 8 l 1 nf 1
# switches: NMOS with the gate contact on top only, PMOS with it at the bottom only
dev lout_nsw  nfet_01v8     w 1 l 0.15 nf 1 botc 0
dev lout_ni2  nfet_01v8     w 0.5 l 0.15 nf 1 botc 0
dev lout_ptz  pfet_01v8     w 2 l 0.15 nf 1 topc 0
dev lout_pi2  pfet_01v8     w 1 l 0.15 nf 1 topc 0
gds write $out
quit -noprompt
