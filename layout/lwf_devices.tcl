# llatune_lwf device cells: the kit's Magic generators, one cell per distinct device.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lwf_devices.tcl [out.gds]
# Every cell is renamed lwf_<name> so that it never collides with another part's cells.
drc off
load lwf_devices -silent
set out build/layout/lwf/lwf_devices.gds
if {[info exists argv] && [llength $argv] > 0} { set out [lindex $argv end] }
set x 0
proc dev {name type args} {
    global x
    box ${x}um 0 ${x}um 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    cellname rename [instance list celldef $name] $name
    set x [expr {$x + 100}]
}
# CW, the well's MOS capacitor: 64 gates of w=10 l=10 as 8 rows of 8 fingers, contacts on top
dev lwf_cw    nfet_01v8 w 10 l 10 nf 8 guard 0 botc 0
# RW: 220 um of res_high_po w=0.35 as a 5-fold snake (one end at the top, one at the foot), as
# RPB; 5 x 44.73 um of poly less what the 4 bends lose reads l=220.01 in Magic's extraction
dev lwf_rw    res_high_po_0p35 l 44.73 nx 5 snake 1 guard 0
gds write $out
quit -noprompt
