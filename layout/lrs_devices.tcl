# llatune_lrs device cells: the kit's Magic generators, one cell per distinct device.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lrs_devices.tcl [out.gds]
# Every cell is renamed lrs_<name> so that it never collides with another part's cells.
# No guard rings on the transistors (guard 0): layout/lrs.py draws the tap rings round groups.
drc off
load lrs_devices -silent
set out build/layout/lrs/lrs_devices.gds
if {[info exists argv] && [llength $argv] > 0} { set out [lindex $argv end] }
set x 0
proc dev {name type args} {
    global x
    box ${x}um 0 ${x}um 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    cellname rename [instance list celldef $name] $name
    set x [expr {$x + 100}]
}
# RT, the pair's tail: 16 fingers w=16 l=1, gate contacts top and bottom
dev lrs_rt    pfet_01v8_lvt w 16 l 1 nf 16 guard 0
# RA, RB: w=16 as 2 fingers of 8 (source strips outside), gate contacts at the bottom
dev lrs_pab   pfet_01v8_lvt w 8 l 0.5 nf 2 guard 0 topc 0
# switches and gates: NMOS with the gate contact on top only, PMOS at the bottom only
dev lrs_p4    pfet_01v8     w 4 l 0.15 nf 1 guard 0 topc 0
dev lrs_p2    pfet_01v8     w 2 l 0.15 nf 1 guard 0 topc 0
dev lrs_p1    pfet_01v8     w 1 l 0.15 nf 1 guard 0 topc 0
dev lrs_nm    nfet_01v8     w 4 l 1 nf 1 guard 0 botc 0
dev lrs_nrg   nfet_01v8     w 4 l 0.5 nf 1 guard 0 botc 0
dev lrs_nsx   nfet_01v8     w 2 l 0.5 nf 1 guard 0 botc 0
dev lrs_nxc   nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0 botc 0
dev lrs_ns    nfet_01v8     w 0.5 l 0.15 nf 1 guard 0 botc 0
# CDL, the delay's MOS capacitor: one gate 10 x 10 um, contact on top
dev lrs_cdl   nfet_01v8     w 10 l 10 nf 1 guard 0 botc 0
# RDL: 130 um of res_high_po w=0.35 as an 8-fold snake (both ends at the foot); 8 x 16.66 um
# of poly less what the 7 bends lose reads l=130.03 in Magic's extraction (16.655 is off the
# generator's grid and reads 130.69)
dev lrs_rdl   res_high_po_0p35 l 16.66 nx 8 snake 1 guard 0
gds write $out
quit -noprompt
