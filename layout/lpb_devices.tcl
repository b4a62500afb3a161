# llatune_lpb device cells: the kit's Magic generators, one cell per distinct device.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lpb_devices.tcl [out.gds]
# Every cell is renamed lpb_<name> so that it never collides with another part's cells.
drc off
load lpb_devices -silent
set out build/layout/lpb/lpb_devices.gds
if {[info exists argv] && [llength $argv] > 0} { set out [lindex $argv end] }
set x 0
proc dev {name type args} {
    global x
    box ${x}um 0 ${x}um 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    cellname rename [instance list celldef $name] $name
    set x [expr {$x + 100}]
}
# CPC, PB's MOS capacitor: 34 gates of w=10 l=10 as four rows of 7 fingers and one of 6,
# contacts on top
dev lpb_c7    pfet_01v8_lvt w 10 l 10 nf 7 guard 0 botc 0
dev lpb_c6    pfet_01v8_lvt w 10 l 10 nf 6 guard 0 botc 0
gds write $out
quit -noprompt
