# Capacitance of a wire between two neighbours, extracted with the kit's Magic rules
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

# victim b between a and c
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
