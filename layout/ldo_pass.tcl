# ldo_pass layout: run from the project root with the kit's magicrc, writes build/gds/ldo_pass.gds

set schematic cells/ldo_pass.sp
set gds build/gds/ldo_pass.gds

# mux structure, as in scripts/ladder.py
set codes 32
set shift 28
set ranges 4

# sizes from the schematic
set segments {}
set bottom {}
set rz {}
set units 0
set groundunits 0
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    if {![regexp {^(X\S+) .* w=([0-9.]+)u l=([0-9.]+)u} $line -> name w l]} continue
    switch -glob $name {
        XRseg* {lappend segments [list $w $l]}
        XRtop* {set top [list $w $l]}
        XRbot* {lappend bottom [list $w $l]}
        XRz*   {lappend rz [list $w $l]}
        XCc*   {
            set cc [list $w $l]
            incr units
            if {[lindex $line 2] eq "vssa"} {incr groundunits}
        }
        XCl    {set cl [list $w $l]}
        XMpass_0 {set passfirst [list $w $l]}
        XMpass_* {set pass [list $w $l]}
        XMpsw_0  {set passswitch [list $w $l]}
        XMin_range0 {set inverter [list $w $l]}
        XMs_c0_0 {set switch [list $w $l]}
    }
}
close $handle
set taps [expr {[llength $segments] + 1}]

# drawing helpers, um on a 5 nm grid
proc g {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One via from metal level to level + 1: a 0.2 um cut region inside pads
# that Magic wants 0.05 um larger on every side (TopVia1 is larger).
proc via {level x y} {
    set metals {{} m1 m2 m3 m4 m5 m6}
    set size [expr {$level == 5 ? 1.64 : 0.3}]
    square [lindex $metals $level] $x $y $size
    square [lindex $metals [expr {$level + 1}]] $x $y $size
    square via$level $x $y [expr {$level == 5 ? 0.62 : 0.2}]
}

# Vias from metal $from up to metal $to at one point, with pads big enough
# for the minimum area of the metals in between.
proc stack {x y from to} {
    set metals {{} m1 m2 m3 m4 m5 m6}
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        square [lindex $metals $level] $x $y [expr {$level == 5 ? 1.64 : 0.48}]
    }
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc portlabel {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

proc makedevice {kind params} {
    box 0 0 0 0
    set p [sg13g2::${kind}_defaults]
    foreach {key value} $params {dict set p $key $value}
    magic::gencell sg13g2::$kind scratch {*}$p
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc putcell {def x y {orient 0}} {
    getcell $def $orient child 0 0 parent [g $x]um [g $y]um
}

# Resistor placed with its poly's lower left corner at (x, y); returns the poly's top.
proc resistor {name w l x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    set p [sg13g2::rhigh_defaults]
    dict set p w $w; dict set p l $l; dict set p bar 0; dict set p guard 0
    magic::gencell sg13g2::rhigh $name {*}$p
    select cell $name
    return [lindex [box values] 3]
}

# Equal bars in series, one at each x with its poly top at ytop, neighbours joined
# on Metal2 at alternate ends, the lower first; returns the lower and upper head centres.
proc barchain {prefix sizes xs ytop} {
    global head
    for {set index 0} {$index < [llength $sizes]} {incr index} {
        lassign [lindex $sizes $index] w l
        set x [lindex $xs $index]
        set end [resistor $prefix$index $w $l [expr {$x - $w / 2.0}] 0.0]
        select cell $prefix$index
        move to [g [expr {$x - $w / 2.0}]]um [g [expr {$ytop - $end}]]um
    }
    set low [expr {$ytop - $end + $head}]
    set high [expr {$ytop - $head}]
    for {set index 1} {$index < [llength $sizes]} {incr index} {
        set y [expr {$index % 2 ? $low : $high}]
        hline m2 [lindex $xs [expr {$index - 1}]] [lindex $xs $index] $y
    }
    return [list $low $high]
}

load ldo_pass
drc off

# device cells, all without vias: the kit's via pads break Metal2 spacing
set bare {viasrc 0 viadrn 0 viagate 0 botc 0}
set nswitch [makedevice sg13_lv_nmos [concat [list w [lindex $switch 0] l [lindex $switch 1]] $bare]]
set ninv [makedevice sg13_lv_nmos [concat [list w [lindex $inverter 0] l [lindex $inverter 1]] $bare]]
set pinv [makedevice sg13_lv_pmos [concat [list w [lindex $inverter 0] l [lindex $inverter 1]] $bare]]
set ppassfirst [makedevice sg13_lv_pmos [concat [list w [lindex $passfirst 0] l [lindex $passfirst 1]] $bare]]
set ppass [makedevice sg13_lv_pmos [concat [list w [lindex $pass 0] l [lindex $pass 1]] $bare]]
set ppsw [makedevice sg13_lv_pmos [concat [list w [lindex $passswitch 0] l [lindex $passswitch 1]] $bare]]

# Every bare MOS cell has its source and drain pads centred 0.095 um under
# its origin and its gate pad above them (0.195 to 0.355 um over the origin
# on the 0.3 um wide devices).
set padoffset 0.095

# ---------------------------------------------------------------------------
# ladder column

# The head's metal sits in the last 0.43 um of the poly, centred 0.19 um
# inside its end.
set gap 1.0
set head 0.19
set y 0.0
set elements [concat [list [lindex $segments 0]] $segments [list [lindex $segments end]]]
for {set index 0} {$index < [llength $elements]} {incr index} {
    lassign [lindex $elements $index] w l
    if {$index == 0} {
        set name dummy0
    } elseif {$index == [llength $elements] - 1} {
        set name dummy1
    } else {
        set name seg[expr {$index - 1}]
    }
    set end [resistor $name $w $l [expr {-$w / 2.0}] $y]
    lappend lower [expr {$y + $head}]
    lappend upper [expr {$end - $head}]
    lappend halfwidth [expr {$w / 2.0}]
    set y [expr {$end + $gap}]
}
set columntop [lindex $upper end]

# taps between segments: tap k sits between element k and k + 1 (element 0 is a dummy)
set ytap [list [lindex $lower 1]]
for {set k 1} {$k < $taps - 1} {incr k} {
    set below [lindex $upper $k]
    set above [lindex $lower [expr {$k + 1}]]
    lappend ytap [g [expr {($below + $above) / 2.0}]]
    set half [expr {min([lindex $halfwidth $k], [lindex $halfwidth [expr {$k + 1}]])}]
    rect m1 [expr {-$half + 0.02}] [expr {$below - 0.145}] [expr {$half - 0.02}] [expr {$above + 0.145}]
    rect m2 [expr {-$half + 0.07}] [expr {$below - 0.185}] [expr {$half - 0.07}] [expr {$above + 0.185}]
}
lappend ytap [lindex $upper end-1]

# dummies: both heads on vssa through a strap over the bar's left edge
foreach index [list 0 [expr {[llength $elements] - 1}]] {
    set left [expr {-[lindex $halfwidth $index] + 0.07}]
    rect m2 $left [lindex $lower $index] [expr {$left + 0.3}] [lindex $upper $index]
}

# ---------------------------------------------------------------------------
# x positions, left to right

set xvssaleft -17.0
set xbars {-9.0 -11.5 -14.0}
set xstrip 7.6
set xdrain 9.5
set xfirst 10.5
set xsel [list 12.0 12.8 13.6 14.4]
set xtrack0 15.6
set pitch 0.8
set xsecond 43.1
set xrange1 [list 44.6 45.4]
set xlane 46.1
set xtie 47.1
set xtree 48.6
set treestep 3.5

# ---------------------------------------------------------------------------
# ladder ends: the top bar left of tap 0, the bottom bars left of tap 115

set xbar [lindex $xbars 0]
lassign $top w l
set height [resistor top0 $w $l [expr {$xbar - $w / 2.0}] 0.0]
select cell top0
move to [g [expr {$xbar - $w / 2.0}]]um [g [expr {[lindex $ytap 0] + $head - $height}]]um
set yvprobe [expr {[lindex $ytap 0] + 2 * $head - $height}]
hline m2 $xbar 0.0 [lindex $ytap 0]

lassign [barchain bot $bottom $xbars [expr {[lindex $ytap end] + $head}]] barlow barhigh
hline m2 [lindex $xbars 0] 0.0 $barhigh
hline m2 $xvssaleft [lindex $xbars 2] $barlow
stack $xvssaleft $barlow 2 3

# top dummy to the left vssa line, bottom dummy to the tie strip
set dummytop [expr {[llength $elements] - 1}]
hline m2 $xvssaleft 0.0 [lindex $lower $dummytop]
stack $xvssaleft [lindex $lower $dummytop] 2 3
hline m2 0.0 $xstrip [lindex $lower 0]
stack $xstrip [lindex $lower 0] 1 2

# ---------------------------------------------------------------------------
# substrate tie strip along the first switch column

set stripbottom -0.6
rect ptap [expr {$xstrip - 0.3}] $stripbottom [expr {$xstrip + 0.3}] [expr {$columntop + 0.5}]
rect m1 [expr {$xstrip - 0.15}] $stripbottom [expr {$xstrip + 0.15}] [expr {$columntop + 0.5}]
rect ptapc [expr {$xstrip - 0.08}] 1.0 [expr {$xstrip + 0.08}] [expr {$columntop + 0.3}]

# ---------------------------------------------------------------------------
# tap mux

# One switch: pads at y, gate taken up to Metal2 at y + 1.0 and across to
# the Metal3 line at xgate.
proc muxswitch {x y xgate} {
    global nswitch padoffset
    putcell $nswitch $x [expr {$y + $padoffset}]
    vline m1 $x [expr {$y + 0.29}] [expr {$y + 1.15}] 0.26
    via 1 $x [expr {$y + 1.0}]
    hline m2 [expr {$x - 0.15}] [expr {$xgate + 0.15}] [expr {$y + 1.0}]
    via 2 $xgate [expr {$y + 1.0}]
}

proc trackx {c} {
    global xtrack0 pitch
    expr {$xtrack0 + $pitch * $c}
}

# first level: every tap's switches next to the column, range r of lane c at tap 28r + c
foreach name {sel0 sel1 sel2 sel3 range1_n range1_p} {set gatetop($name) -1e9}
for {set c 0} {$c < $codes} {incr c} {
    set alow($c) 1e9
    set bhigh($c) -1e9
}
for {set t 0} {$t < $taps} {incr t} {
    set yt [lindex $ytap $t]
    hline m2 0.0 $xdrain $yt
    set order 0
    for {set r 0} {$r < $ranges} {incr r} {
        set c [expr {$t - $shift * $r}]
        if {$c < 0 || $c >= $codes} continue
        set ys [expr {$yt - 2.2 * $order}]
        incr order
        if {$ys != $yt} {vline m2 $xdrain $ys $yt}
        via 1 $xdrain $ys
        hline m1 [expr {$xdrain - 0.15}] [expr {$xfirst - 0.21}] $ys 0.16
        set gate sel$r
        muxswitch $xfirst $ys [lindex $xsel $r]
        set gatetop($gate) [expr {max($gatetop($gate), $ys + 1.15)}]
        set xt [trackx $c]
        hline m1 [expr {$xfirst + 0.21}] [expr {$xt + 0.15}] $ys 0.16
        rect m2 [expr {$xt - 0.15}] [expr {$ys - 0.25}] [expr {$xt + 0.15}] [expr {$ys + 0.25}]
        via 1 $xt $ys
        via 2 $xt $ys
        if {$r < 2} {
            set alow($c) [expr {min($alow($c), $ys - 0.25)}]
        } else {
            set bhigh($c) [expr {max($bhigh($c), $ys + 0.25)}]
        }
    }
}

# second level: lane c halfway between its two first-level pairs, so one
# Metal3 track carries both of its first-level nodes
for {set c 0} {$c < $codes} {incr c} {
    set ylane($c) [lindex $ytap [expr {$c + $shift + $shift / 2}]]
    set xt [trackx $c]
    foreach {ys gate index} [list [expr {$ylane($c) - 1.1}] range1_n 0 [expr {$ylane($c) + 1.1}] range1_p 1] {
        via 2 $xt $ys
        hline m2 [expr {$xt - 0.15}] [expr {$xsecond - 0.85}] $ys
        via 1 [expr {$xsecond - 1.0}] $ys
        hline m1 [expr {$xsecond - 1.15}] [expr {$xsecond - 0.21}] $ys 0.16
        muxswitch $xsecond $ys [lindex $xrange1 $index]
        set gatetop($gate) [expr {max($gatetop($gate), $ys + 1.15)}]
        hline m1 [expr {$xsecond + 0.21}] [expr {$xlane + 0.1}] $ys 0.16
    }
    vline m1 $xlane [expr {$ylane($c) - 1.18}] [expr {$ylane($c) + 1.18}] 0.2
    vline m3 $xt $alow($c) [expr {$ylane($c) - 0.95}]
    vline m3 $xt [expr {$ylane($c) + 0.95}] $bhigh($c)
}

# code tree, trim0 at the lanes; level b switch i joins nodes 2i and 2i + 1 of level b - 1
for {set c 0} {$c < $codes} {incr c} {lappend level0 $ylane($c)}
set levels [list $level0]
for {set b 0} {$b < 5} {incr b} {
    set x [expr {$xtree + $treestep * $b}]
    set xnode [expr {$x + 2.6}]
    set xin [expr {$b == 0 ? $xlane : $x - $treestep + 2.6}]
    set ys [lindex $levels $b]
    set next {}
    set gatetop(trim${b}_n) -1e9
    set gatetop(trim${b}_p) -1e9
    for {set i 0} {$i < [llength $ys]} {incr i} {
        set y [lindex $ys $i]
        set polarity [expr {$i % 2 ? "p" : "n"}]
        hline m1 $xin [expr {$x - 0.21}] $y 0.16
        muxswitch $x $y [expr {$x + ($i % 2 ? 1.9 : 1.1)}]
        set gatetop(trim${b}_$polarity) [expr {max($gatetop(trim${b}_$polarity), $y + 1.15)}]
        hline m1 [expr {$x + 0.21}] [expr {$xnode + 0.1}] $y 0.16
    }
    for {set i 0} {$i < [llength $ys]} {incr i 2} {
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i + 1}]]
        vline m1 $xnode [expr {$ya - 0.08}] [expr {$yb + 0.08}] 0.2
        lappend next [g [expr {($ya + $yb) / 2.0}]]
    }
    lappend levels $next
    set xgate(trim${b}_n) [expr {$x + 1.1}]
    set xgate(trim${b}_p) [expr {$x + 1.9}]
}
set xfb [expr {$xtree + $treestep * 4 + 2.6}]
set yfb [lindex $levels end 0]
portlabel fb m1 $xfb $yfb

# substrate ties between the lanes, on a Metal3 vssa line
set ties [list [expr {$ylane(0) - 5.0}] [expr {$ylane([expr {$codes - 1}]) + 5.0}]]
for {set c 0} {$c < $codes - 1} {incr c} {
    lappend ties [g [expr {($ylane($c) + $ylane([expr {$c + 1}])) / 2.0}]]
}
foreach y $ties {
    rect ptap [expr {$xtie - 0.3}] [expr {$y - 0.3}] [expr {$xtie + 0.3}] [expr {$y + 0.3}]
    rect m1 [expr {$xtie - 0.15}] [expr {$y - 0.15}] [expr {$xtie + 0.15}] [expr {$y + 0.8}]
    square ptapc $xtie $y 0.16
    rect m2 [expr {$xtie - 0.15}] [expr {$y + 0.35}] [expr {$xtie + 0.15}] [expr {$y + 0.85}]
    via 1 $xtie [expr {$y + 0.6}]
    via 2 $xtie [expr {$y + 0.6}]
}
set tiestop [expr {[lindex [lsort -real $ties] end] + 0.85}]

# ---------------------------------------------------------------------------
# pin inverters under the column: an inverter and a buffer for each pin

set ybank -9.0
set yp [expr {$ybank + 2.0}]
set xbank0 -2.7
set pins {range0 range1 trim0 trim1 trim2 trim3 trim4}
# the range decoder's NOR2s to the right of the inverters, two columns each (A on the range0
# polarity, B on the range1 polarity), placed so that their Metal3 lines clear the range1 and tie
# lines and the tree's gate lines
set xnor {39.3 49.5 56.5 63.5}
set xbankend [expr {[lindex $xnor end] + 3.0}]
set railleft -18.0
set railright [expr {$xbankend + 3.0}]

# ptap rail (vssa) and ntap rail (vdda) in one n-well row
rect ptap $railleft [expr {$ybank - 1.3}] [expr {$xbankend + 1.5}] [expr {$ybank - 0.7}]
rect ptapc [expr {$railleft + 0.2}] [expr {$ybank - 1.08}] [expr {$xbankend + 1.3}] [expr {$ybank - 0.92}]
rect m1 $railleft [expr {$ybank - 1.2}] [expr {$xbankend + 1.5}] [expr {$ybank - 0.8}]
rect nwell $railleft [expr {$yp - 0.7}] [expr {$xbankend + 1.5}] [expr {$yp + 2.35}]
rect ntap [expr {$railleft + 0.3}] [expr {$yp + 1.0}] [expr {$xbankend + 1.2}] [expr {$yp + 2.0}]
rect m1 $railleft [expr {$yp + 1.2}] $railright [expr {$yp + 1.8}]
rect ntapc [expr {$railleft + 0.5}] [expr {$yp + 1.42}] [expr {$xbankend + 1.0}] [expr {$yp + 1.58}]
portlabel vssa m1 $railleft [expr {$ybank - 1.0}]
portlabel vdda m1 $railleft [expr {$yp + 1.5}]

# one column of the bank: the nMOS and pMOS pair on a common gate line with its Metal1 contact,
# their source and drain pad lines, and the nMOS source strap down to the vssa rail
proc bankcolumn {x} {
    global ninv pinv ybank yp padoffset
    putcell $ninv $x [expr {$ybank + $padoffset}]
    putcell $pinv $x [expr {$yp - $padoffset}] v
    vline m1 $x [expr {$ybank + 0.29}] [expr {$yp - 0.29}] 0.26
    via 1 $x [expr {$ybank + 0.7}]
    hline m1 [expr {$x - 1.06}] [expr {$x - 0.2}] $ybank 0.16
    hline m1 [expr {$x - 1.06}] [expr {$x - 0.2}] $yp 0.16
    rect m1 [expr {$x + 0.125}] [expr {$ybank - 1.0}] [expr {$x + 0.385}] $ybank
}

for {set j 0} {$j < 2 * [llength $pins]} {incr j} {
    set x [expr {$xbank0 + 3.0 * $j}]
    bankcolumn $x
    vline m1 [expr {$x - 0.98}] [expr {$ybank - 0.08}] [expr {$yp + 0.08}] 0.16
    rect m1 [expr {$x + 0.125}] $yp [expr {$x + 0.385}] [expr {$yp + 1.5}]
    set xout($j) [expr {$x - 0.98}]
    set yout [expr {$ybank + 1.3}]
    rect m2 [expr {$x - 1.13}] [expr {$yout - 0.15}] [expr {$x - 0.83}] [expr {$yout + 0.35}]
    via 1 $xout($j) $yout
    via 2 $xout($j) $yout
    set pin [lindex $pins [expr {$j / 2}]]
    if {$j % 2 == 0} {
        # inverter: pin in on Metal3 from below, out to the buffer on Metal2
        rect m2 [expr {$x - 0.15}] [expr {$ybank + 0.2}] [expr {$x + 0.15}] [expr {$ybank + 0.85}]
        via 2 $x [expr {$ybank + 0.7}]
        vline m3 $x [expr {$ybank - 2.8}] [expr {$ybank + 0.85}]
        portlabel $pin m3 $x [expr {$ybank - 2.6}]
        hline m2 [expr {$x - 1.13}] [expr {$x + 1.3}] $yout
        vline m2 [expr {$x + 1.15}] [expr {$ybank + 0.7}] $yout
        hline m2 [expr {$x + 1.0}] [expr {$x + 3.15}] [expr {$ybank + 0.7}]
        set driven($j) ${pin}_n
    } else {
        set driven($j) ${pin}_p
    }
}

# range decoder: sel r = NOR(range0 of the other polarity, range1 of the other polarity).
# Column A: nMOS to out, pMOS from vdda to mid; column B: nMOS to out, pMOS from mid to out.
proc norcolumn {x} {
    global ybank
    bankcolumn $x
    rect m2 [expr {$x - 0.15}] [expr {$ybank + 0.2}] [expr {$x + 0.15}] [expr {$ybank + 0.85}]
    via 2 $x [expr {$ybank + 0.7}]
}
set ynorgate [expr {$ybank + 0.55}]
for {set r 0} {$r < 4} {incr r} {
    set xa [lindex $xnor $r]
    set xb [expr {$xa + 3.0}]
    norcolumn $xa
    norcolumn $xb
    # A: pMOS source on vdda, drain (mid) up to Metal2; nMOS drain to out
    rect m1 [expr {$xa + 0.125}] $yp [expr {$xa + 0.385}] [expr {$yp + 1.5}]
    vline m1 [expr {$xa - 0.98}] [expr {$ybank - 0.08}] [expr {$yout + 0.15}] 0.16
    via 1 [expr {$xa - 0.98}] $yout
    via 1 [expr {$xa - 0.98}] [expr {$yp + 0.15}]
    # B: pMOS source on mid, drain and the nMOS drain on out
    rect m1 [expr {$xb + 0.125}] [expr {$yp - 0.08}] [expr {$xb + 0.65}] [expr {$yp + 0.3}]
    via 1 [expr {$xb + 0.5}] [expr {$yp + 0.15}]
    vline m1 [expr {$xb - 0.98}] [expr {$ybank - 0.08}] [expr {$yp + 0.08}] 0.16
    rect m2 [expr {$xb - 1.13}] [expr {$yout - 0.15}] [expr {$xb - 0.83}] [expr {$yout + 0.35}]
    via 1 [expr {$xb - 0.98}] $yout
    via 2 [expr {$xb - 0.98}] $yout
    # out and mid on Metal2
    hline m2 [expr {$xa - 1.13}] [expr {$xb - 0.83}] $yout
    hline m2 [expr {$xa - 1.13}] [expr {$xb + 0.65}] [expr {$yp + 0.15}]
    set bankout(sel$r) [expr {$xb - 0.98}]
    set low [expr {$r % 2 ? "range0_n" : "range0_p"}]
    set high [expr {$r / 2 ? "range1_n" : "range1_p"}]
    lappend extras($low) [list $xa $ynorgate]
    lappend extras($high) [list $xb $ynorgate]
}

# vssa taps under the rail, clear of its contacts: the tie strip comes down
# between the second and third pairs, the two Metal3 lines at the sides
set yvssa [expr {$ybank - 1.6}]
foreach x [list $xstrip $xvssaleft $xtie] {
    rect m1 [expr {$x - 0.15}] [expr {$yvssa - 0.15}] [expr {$x + 0.15}] [expr {$ybank - 1.0}]
}
vline m2 $xstrip [expr {$stripbottom + 0.05}] [expr {$yvssa - 0.15}]
via 1 $xstrip [expr {$stripbottom + 0.2}]
via 1 $xstrip $yvssa
vline m3 $xvssaleft $yvssa [lindex $lower $dummytop]
stack $xvssaleft $yvssa 1 3
vline m3 $xtie $yvssa $tiestop
stack $xtie $yvssa 1 3

# ---------------------------------------------------------------------------
# pass device row, left of the bank in the same n-well

set xpass0 -16.0
set xpass1 -13.0
set xpass2 -10.0
set xpsw0 -7.0
set xpsw1 -5.0
putcell $ppassfirst $xpass0 [expr {$yp - $padoffset}] v
putcell $ppass $xpass1 [expr {$yp - $padoffset}] 180
putcell $ppass $xpass2 [expr {$yp - $padoffset}] 180
putcell $ppsw $xpsw0 [expr {$yp - $padoffset}] 180
putcell $ppsw $xpsw1 [expr {$yp - $padoffset}] 180
set padpass [expr {[lindex $pass 1] / 2.0 + 0.22}]
set padfirst [expr {[lindex $passfirst 1] / 2.0 + 0.22}]
set padpsw 0.255

# vdda between the first two pass units and right of the third
hline m1 [expr {$xpass0 + $padfirst}] [expr {$xpass1 - $padpass}] $yp 0.16
vline m1 [expr {($xpass0 + $xpass1) / 2.0}] $yp [expr {$yp + 1.5}] 0.26
set xvdda [expr {$xpass2 + 1.5}]
hline m1 [expr {$xpass2 + $padpass}] $xvdda $yp 0.16
vline m1 $xvdda [expr {$yp - 0.08}] [expr {$yp + 1.5}] 0.26

# pass_1 between the range-3 units, over to the first switch on Metal2
set xjoin [expr {($xpass1 + $xpass2) / 2.0}]
set xlink [expr {$xpsw0 - $padpsw - 0.55}]
set ylink [expr {$yp + 0.7}]
hline m1 [expr {$xpass1 + $padpass}] [expr {$xpass2 - $padpass}] $yp 0.16
hline m1 $xlink [expr {$xpsw0 - $padpsw}] $yp 0.16
foreach x [list $xjoin $xlink] {
    vline m1 $x [expr {$yp - 0.08}] [expr {$ylink + 0.15}] 0.26
    via 1 $x $ylink
}
hline m2 [expr {$xjoin - 0.15}] [expr {$xlink + 0.15}] $ylink

# pass_sw between the switches
hline m1 [expr {$xpsw0 + $padpsw}] [expr {$xpsw1 - $padpsw}] $yp 0.16

# vprobe from both ends of the row up to the top bar
set xvpl [expr {$xpass0 - $padfirst - 0.7}]
set xvpr [expr {$xpsw1 + $padpsw + 0.5}]
hline m1 $xvpl [expr {$xpass0 - $padfirst}] $yp 0.16
hline m1 [expr {$xpsw1 + $padpsw}] $xvpr $yp 0.16
via 1 $xvpl $yp
via 1 $xvpr $yp
hline m2 [expr {$xvpl - 0.15}] [expr {$xvpr + 0.15}] $yp
vline m2 $xvpr $yp $yvprobe
hline m2 $xbar $xvpr $yvprobe
portlabel vprobe m2 $xvpr 0.0

# gates: gate net on Metal2 under the pass units, range bits up to the channel
foreach x [list $xpass0 $xpass1 $xpass2 $xpsw0 $xpsw1] {
    vline m1 $x [expr {$yp - 0.4}] [expr {$yp - 1.35}] 0.26
    via 1 $x [expr {$yp - 1.2}]
}
hline m2 [expr {$xpass0 - 0.15}] [expr {$xpass2 + 0.15}] [expr {$yp - 1.2}]
portlabel gate m2 [expr {($xpass0 + $xpass1) / 2.0}] [expr {$yp - 1.2}]
foreach x [list $xpsw0 $xpsw1] {
    square m2 $x [expr {$yp - 1.2}] 0.48
    via 2 $x [expr {$yp - 1.2}]
}

# ---------------------------------------------------------------------------
# gate channel: one Metal4 line a net over the column's foot

# range nets lowest (their decoder inputs end under the trim lines), the selects highest (their
# lines up the column start over the bank outputs of the trim nets)
set nets {range0_n range0_p range1_n range1_p}
foreach b {0 1 2 3 4} {lappend nets trim${b}_n trim${b}_p}
lappend nets sel0 sel1 sel2 sel3
set xgate(range1_n) [lindex $xrange1 0]
set xgate(range1_p) [lindex $xrange1 1]
for {set r 0} {$r < 4} {incr r} {set xgate(sel$r) [lindex $xsel $r]}
for {set j 0} {$j < 2 * [llength $pins]} {incr j} {set bankout($driven($j)) $xout($j)}
lappend extras(range0_n) [list $xpsw0 [expr {$yp - 1.2}]]
lappend extras(range1_n) [list $xpsw1 [expr {$yp - 1.2}]]

for {set k 0} {$k < [llength $nets]} {incr k} {
    set net [lindex $nets $k]
    set y4 [expr {0.6 + 0.7 * $k}]
    set ends [list $bankout($net)]
    vline m3 $bankout($net) [expr {$ybank + 1.3}] [expr {$y4 + 0.15}]
    if {[info exists xgate($net)]} {
        lappend ends $xgate($net)
        vline m3 $xgate($net) [expr {$y4 - 0.15}] $gatetop($net)
    }
    if {[info exists extras($net)]} {
        foreach item $extras($net) {
            lassign $item x ystart
            lappend ends $x
            vline m3 $x $ystart [expr {$y4 + 0.15}]
        }
    }
    set ends [lsort -real $ends]
    hline m4 [expr {[lindex $ends 0] - 0.15}] [expr {[lindex $ends end] + 0.15}] $y4
    foreach x $ends {via 3 $x $y4}
}

# ---------------------------------------------------------------------------
# capacitors

# load capacitor left of the pass row: top plate to vprobe, bottom plate to
# the left vssa line
lassign $cl w l
set xcl [expr {$xvssaleft - 2.0 - ($w + 1.2)}]
set ycl [expr {$yvprobe - 2.0 - ($w + 1.2)}]
box [g $xcl]um [g $ycl]um [g $xcl]um [g $ycl]um
set p [sg13g2::cap_cmim_defaults]
dict set p w $w; dict set p l $l
magic::gencell sg13g2::cap_cmim cl {*}$p
select cell cl
lassign [box values] cx1 cy1 cx2 cy2
set clx [expr {($cx1 + $cx2) / 2.0}]
set cly [expr {($cy1 + $cy2) / 2.0}]
rect m6 [expr {$clx - 0.82}] $cly [expr {$clx + 0.82}] [expr {$yvprobe + 0.82}]
stack $clx $yvprobe 2 6
hline m2 $clx $xbar $yvprobe
rect m5 $cx2 [expr {$cly - 0.5}] [expr {$xvssaleft + 0.3}] [expr {$cly + 0.5}]
stack $xvssaleft $cly 3 5

# Cc: a square array of units under the bank, top plates joined on TopMetal1
# along the upper edge, bottom plates on Metal5 along the lower edge
lassign $cc w l
set columns [expr {int(sqrt($units))}]
set rows [expr {$units / $columns}]

# The PCell joins each column's bottom plates on Metal5, so the units on
# vssa must make up whole columns; they take the first.
if {$groundunits % $rows != 0} {
    error "Cc has $groundunits units on vssa, the layout puts whole columns of $rows there"
}
set groundcolumns [expr {$groundunits / $rows}]

box 0 0 0 0
set p [sg13g2::cap_cmim_defaults]
dict set p w $w; dict set p l $l; dict set p nx $columns; dict set p ny $rows
magic::gencell sg13g2::cap_cmim cc {*}$p
select cell cc
lassign [box values] ax1 ay1 ax2 ay2
# left edge in line with Cl's
set ccleft $cx1
set cctop [expr {$ybank - 4.0}]
move to [g $ccleft]um [g [expr {$cctop - ($ay2 - $ay1)}]]um
select cell cc
lassign [box values] ax1 ay1 ax2 ay2
# each unit's Metal5 is 0.6 um wider than its MIM on every side
set tab [expr {($w + 1.2) / 2.0}]
# The strap keeps TopMetal1's 1.64 um from the plates' upper edges, so the
# tabs are drawn up to it.
set strap [expr {$ay2 + 0.6}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$ax1 + $tab + $column * ($ax2 - $ax1 - 2 * $tab) / ($columns - 1)}]
    rect m6 [expr {$x - 0.82}] [expr {$ay2 - 0.1}] [expr {$x + 0.82}] $strap
}

# Rz right of the array, bar tops level with it: the gate on Metal2 under the
# strap to the first bar, the last bar's free end up to the strap past the bars
set xrz {}
for {set index 0} {$index < [llength $rz]} {incr index} {
    lappend xrz [expr {$ax2 + 3.0 + 2.5 * $index}]
}
lassign [barchain rz $rz $xrz $ay2] rzlow rzhigh
set ygateline [expr {$strap + 1.0}]
set xgatedrop [expr {($xpass0 + $xpass1) / 2.0}]
vline m2 $xgatedrop [expr {$ygateline - 0.15}] [expr {$yp - 1.2}]
hline m2 [expr {$xgatedrop - 0.15}] [expr {[lindex $xrz 0] + 0.15}] $ygateline
vline m2 [lindex $xrz 0] $rzhigh $ygateline

set lastbar [expr {[llength $rz] - 1}]
set yrzend [expr {$lastbar % 2 ? $rzhigh : $rzlow}]
set xcctop [expr {[lindex $xrz $lastbar] + 1.5}]
hline m2 [lindex $xrz $lastbar] [expr {$xcctop + 0.15}] $yrzend
vline m2 $xcctop $yrzend $ygateline
stack $xcctop $ygateline 2 6
rect m6 [expr {$ax1 + $tab - 1.0}] $strap [expr {$xcctop + 1.0}] [expr {$strap + 2.0}]

# bottom plates: the vssa columns joined along the lower edge and up to the
# left vssa line, the vdda columns joined along it and round the bars to the
# vdda rail
set ccpitch [expr {($ax2 - $ax1 + 0.6) / $columns}]
set xsplit [expr {$ax1 + $groundcolumns * $ccpitch}]
if {$groundcolumns > 0} {
    vline m5 $xvssaleft [expr {$ay2 - 0.4}] [expr {$yvssa + 0.15}] 1.0
    stack $xvssaleft $yvssa 3 5
    rect m5 $ax1 [expr {$ay1 - 1.7}] [expr {$xsplit - 0.6}] [expr {$ay1 - 0.3}]
}
if {$groundcolumns < $columns} {
    rect m5 $xsplit [expr {$ay1 - 1.7}] $railright [expr {$ay1 - 0.3}]
    rect m5 [expr {$railright - 2.0}] [expr {$ay1 - 1.7}] $railright [expr {$yp + 2.0}]
    stack [expr {$railright - 1.0}] [expr {$yp + 1.5}] 1 5
}

# The units' Metal5 stops 0.3 um above the array's lower edge, and their
# sides are longer than 10 um, so the rails keep 0.6 um (M5.f) from them
# and reach the 1 um stubs at the column centres through short tabs.
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$ax1 + $tab + $column * $ccpitch}]
    rect m5 [expr {$x - 0.5}] [expr {$ay1 - 0.3}] [expr {$x + 0.5}] [expr {$ay1 + 0.1}]
}

# ---------------------------------------------------------------------------
# write the GDS, then add rhigh's nSD (7/0) and EXTBlock (111/0): Magic
# leaves both out, and the kit's PCell draws them over the pSD (14/0)

select top cell
file mkdir [file dirname $gds]
gds write $gds

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - $gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        for layer, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(sys.argv[1])
}
quit -noprompt
