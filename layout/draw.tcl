# Drawing procedures shared by the block scripts, in um

set gds_dir build/gds
if {[info exists env(CACREL_GDS_DIR)]} {set gds_dir $env(CACREL_GDS_DIR)}
file mkdir $gds_dir

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Cut with its metals, lower one wider in x, upper one in y. The kit's
# via helpers read the box in internal units, so we paint the cut here.
proc via {cut lower upper x y} {
    box [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    paint $lower
    box [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    paint $upper
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $cut
}

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}
