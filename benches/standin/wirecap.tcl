# Wire capacitance of the stand-in array's bitlines and wordlines, from the kit's
# Magic extraction rules (libs.tech/magic/ihp-sg13g2.tech, style ngspice()).
# Draws three parallel wires (a victim between two neighbours) LEN um long, WIDTH
# um wide, SPACE um apart on LAYER, extracts them and writes a SPICE file whose
# caps give the victim's ground and coupling capacitance.
# Run (from the run folder):
#   LAYER=metal2 WIDTH=0.2 SPACE=0.5 LEN=100 magic -dnull -noconsole -rcfile /dev/null wirecap.tcl
foreach key {LAYER WIDTH SPACE LEN} {
    if {![info exists ::env($key)]} { puts stderr "wirecap.tcl: $key is not set"; exit 1 }
}
set layer $::env(LAYER)
set w $::env(WIDTH)
set s $::env(SPACE)
set len $::env(LEN)
tech load $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
cellname rename (UNNAMED) wires
snap user
set y 0.0
foreach name {a b c} {
    box 0um ${y}um ${len}um [expr {$y + $w}]um
    paint $layer
    label $name c $layer
    set y [expr {$y + $w + $s}]
}
extract style ngspice()
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice
quit -noprompt
