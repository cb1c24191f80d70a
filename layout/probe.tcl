# Probe ring: seven stages in one row between two dummy stages, rails along the row

source [file join [file dirname [info script]] draw.tcl]

load probe
box 0 0 0 0

proc nmos {name x y w l nf topc botc via} {
    set p [sg13g2::sg13_lv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc $topc
    dict set p botc $botc
    dict set p polycov 50
    dict set p viagate $via
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p doports 0
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$p
}

# Row geometry
# The diode stack is one three-finger device, so its inner contacts are the
# stage's mid nodes. The pull-down sits under the stack's last finger with its
# contacts under the stack's last two, drain up to the stage output.
set pitch 8.0
set count 9
set finger 2.38
set y_down 0.8
set y_stack [expr {$y_down + 2.3}]
set y_track [expr {$y_down + 0.15}]
set y_vprobe [expr {$y_stack + 2.73}]
set width [expr {($count - 1) * $pitch + 7.44}]

for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch}]
    set dummy [expr {$i == 0 || $i == $count - 1}]

    nmos xup$i $x $y_stack 2 2 3 1 0 0
    nmos xdown$i [expr {$x + 2 * $finger}] $y_down 1.5 2 1 0 1 50

    # diode gates to their upper contacts
    for {set k 0} {$k < 3} {incr k} {
        set xc [expr {$x + $k * $finger}]
        rect m1 [expr {$xc + 0.02}] [expr {$y_stack + 2.0}] [expr {$xc + 0.28}] [expr {$y_stack + 2.48}]
        rect m1 [expr {$xc + 0.02}] [expr {$y_stack + 2.32}] [expr {$xc + 0.9}] [expr {$y_stack + 2.48}]
    }

    # stage output: stack bottom to pull-down drain
    set x_out [expr {$x + 3 * $finger}]
    set x_gate [expr {$x + 2 * $finger + 1.34}]
    rect m1 [expr {$x_out + 0.02}] [expr {$y_down + 0.0}] [expr {$x_out + 0.28}] [expr {$y_stack + 2.11}]

    # pull-down source to vssa
    set x_src [expr {$x + 2 * $finger}]
    if {$dummy} {
        set top [expr {$y_stack + 2.11}]
    } else {
        set top [expr {$y_down + 1.8}]
    }
    rect m1 [expr {$x_src + 0.02}] 0 [expr {$x_src + 0.28}] $top

    if {$dummy} {
        # every terminal on vssa
        foreach k {0 1} {
            set xc [expr {$x + $k * $finger}]
            rect m1 [expr {$xc + 0.02}] 0 [expr {$xc + 0.28}] [expr {$y_stack + 2.11}]
        }
        rect m1 [expr {$x_out + 0.02}] 0 [expr {$x_out + 0.28}] $y_down
        rect m1 [expr {$x_gate - 0.4}] 0 [expr {$x_gate + 0.4}] [expr {$y_down + 0.2}]
    } else {
        rect m1 [expr {$x + 0.02}] [expr {$y_stack + 2.0}] [expr {$x + 0.28}] [expr {$y_vprobe + 0.1}]
        via via1 m1 m2 [expr {$x_out + 0.15}] $y_track
    }

    # output to the next stage's pull-down gate
    if {$i >= 1 && $i <= 6} {
        rect m2 [expr {$x_out + 0.05}] [expr {$y_down + 0.005}] [expr {$x_gate + $pitch}] [expr {$y_down + 0.295}]
    }
}

# Ring return from stage 7 to stage 1
set x_first [expr {$pitch + 2 * $finger + 1.34}]
set x_last [expr {7 * $pitch + 3 * $finger + 0.15}]
via via2 m2 m3 $x_last $y_track
rect m2 [expr {$x_last - 0.2}] [expr {$y_track - 0.2}] [expr {$x_last + 0.2}] [expr {$y_track + 0.2}]
via via2 m2 m3 $x_first $y_track
rect m3 [expr {$x_first - 0.15}] [expr {$y_track - 0.15}] [expr {$x_last + 0.15}] [expr {$y_track + 0.15}]

# Rails, with the substrate tie under vssa
box -0.5 -0.15 [expr {$width + 0.5}] 0.15
sg13g2::subconn_draw
rect m1 -0.5 -0.25 [expr {$width + 0.5}] 0.3
rect m1 -0.5 $y_vprobe [expr {$width + 0.5}] [expr {$y_vprobe + 0.5}]

# Ports
port_label vssa m1 0 -0.2 1 0.2
port_label vprobe m1 0 [expr {$y_vprobe + 0.1}] 1 [expr {$y_vprobe + 0.4}]
foreach {name stage} {ph_a 6 ph_b 7} {
    set xc [expr {$stage * $pitch + 3 * $finger}]
    port_label $name m1 [expr {$xc + 0.02}] [expr {$y_stack + 0.5}] [expr {$xc + 0.28}] [expr {$y_stack + 1.5}]
}

select top cell
gds write $gds_dir/probe.gds
quit -noprompt
