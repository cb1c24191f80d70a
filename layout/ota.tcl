# OTA: interdigitated nMOS mirror row with the pMOS pair row above it

source [file join [file dirname [info script]] draw.tcl]

load ota
box 0 0 0 0

# sizes from the schematic: each side of the mirror and of the pair is a stack of equal units
set mirror_units 0
set pair_units 0
set handle [open cells/ota.sp]
foreach line [split [read $handle] \n] {
    if {![regexp {^X(\S+) .* w=([0-9.]+)u l=([0-9.]+)u} $line -> name w l]} continue
    switch -glob $name {
        Mn1_* {set mirror_w $w; set mirror_l $l; incr mirror_units}
        Mp1_* {set pair_w $w; set pair_l $l; incr pair_units}
    }
}
close $handle

# Vertical Metal2 from a source or drain strip to a Metal3 track
proc drop {x y_from y_to} {
    rect m2 [expr {$x - 0.1}] [expr {min($y_from, $y_to)}] [expr {$x + 0.1}] [expr {max($y_from, $y_to)}]
    via via2 m2 m3 $x $y_to
}

proc track {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.2}]
}

proc device {kind name x y w l} {
    set p [sg13g2::sg13_lv_${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p topc 1
    dict set p botc 0
    dict set p viagate 0
    dict set p doports 0
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$kind $name {*}$p
}

proc ptap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# Contact box grown by 0.07 um of diffusion gives the 1 um wide ntap. The Metal1
# grows with it, for the end-cap enclosure of the corner contacts.
proc ntap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint nsc
    box [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    paint nsd
    paint m1
}

# Mirror row
# Units alternate A B A B (A the diode side) between two dummies. Each unit
# drains on its left strip and sources on its right one, so a series link hops
# over the other side's unit on that side's own track below the row.
set length $mirror_l
set pitch [expr {$length + 1.2}]
set units $mirror_units
set slots [expr {2 * $units + 2}]
set strip_left 0.15
set strip_right [expr {$length + 0.53}]
set y_bar [expr {$mirror_w + 0.32}]
set y_track_a -0.8
set y_track_b -1.6
set y_vssa -2.6
set y_tie_top [expr {$mirror_w + 2.0}]
set right [expr {($slots - 1) * $pitch + $length + 0.68}]

for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]
    device nmos xn$slot $x 0 $mirror_w $length

    if {$slot == 0 || $slot == $slots - 1} {
        # dummy, every terminal on vssa
        foreach strip [list $strip_left $strip_right] {
            rect m2 [expr {$x + $strip - 0.1}] $y_vssa [expr {$x + $strip + 0.1}] 0.3
            via via1 m1 m2 [expr {$x + $strip}] $y_vssa
        }
        rect m1 [expr {$x + $length / 2 - 0.35}] $y_bar [expr {$x + $length / 2 + 0.35}] $y_tie_top
        continue
    }

    set side [expr {$slot % 2 ? "a" : "b"}]
    set unit [expr {($slot - 1) / 2}]
    set y_track [set y_track_$side]

    if {$unit < $units - 1} {
        drop [expr {$x + $strip_right}] 0.3 $y_track
        drop [expr {$x + 2 * $pitch + $strip_left}] 0.3 $y_track
        track [expr {$x + $strip_right}] [expr {$x + 2 * $pitch + $strip_left}] $y_track
    } else {
        rect m2 [expr {$x + $strip_right - 0.1}] $y_vssa [expr {$x + $strip_right + 0.1}] 0.3
        via via1 m1 m2 [expr {$x + $strip_right}] $y_vssa
    }
}

# Gate bar over both stacks, tied to the diode side's top drain
rect m1 $pitch $y_bar [expr {($slots - 2) * $pitch + $length + 0.68}] [expr {$y_bar + 0.3}]
set x_diode [expr {$pitch + $strip_left}]
rect m2 [expr {$x_diode - 0.1}] $mirror_w [expr {$x_diode + 0.1}] [expr {$y_bar + 0.3}]
via via1 m1 m2 $x_diode [expr {$y_bar + 0.15}]

# Substrate ring
ptap -1.15 [expr {$y_vssa - 0.15}] [expr {$right + 1.15}] [expr {$y_vssa + 0.15}]
ptap -1.15 [expr {$y_tie_top - 0.15}] [expr {$right + 1.15}] [expr {$y_tie_top + 0.15}]
ptap -1.15 [expr {$y_vssa - 0.15}] -0.85 [expr {$y_tie_top + 0.15}]
ptap [expr {$right + 0.85}] [expr {$y_vssa - 0.15}] [expr {$right + 1.15}] [expr {$y_tie_top + 0.15}]

# Pair row
# Dummy, then the inp and inn units alternating, then a dummy, abutted in one
# n-well. Left strips are drains as in the mirror row; a side's units link in
# series from each unit's right strip to the next one's left strip.
set pair_pitch [expr {$pair_l + 1.3}]
set pair_slots [expr {2 * $pair_units + 2}]
set x_pair 0.5
set y_pair 31.5
set pair_left 0.46
set pair_right [expr {$pair_l + 0.84}]
set pair_gate [expr {$pair_pitch / 2}]
set y_pair_top [expr {$y_pair + $pair_w}]
set y_link_a [expr {$y_pair - 2.6}]
set y_link_b [expr {$y_pair - 3.4}]
set y_out [expr {$y_pair - 4.2}]
set y_ntap_low [expr {$y_pair - 1.3}]
set y_ntap_high [expr {$y_pair_top + 1.9}]
set y_inp [expr {$y_pair_top + 3.2}]
set y_inn [expr {$y_pair_top + 4.0}]

for {set slot 0} {$slot < $pair_slots} {incr slot} {
    set x [expr {$x_pair + $slot * $pair_pitch}]
    device pmos xp$slot $x $y_pair $pair_w $pair_l

    if {$slot == 0 || $slot == $pair_slots - 1} {
        # dummy, every terminal on vdda
        foreach strip [list $pair_left $pair_right] {
            rect m2 [expr {$x + $strip - 0.1}] $y_ntap_low [expr {$x + $strip + 0.1}] [expr {$y_pair + 0.4}]
            via via1 m1 m2 [expr {$x + $strip}] $y_ntap_low
        }
        rect m1 [expr {$x + $pair_gate - 0.35}] [expr {$y_pair_top + 0.45}] [expr {$x + $pair_gate + 0.35}] $y_ntap_high
        continue
    }

    # gate up to its input bus
    set y_bus [expr {$slot % 2 ? $y_inp : $y_inn}]
    set x_gate [expr {$x + $pair_gate}]
    via via1 m1 m2 $x_gate [expr {$y_pair_top + 0.53}]
    drop $x_gate [expr {$y_pair_top + 0.53}] $y_bus
}

proc pair_x {slot strip} {
    global x_pair pair_pitch
    return [expr {$x_pair + $slot * $pair_pitch + $strip}]
}

set last_a [expr {2 * $pair_units - 1}]
set last_b [expr {2 * $pair_units}]
track [pair_x 1 $pair_gate] [pair_x $last_a $pair_gate] $y_inp
track [pair_x 2 $pair_gate] [pair_x $last_b $pair_gate] $y_inn

# Pair series links, then the tail from both sides' last units
set y_strip [expr {$y_pair + 0.4}]
set links {}
for {set slot 1} {$slot < $last_a} {incr slot} {
    lappend links [pair_x $slot $pair_right] [pair_x [expr {$slot + 2}] $pair_left] \
        [expr {$slot % 2 ? $y_link_a : $y_link_b}]
}
lappend links [pair_x $last_a $pair_right] [pair_x $last_b $pair_right] $y_link_a
foreach {from to y} $links {
    drop $from $y_strip $y
    drop $to $y_strip $y
    track $from $to $y
}

# Output and diode down to the mirror
set x_out_pair [pair_x 2 $pair_left]
set x_out_mirror [expr {2 * $pitch + $strip_left}]
drop $x_out_pair $y_strip $y_out
drop $x_out_mirror $mirror_w $y_out
track $x_out_pair $x_out_mirror $y_out

set x_diode_pair [pair_x 1 $pair_left]
rect m2 [expr {$x_diode_pair - 0.1}] [expr {$y_bar + 0.15}] [expr {$x_diode_pair + 0.1}] $y_strip
via via1 m1 m2 $x_diode_pair [expr {$y_bar + 0.15}]

# N-well ring tie
set x_well_left [expr {$x_pair - 0.8}]
set x_well_right [expr {$x_pair + $pair_slots * $pair_pitch + 0.8}]
ntap [expr {$x_well_left - 0.93}] [expr {$y_ntap_low - 0.43}] [expr {$x_well_right + 0.93}] [expr {$y_ntap_low + 0.43}]
ntap [expr {$x_well_left - 0.93}] [expr {$y_ntap_high - 0.43}] [expr {$x_well_right + 0.93}] [expr {$y_ntap_high + 0.43}]
ntap [expr {$x_well_left - 0.93}] [expr {$y_ntap_low - 0.43}] [expr {$x_well_left - 0.07}] [expr {$y_ntap_high + 0.43}]
ntap [expr {$x_well_right + 0.07}] [expr {$y_ntap_low - 0.43}] [expr {$x_well_right + 0.93}] [expr {$y_ntap_high + 0.43}]
rect nwell [expr {$x_well_left - 1.4}] [expr {$y_ntap_low - 0.9}] [expr {$x_well_right + 1.4}] [expr {$y_ntap_high + 0.9}]

# Ports
port_label vssa m1 0 [expr {$y_vssa - 0.1}] 1 [expr {$y_vssa + 0.1}]
port_label vdda m1 $x_pair [expr {$y_ntap_high - 0.3}] [expr {$x_pair + 1}] [expr {$y_ntap_high + 0.3}]
port_label inp m3 [pair_x 2 0] [expr {$y_inp - 0.1}] [pair_x 2 1] [expr {$y_inp + 0.1}]
port_label inn m3 [pair_x 3 0] [expr {$y_inn - 0.1}] [pair_x 3 1] [expr {$y_inn + 0.1}]
port_label tail m3 [pair_x $last_b 0] [expr {$y_link_a - 0.1}] [pair_x $last_b 1] [expr {$y_link_a + 0.1}]
port_label out m3 [expr {$x_out_mirror}] [expr {$y_out - 0.1}] [expr {$x_out_mirror + 0.5}] [expr {$y_out + 0.1}]

select top cell
gds write $gds_dir/ota.gds
quit -noprompt
