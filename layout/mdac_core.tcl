# MDAC core layout

# Device sizes from the schematics (um; w is the total width, as in xschem)
array set size {
    ota.m0   {w 4    l 2    ng 1  m 2}
    ota.m9   {w 4    l 2    ng 1  m 12}
    ota.m10  {w 4    l 2    ng 1  m 2}
    ota.m16  {w 4    l 2    ng 1  m 8}
    ota.m31  {w 4    l 2    ng 1  m 4}
    ota.m32  {w 4    l 2    ng 1  m 4}
    ota.m49  {w 4    l 2    ng 1  m 1}
    ota.m44  {w 4    l 2    ng 1  m 6}
    ota.m1   {w 28   l 0.5  ng 8  m 1}
    ota.m3   {w 32   l 0.3  ng 4  m 1}
    ota.m12  {w 1.1  l 2    ng 1  m 1}
    ota.m11  {w 5    l 1    ng 1  m 2}
    ota.m13  {w 5    l 1    ng 1  m 2}
    ota.m5   {w 5    l 1    ng 1  m 12}
    ota.m23  {w 5    l 1    ng 1  m 2}
    ota.m29  {w 4    l 1    ng 1  m 1}
    ota.m14  {w 10   l 1    ng 1  m 1}
    ota.m33  {w 2.5  l 0.5  ng 1  m 4}
    ota.m17  {w 2.5  l 0.5  ng 1  m 4}
    ota.m25  {w 2.5  l 0.5  ng 1  m 4}
    ota.m27  {w 1    l 0.5  ng 1  m 4}
    ota.m28  {w 1    l 0.5  ng 1  m 12}
    ota.m7   {w 90   l 0.3  ng 10 m 1}
    ota.m18  {w 20   l 0.3  ng 2  m 1}
    ota.m20  {w 136  l 1    ng 16 m 1}
    ota.m22  {w 0.5  l 2    ng 1  m 1}
    ota.m34  {w 1    l 2    ng 1  m 1}
    ota.m35  {w 0.5  l 1    ng 1  m 1}
    ota.m37  {w 0.5  l 0.5  ng 1  m 1}
    ota.r1   {w 0.5  l 140}
    ota.c1   {w 23   l 23}
    ota.m50  {w 4    l 2    ng 1  m 1}
    ota.m51  {w 4    l 2    ng 1  m 1}
    ota.m52  {w 2    l 2    ng 1  m 5}
    ota.m53  {w 2    l 2    ng 1  m 1}
    ota.m55  {w 2    l 2    ng 1  m 5}
    ota.m56  {w 2    l 2    ng 1  m 1}
    ota.m57  {w 2    l 2    ng 1  m 1}
    ota.m58  {w 2    l 2    ng 1  m 1}
    ota.m45  {w 1    l 0.13 ng 1  m 1}
    ota.m54  {w 10   l 5    ng 1  m 2}
    ota.m59  {w 1    l 1    ng 1  m 1}
    ota.m60  {w 1    l 2    ng 1  m 1}
    ota.m61  {w 1    l 1    ng 1  m 1}
    ota.m62  {w 1    l 2    ng 1  m 1}
    ota.m65  {w 1    l 0.13 ng 1  m 1}
    ota.m46  {w 1    l 0.13 ng 1  m 1}
    ota.m47  {w 1    l 0.13 ng 1  m 1}
    ota.c3   {w 8    l 8}
    cmfb.c1  {w 8.1  l 8.1}
    cmfb.m1  {w 1    l 0.13 ng 1  m 1}
    cmfb.m2  {w 1    l 0.13 ng 1  m 1}
    cmfb.m3  {w 1    l 0.13 ng 1  m 1}
    cmfb.m4  {w 1    l 0.13 ng 1  m 1}
    cmfb.m5  {w 1    l 0.13 ng 1  m 1}
    cmfb.m6  {w 1    l 0.13 ng 1  m 1}
    cmfb.m7  {w 1    l 0.13 ng 1  m 1}
    cmfb.m21 {w 1    l 0.13 ng 1  m 1}
    cmfb.m22 {w 4    l 0.13 ng 1  m 1}
    cmfb.m24 {w 2    l 0.13 ng 1  m 1}
    cmfb.m26 {w 8    l 0.13 ng 1  m 1}
    cmfb.m28 {w 2    l 0.13 ng 1  m 1}
    cmfb.m29 {w 4    l 0.13 ng 1  m 1}
    cap.c1   {w 12.9 l 12.9 m 4}
    cap.c3   {w 2.65 l 2.65}
    cap.m1   {w 2    l 0.13 ng 2  m 1}
    cap.m2   {w 2    l 0.13 ng 2  m 1}
    cap.m3   {w 8    l 0.13 ng 2  m 1}
    cap.m4   {w 16   l 0.13 ng 2  m 1}
    cap.m5   {w 8    l 0.13 ng 2  m 1}
    cap.m6   {w 16   l 0.13 ng 2  m 1}
    cap.m7   {w 2    l 0.13 ng 1  m 1}
    cap.m21  {w 2    l 0.13 ng 2  m 1}
    init.n   {w 2    l 0.13 ng 1  m 1}
    init.p   {w 4    l 0.13 ng 1  m 1}
    ota.m2   {w 28   l 0.5  ng 8  m 1}
    ota.m4   {w 32   l 0.3  ng 4  m 1}
    ota.m6   {w 5    l 1    ng 1  m 12}
    ota.m8   {w 90   l 0.3  ng 10 m 1}
    ota.m15  {w 10   l 1    ng 1  m 1}
    ota.m19  {w 20   l 0.3  ng 2  m 1}
    ota.m21  {w 136  l 1    ng 16 m 1}
    ota.m30  {w 4    l 1    ng 1  m 1}
    ota.m36  {w 0.5  l 1    ng 1  m 1}
    ota.m38  {w 0.5  l 0.5  ng 1  m 1}
    ota.m48  {w 1    l 0.13 ng 1  m 1}
    ota.m66  {w 1    l 0.13 ng 1  m 1}
    ota.r2   {w 0.5  l 140}
    ota.c2   {w 23   l 23}
    ota.c4   {w 8    l 8}
    cmfb.c2  {w 8.1  l 8.1}
    cmfb.c3  {w 8.1  l 8.1}
    cmfb.c4  {w 8.1  l 8.1}
    cap.c2   {w 12.9 l 12.9 m 4}
    cap.c11  {w 12.9 l 12.9 m 4}
    cap.c12  {w 12.9 l 12.9 m 4}
    cap.c13  {w 2.65 l 2.65}
}

# Devices drawn from one entry of the table: their sizes must agree. The n side of
# capnet and cmfb mirrors the p side device by device.
foreach {one others} {
    ota.m1 ota.m2  ota.m3 ota.m4  ota.m5 ota.m6  ota.m7 ota.m8  ota.m14 ota.m15  ota.m18 ota.m19
    ota.m20 ota.m21  ota.m29 ota.m30  ota.m35 ota.m36  ota.m37 ota.m38  ota.r1 ota.r2  ota.c1 ota.c2
    ota.c3 ota.c4  ota.m46 ota.m48  ota.m47 ota.m66
    cmfb.c1 {cmfb.c2 cmfb.c3 cmfb.c4}  cap.c1 {cap.c2 cap.c11 cap.c12}  cap.c3 cap.c13
} {
    foreach other $others {
        if {$size($one) ne $size($other)} { error "$other differs from $one, which is drawn for both" }
    }
}
if {[dict get $size(cap.c1) m] != 4} { error "the capacitor array holds four units a capacitor" }

# Drawn fingers of a device: finger width, length and count. fold splits each finger
# into narrower ones; parts splits the fingers into equal segments (count of one).
proc fingers {device {fold 1} {parts 1}} {
    array set s $::size($device)
    set count [expr {$s(ng) * $s(m) * $fold}]
    if {$count % $parts} { error "$device: $count fingers do not split into $parts" }
    return [list [expr {double($s(w)) / $s(ng) / $fold}] $s(l) [expr {$count / $parts}]]
}

# Check a bank that shares its source: count the fingers of each drain net (a finger
# lies between two stripes, one of them the source) against the devices, each finger
# folded into fold narrower ones
proc bank {stripes source devices {fold 1}} {
    set count [dict create]
    foreach left [lrange $stripes 0 end-1] right [lrange $stripes 1 end] {
        if {$left ne $source && $right ne $source} { error "bank finger $left-$right has no $source side" }
        dict incr count [expr {$left eq $source ? $right : $left}]
    }
    set finger {}
    foreach {net device} $devices {
        array set s $::size($device)
        set shape [list [expr {double($s(w)) / $s(ng) / $fold}] $s(l)]
        if {$finger eq ""} { set finger $shape }
        if {$shape ne $finger} { error "bank $stripes: $device has fingers $shape, the bank $finger" }
        set want [expr {$s(ng) * $s(m) * $fold}]
        if {![dict exists $count $net] || [dict get $count $net] != $want} {
            error "bank $stripes: $net has [expr {[dict exists $count $net] ? [dict get $count $net] : 0}] fingers, $device needs $want"
        }
    }
    return $stripes
}

# Names of the mirrored side
array set mirror_name {
    inp inn a1p a1n a2p a2n b2p b2n kp kn outp outn xsp xsn ysp ysn csp csn
    sp sn xp xn zp zn op on
}
foreach {left right} [array get mirror_name] { set mirror_name($right) $left }

proc swap {net} {
    if {[info exists ::mirror_name($net)]} { return $::mirror_name($net) }
    return $net
}

# Geometry helpers (um, snapped to the 5 nm grid)
proc snap {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$net ne ""} { lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2] }
}

# Square via of the given Magic contact type, registered on both metals
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {type x y net {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach metal $::via_metals($type) {
        lappend ::shapes [list $metal $net [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
            [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
    }
}

# Routing channels: horizontal Metal3 tracks, one slot a net (a slot may hold a net
# on each side of the axis)
set pitch 0.6
proc channel {name base slots} {
    set ::channel_base($name) $base
    set index 0
    foreach slot $slots {
        foreach net $slot { set ::track_slot($name,$net) $index }
        incr index
    }
    return [expr {$base + $index * $::pitch}]
}
proc track_y {name net} {
    if {![info exists ::track_slot($name,$net)]} { error "channel $name has no track for $net" }
    expr {$::channel_base($name) + $::track_slot($name,$net) * $::pitch}
}
proc touch {name net x} { lappend ::track_points($name,$net) $x }

# Vertical Metal2 from y1 to the track of net, with the via
proc stub {name net x y1 {half 0.1}} {
    set y [track_y $name $net]
    if {$y > $y1} { set top [expr {$y + 0.15}]; set bottom [expr {$y1 - 0.15}] } else { set top [expr {$y1 + 0.15}]; set bottom [expr {$y - 0.15}] }
    rect m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top $net
    via via2 $x $y $net
    touch $name $net $x
}

# Vertical Metal4 joining the tracks of net in the listed channels
proc link {net x names} {
    set ys {}
    foreach name $names {
        set y [track_y $name $net]
        lappend ys $y
        via via3 $x $y $net
        touch $name $net $x
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}] $net
}

# Metal4 from a point up or down to a track, with via3
proc drop {name net x y1} {
    set y [track_y $name $net]
    if {$y > $y1} { set top [expr {$y + 0.15}]; set bottom [expr {$y1 - 0.15}] } else { set top [expr {$y1 + 0.15}]; set bottom [expr {$y - 0.15}] }
    rect m4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top $net
    via via3 $x $y $net
    touch $name $net $x
}

proc draw_tracks {} {
    foreach key [array names ::track_points] {
        lassign [split $key ,] name net
        set xs [lsort -real $::track_points($key)]
        set y [track_y $name $net]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.14}] $net
    }
}

# Device cells from the kit's generators, one a geometry; joined 0 leaves each gate
# with a Metal1 pad of its own
proc device_cell {type w l nf gate {joined 1}} {
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}_$gate[expr {$joined ? "" : "_split"}]"]
    if {[lsearch -exact $::cells $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set top [expr {$gate eq "up"}]
        set params [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] viagate 0 conn_gates $joined doports 0]]
        sg13g2::sg13_lv_${type}_draw $params
        lappend ::cells $name
        load mdac_core
    }
    return $name
}
set cells {}

# One transistor: fingers centred at xc, diffusion centred at yc, gate contacts on the
# gate side (up or down), sources and drains to the other side. stripes lists the net
# of each source or drain stripe from left to right; pin is the side of the gate pin
# (l, r or both).
proc mos {type w l nf xc yc gate pin stripes gate_net sd_channel gate_channel} {
    if {[llength $stripes] != $nf + 1} { error "$nf fingers need [expr {$nf + 1}] stripes: $stripes" }
    set cell [device_cell $type $w $l $nf $gate]
    set shift [expr {$gate eq "up" ? 0.095 : -0.095}]
    box values [snap $xc]um [snap [expr {$yc + $shift}]]um [snap $xc]um [snap [expr {$yc + $shift}]]um
    getcell $cell child 0 0
    set p [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $p / 2.0}]
    set last [expr {$xc + $nf * $p / 2.0}]
    set reach [expr {$w / 2.0 - 0.03}]
    set sd_end [expr {$gate eq "up" ? $yc - $reach : $yc + $reach}]
    set i 0
    foreach net $stripes {
        set x [expr {$first + $i * $p}]
        lappend ::shapes [list m2 $net [snap [expr {$x - 0.1}]] [snap [expr {$yc - $reach}]] \
            [snap [expr {$x + 0.1}]] [snap [expr {$yc + $reach}]]]
        stub $sd_channel $net $x $sd_end
        incr i
    }
    set bar [expr {$gate eq "up" ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    set pins [expr {$pin eq "both" ? {l r} : $pin}]
    foreach side $pins {
        if {$side eq "l"} { set xg [expr {$first - 0.6}]; set from $first } else { set xg [expr {$last + 0.6}]; set from $last }
        rect m1 [expr {min($from, $xg)}] [expr {$bar - 0.08}] [expr {max($from, $xg)}] [expr {$bar + 0.08}]
        rect m1 [expr {$xg - 0.15}] [expr {$bar - 0.15}] [expr {$xg + 0.15}] [expr {$bar + 0.15}]
        via via1 $xg $bar $gate_net
        stub $gate_channel $gate_net $xg $bar
    }
    lappend ::devices [list $type $xc $yc $w $l $nf]
    return [list $first $last]
}

# A bank whose fingers have gates on more than one net: gate_of names the gate of
# each drain net. Neighbouring fingers of one gate share a pad, and each pad rises or
# falls from the middle of a finger, clear of the stripes, to its track.
proc split_mos {type w l nf xc yc gate stripes source gate_of sd_channel gate_channel} {
    if {[llength $stripes] != $nf + 1} { error "$nf fingers need [expr {$nf + 1}] stripes: $stripes" }
    set cell [device_cell $type $w $l $nf $gate 0]
    set shift [expr {$gate eq "up" ? 0.095 : -0.095}]
    box values [snap $xc]um [snap [expr {$yc + $shift}]]um [snap $xc]um [snap [expr {$yc + $shift}]]um
    getcell $cell child 0 0
    set p [expr {$l + 0.38}]
    set first [expr {$xc - $nf * $p / 2.0}]
    set reach [expr {$w / 2.0 - 0.03}]
    set sd_end [expr {$gate eq "up" ? $yc - $reach : $yc + $reach}]
    set i 0
    foreach net $stripes {
        set x [expr {$first + $i * $p}]
        lappend ::shapes [list m2 $net [snap [expr {$x - 0.1}]] [snap [expr {$yc - $reach}]] \
            [snap [expr {$x + 0.1}]] [snap [expr {$yc + $reach}]]]
        stub $sd_channel $net $x $sd_end
        incr i
    }

    # gate of each finger, then runs of one gate
    set gates {}
    foreach left [lrange $stripes 0 end-1] right [lrange $stripes 1 end] {
        lappend gates [dict get $gate_of [expr {$left eq $source ? $right : $left}]]
    }
    set runs {}
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
            lappend runs [list $start [expr {$i - 1}] [lindex $gates $start]]
            set start $i
        }
    }

    set bar [expr {$gate eq "up" ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    set half [expr {$l / 2.0 - 0.02}]
    foreach run $runs {
        lassign $run from to net
        set x1 [expr {$first + ($from + 0.5) * $p - $half}]
        set x2 [expr {$first + ($to + 0.5) * $p + $half}]
        rect m1 $x1 [expr {$bar - 0.08}] $x2 [expr {$bar + 0.08}]
        set xg [expr {$first + (($from + $to) / 2 + 0.5) * $p}]
        rect m1 [expr {$xg - 0.15}] [expr {$bar - 0.15}] [expr {$xg + 0.15}] [expr {$bar + 0.15}]
        via via1 $xg $bar $net
        stub $gate_channel $net $xg $bar
    }
    lappend ::devices [list $type $xc $yc $w $l $nf]
    return [list $first [expr {$first + $nf * $p}]]
}

# A device and its mirror image about the axis (x = 0), nets of the other side
proc pair {type w l nf xc yc gate stripes gate_net sd_channel gate_channel} {
    mos $type $w $l $nf $xc $yc $gate l $stripes $gate_net $sd_channel $gate_channel
    set mirrored {}
    foreach net [lreverse $stripes] { lappend mirrored [swap $net] }
    mos $type $w $l $nf [expr {-$xc}] $yc $gate r $mirrored [swap $gate_net] $sd_channel $gate_channel
}

# Width from the outer stripe to the far side of the gate pin
proc span {l nf} { expr {$nf * ($l + 0.38) + 0.6} }

# Substrate or well tie strip at y from x1 to x2, contacted on Metal1
proc tie {kind x1 y x2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
# Tie strip joined to a track by via1 and a Metal2 stub at x
proc tie_stub {name net x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y $net
    stub $name $net $x $y
}

# Tap on the top plate (Metal6) of a MIM cap: a Metal6 tab out of the plate edge at
# (x, y) in direction dir (n, s, e, w), TopVia1 onto a Metal5 island clear of the bottom
# plate, and via4 to a Metal4 drop into a track
proc top_tap {x y dir reach net name} {
    array set step {n {0 1} s {0 -1} e {1 0} w {-1 0}}
    lassign $step($dir) dx dy
    set ix [expr {$x + $dx * $reach}]; set iy [expr {$y + $dy * $reach}]
    set tx [expr {$x + $dx * ($reach + 0.63)}]; set ty [expr {$y + $dy * ($reach + 0.63)}]
    set bx [expr {$x - $dx * 0.3}]; set by [expr {$y - $dy * 0.3}]
    if {$dx == 0} {
        rect m6 [expr {$x - 0.82}] [expr {min($by, $ty)}] [expr {$x + 0.82}] [expr {max($by, $ty)}]
    } else {
        rect m6 [expr {min($bx, $tx)}] [expr {$y - 0.82}] [expr {max($bx, $tx)}] [expr {$y + 0.82}]
    }
    rect via5 [expr {$ix - 0.31}] [expr {$iy - 0.31}] [expr {$ix + 0.31}] [expr {$iy + 0.31}]
    # island runs on toward the track for via4
    set ny [track_y $name $net]
    set sy [expr {$ny > $iy ? 1 : -1}]
    set vy [expr {$iy + $sy * 0.75}]
    rect m5 [expr {$ix - 0.31}] [expr {min($iy, $vy + $sy * 0.25)}] [expr {$ix + 0.31}] [expr {max($iy, $vy + $sy * 0.25)}] $net
    via via4 $ix $vy $net
    drop $name $net $ix $vy
}

# Tap on the bottom plate (Metal5): a tab out of the plate edge and via4 to a drop
proc bottom_tap {x y dir reach net name} {
    array set step {n {0 1} s {0 -1} e {1 0} w {-1 0}}
    lassign $step($dir) dx dy
    set ex [expr {$x + $dx * $reach}]; set ey [expr {$y + $dy * $reach}]
    if {$dx == 0} {
        rect m5 [expr {$x - 0.5}] [expr {min($y, $ey + $dy * 0.25)}] [expr {$x + 0.5}] [expr {max($y, $ey + $dy * 0.25)}] $net
    } else {
        rect m5 [expr {min($x, $ex + $dx * 0.25)}] [expr {$y - 0.5}] [expr {max($x, $ex + $dx * 0.25)}] [expr {$y + 0.5}] $net
    }
    via via4 $ex $ey $net
    drop $name $net $ex $ey
}

# MIM cap from the kit's generator, centred at (x, y)
proc mim {w l x y} {
    set name [string map {. p} "mim_w${w}_l$l"]
    if {[lsearch -exact $::cells $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        lappend ::cells $name
        load mdac_core
    }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $name child 0 0
}

# Port label on the track of net, just outside the given point
proc label_track {name net x} {
    set y [track_y $name $net]
    set x [expr {$x - 0.5}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c metal3
    touch $name $net $x
}

# ------------------------------------------------------------------
load mdac_core -silent
drc off

# Unit capacitor array: C1 and C2 of both sides in a 4 x 4 core (columns 1 and 2 on
# the left, 3 and 4 their mirror image) with a ring of dummy units, all on a Metal5
# ring at vss. Each active unit taps into the gap on its outer side, where Metal4 lines
# run up to the signal channel.
lassign $size(cap.c1) - unit_w - unit_l - unit_count
set plate [expr {$unit_w / 2.0 + 0.6}]
set top_plate [expr {$unit_w / 2.0 - 0.2}]
set gap 6.0
set pitch_x [expr {2 * $plate + $gap}]
set pitch_y [expr {2 * $plate + 2.4}]
set ring_width 1.5
set array_y0 [expr {$ring_width + 1.0 + $plate}]
set ring_outer [expr {3 * $pitch_x - $gap / 2.0 + 1.0 + $ring_width}]
set ring_top [expr {$array_y0 + 5 * $pitch_y + $plate + 1.0 + $ring_width}]

# Offsets of the Metal4 lines in a gap from its outer edge. A vss line keeps the
# output-side plate a2p off inp, and a1p stands between inp and b2p: a coupling from
# inp to a2p or b2p would take charge from the moving plates into the virtual ground.
array set gap_line {a2p 1.0 vss 1.8 inp 2.6 a1p 3.4 b2p 4.2}

# the Ck band and the signal channel above the array
lassign $size(cap.c3) - ck_w
set ck_plate [expr {$ck_w / 2.0 + 0.6}]
set ck_y [expr {$ring_top + 1.0 + $ck_plate}]
set sg_base [expr {$ck_y + $ck_plate + 1.2}]
# track order: inp only beside a1p and a quiet level, the moving plates apart from it
set sg_top [channel sg $sg_base {vss {a2p a2n} vcm_b {b2p b2n} {a1p a1n} {inp inn} vcm outp {kp kn}
    outn {xsp xsn} {ysp ysn} {csp csn} cmc vdda}]

for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        set x [expr {($c - 2.5) * $pitch_x}]
        set y [expr {$array_y0 + $r * $pitch_y}]
        mim $unit_w $unit_l $x $y
        if {$c == 0 || $c == 5 || $r == 0 || $r == 5} {
            # dummy: bottom plate bridged onto the ring, top plate dropped onto it
            if {$c == 0 || $c == 5} {
                set s [expr {$c == 0 ? -1 : 1}]
                set edge [expr {$x + $s * $plate}]
                rect m5 [expr {min($edge, $edge + $s * 1.2)}] [expr {$y - 2}] [expr {max($edge, $edge + $s * 1.2)}] [expr {$y + 2}] vss
                set rx [expr {$s * ($ring_outer - $ring_width / 2.0)}]
                rect m6 [expr {min($x + $s * ($top_plate - 0.3), $rx + $s * 0.63)}] [expr {$y - 0.82}] \
                    [expr {max($x + $s * ($top_plate - 0.3), $rx + $s * 0.63)}] [expr {$y + 0.82}]
                rect via5 [expr {$rx - 0.31}] [expr {$y - 0.31}] [expr {$rx + 0.31}] [expr {$y + 0.31}]
            } else {
                set s [expr {$r == 0 ? -1 : 1}]
                set edge [expr {$y + $s * $plate}]
                rect m5 [expr {$x - 2}] [expr {min($edge, $edge + $s * 1.2)}] [expr {$x + 2}] [expr {max($edge, $edge + $s * 1.2)}] vss
                set ry [expr {$r == 0 ? $ring_width / 2.0 : $ring_top - $ring_width / 2.0}]
                rect m6 [expr {$x - 0.82}] [expr {min($y + $s * ($top_plate - 0.3), $ry + $s * 0.63)}] \
                    [expr {$x + 0.82}] [expr {max($y + $s * ($top_plate - 0.3), $ry + $s * 0.63)}]
                rect via5 [expr {$x - 0.31}] [expr {$ry - 0.31}] [expr {$x + 0.31}] [expr {$ry + 0.31}]
            }
            continue
        }
        # active unit: checkerboard of C1 and C2 in each half
        set is_c1 [expr {($c == 1 || $c == 4) ? ($r % 2) : 1 - ($r % 2)}]
        if {$is_c1} { set top inp; set bottom a1p } else { set top b2p; set bottom a2p }
        if {$c >= 3} { set top [swap $top]; set bottom [swap $bottom] }
        set s [expr {$c <= 2 ? -1 : 1}]
        set outer [expr {$x + $s * ($plate + $gap)}]
        set tx [expr {$outer - $s * $gap_line([expr {$c <= 2 ? $top : [swap $top]}])}]
        set bx [expr {$outer - $s * $gap_line([expr {$c <= 2 ? $bottom : [swap $bottom]}])}]
        # bottom plate tab, upper part of the unit
        rect m5 [expr {min($x + $s * $plate, $bx + $s * 0.31)}] [expr {$y + 4 - 0.31}] \
            [expr {max($x + $s * $plate, $bx + $s * 0.31)}] [expr {$y + 4 + 0.31}] $bottom
        via via4 $bx [expr {$y + 4}] $bottom
        drop sg $bottom $bx [expr {$y + 4}]
        # top plate tab, lower part of the unit
        rect m6 [expr {min($x + $s * ($top_plate - 0.3), $tx + $s * 0.63)}] [expr {$y - 2.82}] \
            [expr {max($x + $s * ($top_plate - 0.3), $tx + $s * 0.63)}] [expr {$y - 1.18}]
        rect via5 [expr {$tx - 0.31}] [expr {$y - 2.31}] [expr {$tx + 0.31}] [expr {$y - 1.69}]
        rect m5 [expr {$tx - 0.31}] [expr {$y - 3.0}] [expr {$tx + 0.31}] [expr {$y - 1.69}] $top
        via via4 $tx [expr {$y - 2.75}] $top
        drop sg $top $tx [expr {$y - 2.75}]
    }
}

# shield lines in the gaps, from ring to ring
foreach c {1 2 3 4} {
    set s [expr {$c <= 2 ? -1 : 1}]
    set outer [expr {($c - 2.5) * $pitch_x + $s * ($plate + $gap)}]
    set x [expr {$outer - $s * $gap_line(vss)}]
    rect m4 [expr {$x - 0.1}] [expr {$ring_width / 2.0 - 0.25}] [expr {$x + 0.1}] [expr {$ring_top - $ring_width / 2.0 + 0.25}] vss
    via via4 $x [expr {$ring_width / 2.0}] vss
    via via4 $x [expr {$ring_top - $ring_width / 2.0}] vss
}

# Metal5 vss lines between the rows, from ring to ring: they take the side coupling of
# the bottom plates of one row to the next (a1p to a2p would act as an uncharged part
# of C2)
set ring_in [expr {$ring_outer - $ring_width}]
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$array_y0 + ($r + 0.5) * $pitch_y}]
    rect m5 -$ring_in [expr {$y - 0.5}] $ring_in [expr {$y + 0.5}] vss
}

# ring
rect m5 -$ring_outer 0 $ring_outer $ring_width vss
rect m5 -$ring_outer [expr {$ring_top - $ring_width}] $ring_outer $ring_top vss
rect m5 -$ring_outer 0 -$ring_in $ring_top vss
rect m5 $ring_in 0 $ring_outer $ring_top vss

# Ck of each side above the array: top plate a1p, bottom plate kp
set ck_x 8.0
foreach s {-1 1} {
    set x [expr {$s * $ck_x}]
    mim $ck_w $ck_w $x $ck_y
    set a1 [expr {$s < 0 ? "a1p" : "a1n"}]
    set k [expr {$s < 0 ? "kp" : "kn"}]
    top_tap [expr {$x + $s * ($ck_w / 2.0 - 0.2)}] $ck_y [expr {$s < 0 ? "w" : "e"}] 2.3 $a1 sg
    bottom_tap [expr {$x - $s * $ck_plate}] $ck_y [expr {$s < 0 ? "e" : "w"}] 0.9 $k sg
}

# Place devices outward from the axis on the left and mirror them; a PMOS item names
# its well's net. Returns the next free x on the left and the PMOS placed.
proc half_row {cursor yc gate sd_channel gate_channel items} {
    set placed {}
    foreach item $items {
        lassign $item type key split stripes gate_net well
        lassign [fingers $key {*}$split] w l nf
        set last $cursor
        set first [expr {$last - $nf * ($l + 0.38)}]
        pair $type $w $l $nf [expr {($first + $last) / 2.0}] $yc $gate $stripes $gate_net $sd_channel $gate_channel
        if {$type eq "pmos"} { lappend placed [list $first $last $w $stripes $well] }
        set cursor [expr {$first - 1.2}]
    }
    return [list $cursor $placed]
}

# N-well over consecutive PMOS of one well net, with its tie strip below (gates up)
# or above (gates down) the diffusion, on both sides of the axis
proc wells {placed yc gate tie_offset sd_channel} {
    set groups {}
    foreach device $placed {
        lassign $device first last w stripes well
        if {[llength $groups] && [lindex $groups end 0] eq $well} {
            lassign [lindex $groups end] - gfirst glast gw members
            lset groups end [list $well [expr {min($first, $gfirst)}] [expr {max($last, $glast)}] [expr {max($w, $gw)}] [concat $members [list $device]]]
        } else {
            lappend groups [list $well $first $last $w [list $device]]
        }
    }
    set sign [expr {$gate eq "up" ? -1 : 1}]
    foreach group $groups {
        lassign $group well first last w members
        foreach side {-1 1} {
            set tie_y [expr {$yc + $sign * $tie_offset}]
            set far [expr {$tie_y + $sign * 0.39}]
            set near [expr {$yc - $sign * ($w / 2.0 + 0.35)}]
            set x1 [expr {$first - 0.46}]; set x2 [expr {$last + 0.46}]
            if {$side > 0} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
            rect nwell $x1 [expr {min($far, $near)}] $x2 [expr {max($far, $near)}]
            tie n [expr {$x1 + 0.31}] $tie_y [expr {$x2 - 0.31}]
            set net [expr {$side < 0 ? $well : [swap $well]}]
            set joined 0
            foreach device $members {
                lassign $device dfirst dlast dw stripes
                set p [expr {($dlast - $dfirst) / ([llength $stripes] - 1)}]
                set i 0
                foreach stripe $stripes {
                    if {$stripe eq $well} {
                        set x [expr {-$side * ($dfirst + $i * $p)}]
                        set end [expr {$yc + $sign * ($dw / 2.0 - 0.1)}]
                        rect m1 [expr {$x - 0.15}] [expr {min($end, $tie_y)}] [expr {$x + 0.15}] [expr {max($end, $tie_y)}]
                        set joined 1
                    }
                    incr i
                }
            }
            if {!$joined} {
                set x [expr {$side < 0 ? $first - 0.6 : -$first + 0.6}]
                rect m1 [expr {min($x, $x1 + 0.31)}] [expr {$tie_y - 0.08}] [expr {max($x, $x2 - 0.31)}] [expr {$tie_y + 0.08}]
                tie_stub $sd_channel $net $x $tie_y
            }
        }
    }
}

# Row of switches: NMOS and PMOS side by side, gates up to the clock channel,
# sources and drains down to the signal channel
set s1_y [expr {$sg_top - $pitch + 4.0}]
set ck_base [expr {$s1_y + 3.0}]
set ck_top [channel ck $ck_base {p1e_h p2_h pr_h init_h init_n p2_n p1e_n pr_n}]
# pr_n drives nothing in the core; its port is a short track
touch ck pr_n -2.0
touch ck pr_n 2.0

# The output short is split into one finger a side, so that outp and outn each get
# one stripe. b2p takes the inner stripes of its switches, the smaller share of their
# junctions, because its parasitic sets Ck.
lassign [half_row -0.6 $s1_y up sg ck {
    {nmos cap.m21 {1 2} {outp outn} pr_h}
    {nmos cap.m1 1 {outp inp outp} p1e_h}
    {nmos init.n 1 {vcm inp} init_h}
    {pmos init.p 1 {vcm inp} init_n vdda}
    {nmos cap.m3 1 {a1p b2p a1p} p2_h}
    {pmos cap.m4 2 {a1p b2p a1p b2p a1p} p2_n a1p}
    {nmos cap.m2 1 {vcm_b b2p vcm_b} p1e_h}
    {nmos cap.m7 1 {kp vcm_b} p2_h}
    {nmos cap.m5 1 {outp a2p outp} p2_h}
    {pmos cap.m6 2 {outp a2p outp a2p outp} p2_n outp}
    {nmos cmfb.m3 1 {xsp outp} p2_h}
    {nmos cmfb.m28 1 {csp outp} init_n}
    {nmos cmfb.m1 1 {vcm xsp} p1e_h}
    {nmos cmfb.m6 1 {xsp vcm} init_h}
    {nmos cmfb.m22 1 {vcm csp} init_h}
    {pmos cmfb.m4 1 {outp xsp} p2_n vdda}
    {pmos cmfb.m29 1 {csp outp} init_h vdda}
    {pmos cmfb.m24 1 {xsp vcm} init_n vdda}
    {pmos cmfb.m26 2 {csp vcm csp} init_n vdda}
    {pmos cmfb.m2 1 {vdda ysp} p1e_n vdda}
    {pmos cmfb.m5 1 {cmc ysp} p2_n vdda}
    {pmos cmfb.m7 1 {ysp vdda} init_n vdda}
}] s1_end s1_pmos
# the common-mode preset switch has no partner: it closes the vdda well on the left
lassign [fingers cmfb.m21] w l nf
set last $s1_end
set first [expr {$last - $nf * ($l + 0.38)}]
mos pmos $w $l $nf [expr {($first + $last) / 2.0}] $s1_y up l {cmc vdda} init_n sg ck
lappend s1_pmos [list $first $last $w {cmc vdda} vdda]
wells $s1_pmos $s1_y up 2.6 sg
set s1_end [expr {$first - 1.2}]

# substrate tie under the row
set tie_y [expr {$s1_y - 3.4}]
tie p [expr {$s1_end}] $tie_y [expr {-$s1_end}]
tie_stub sg vss [expr {$s1_end + 0.3}] $tie_y
tie_stub sg vss [expr {-$s1_end - 0.3}] $tie_y

# ------------------------------------------------------------------
# OTA. Rows from the input pair up to the bias mirrors; each channel lies between two
# rows, and a net that two channels carry is joined by a Metal4 link.

# input pair, lower half of the common-centroid quad, with the cascodes interdigitated
# beside it (gates down)
set k0_base $ck_top
# inp and inn each between a supply and vcn, so that both see the same neighbours
set k0_top [channel k0 $k0_base {vss inp vcn inn vdda kd}]
lassign [fingers ota.m3 1 2] cw cl cnf
set o1_y [expr {$k0_top - $pitch + $cw / 2.0 + 0.8}]
lassign [fingers ota.m1 1 2] qw ql qnf
set quad_inner 0.5
set quad_first [expr {-$quad_inner - $qnf * ($ql + 0.38)}]
set quad_stripes {}
for {set i 0} {$i <= $qnf} {incr i} { lappend quad_stripes [expr {$i % 2 ? "tail" : "sn"}] }
set tie_y [expr {$o1_y + $cw / 2.0 + 0.6}]
set k1_base [expr {$tie_y + 0.6}]
set k1_top [channel k1 $k1_base {init_h vss kd tail sp sn xp xn}]
pair nmos $qw $ql $qnf [expr {($quad_first - $quad_inner) / 2.0}] $o1_y down $quad_stripes inn k1 k0
lassign [half_row [expr {$quad_first - 1.2}] $o1_y down k1 k0 {
    {nmos ota.m3 {1 2} {xp sn xp} vcn}
    {nmos ota.m3 {1 2} {xn sp xn} vcn}
    {nmos ota.m37 1 {vss xp} kd}
    {nmos ota.m35 1 {kd vss} inp}
}] o1_end -
tie p $o1_end $tie_y [expr {-$o1_end}]
tie_stub k1 vss [expr {$o1_end + 0.3}] $tie_y
tie_stub k1 vss [expr {-$o1_end - 0.3}] $tie_y
set o1_tie_y $tie_y

# upper half of the quad, half a finger pitch outward so that its stubs fall between
# those of the lower half (gates up)
set o2_y [expr {$k1_top - $pitch + 0.5 + $qw / 2.0}]
set shift [expr {($ql + 0.38) / 2.0}]
set quad_stripes {}
for {set i 0} {$i <= $qnf} {incr i} { lappend quad_stripes [expr {$i % 2 ? "tail" : "sp"}] }
set k2_base [expr {$o2_y + $qw / 2.0 + 0.9}]
set k2_top [channel k2 $k2_base {{inp inn} vdda {outp outn} {zp zn} xp xn vcn pb vcn2 pd ctl pe kd}]
pair nmos $qw $ql $qnf [expr {($quad_first - $quad_inner) / 2.0 - $shift}] $o2_y up $quad_stripes inp k1 k2

# PMOS loads and mirrors (gates up)
lassign [fingers ota.m7] ow ol onf
set o3_y [expr {$k2_top - $pitch + $ow / 2.0 + 1.2}]
set k3a_base [expr {$o3_y + $ow / 2.0 + 0.9}]
set k3a_top [channel k3a $k3a_base {{xp xn} pb pe pd init_n}]
set k3b_top [channel k3b $k3a_top {pd pe vss op on {outp outn} tail ctl vcn2 vcn cmtail vdda lsa lsb}]
# pb bank: sources on the even stripes, pb in the middle, the load pairs interdigitated
lassign [fingers ota.m5] bw bl -
set bank [bank {vdda xn vdda xp vdda xn vdda xp vdda xn vdda xp vdda vcn vdda pb vdda vcn2 vdda xn vdda xp vdda xn vdda xp vdda xn vdda xp vdda} vdda \
    {xn ota.m5 xp ota.m6 vcn ota.m13 pb ota.m11 vcn2 ota.m23}]
set pb_nf [expr {[llength $bank] - 1}]
lassign [mos pmos $bw $bl $pb_nf 0 $o3_y up both $bank pb k2 k3a] pb_first pb_last
# pd bank on the left: mirror of the common-mode amplifier output
lassign [fingers ota.m17] dw dl -
set pd_bank [bank {vdda pd vdda ctl vdda ctl vdda pd vdda} vdda {pd ota.m17 ctl ota.m25}]
set pd_nf [expr {[llength $pd_bank] - 1}]
set last [expr {$pb_first - 1.2}]
set first [expr {$last - $pd_nf * ($dl + 0.38)}]
mos pmos $dw $dl $pd_nf [expr {($first + $last) / 2.0}] $o3_y up l $pd_bank pd k2 k3a
set left_end [expr {$first - 1.2}]
# pe diode and the pb-gated source of kd on the right
lassign [fingers ota.m33] ew el enf
set first [expr {$pb_last + 1.2}]
set last [expr {$first + $enf * ($el + 0.38)}]
mos pmos $ew $el $enf [expr {($first + $last) / 2.0}] $o3_y up r {pe vdda pe vdda pe} pe k2 k3a
lassign [fingers ota.m34] kw kl knf
set first [expr {$last + 1.2}]
set last [expr {$first + $knf * ($kl + 0.38)}]
mos pmos $kw $kl $knf [expr {($first + $last) / 2.0}] $o3_y up r {vdda kd} pb k2 k3a
set right_end [expr {$last + 1.2}]
# output devices at the same distance on both sides
set out_inner [expr {max(-$left_end, $right_end)}]
set out_stripes {}
for {set i 0} {$i <= $onf} {incr i} { lappend out_stripes [expr {$i % 2 ? "vdda" : "outp"}] }
set out_first [expr {-$out_inner - $onf * ($ol + 0.38)}]
pair pmos $ow $ol $onf [expr {($out_first - $out_inner) / 2.0}] $o3_y up $out_stripes xp k2 k3a

# init switches between each output and its PMOS gate: the PMOS halves outside the
# output devices in their well, the NMOS halves straight below in the row of the upper
# quad, so that both halves drop onto the same k2 tracks
lassign [half_row [expr {$out_first - 1.2}] $o3_y up k2 k3a {
    {pmos ota.m47 1 {outp xp} init_n vdda}
}] - init_pmos
lassign [lindex $init_pmos 0] init_first init_last
half_row $init_last $o2_y down k2 k1 {
    {nmos ota.m46 1 {outp xp} init_h}
}
# run the tie of the lower quad row out under the NMOS halves, which have no tie of
# their own within the latch-up distance
tie p [expr {$init_first - 0.9}] $o1_tie_y $o1_end
tie p [expr {-$o1_end}] $o1_tie_y [expr {-$init_first + 0.9}]
set o3_well [expr {-$init_first + 0.46}]
set tie_y [expr {$o3_y - $ow / 2.0 - 0.6}]
rect nwell -$o3_well [expr {$tie_y - 0.39}] $o3_well [expr {$o3_y + $ow / 2.0 + 0.35}]
tie n [expr {-$o3_well + 0.31}] $tie_y [expr {$o3_well - 0.31}]
tie_stub k2 vdda [expr {$pb_first - 0.6}] $tie_y
tie_stub k2 vdda [expr {$pb_last + 0.6}] $tie_y

# nulling resistors beside the output devices, outside the well: segments in series,
# both ends at the bottom
lassign $size(ota.r1) - rw - rl
set segments 20
set seg_l [expr {double($rl) / $segments}]
set rname rsil_series
load $rname -silent
box values 0 0 0 0
sg13g2::rsil_draw [dict merge [sg13g2::rsil_defaults] [list w $rw l $seg_l nx $segments guard 0 bar 0 vias 0 doports 0]]
load mdac_core
set seg_pitch 0.68
set head [expr {$seg_l / 2.0 + 0.2}]
set r_x [expr {$o3_well + 1.5 + ($segments - 1) * $seg_pitch / 2.0 + 0.5}]
foreach s {-1 1} {
    set x0 [expr {$s * $r_x}]
    box values [snap $x0]um [snap $o3_y]um [snap $x0]um [snap $o3_y]um
    getcell $rname child 0 0
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x0 + ($i - ($segments - 1) / 2.0) * $seg_pitch}]
        set yh [expr {$i % 2 ? $o3_y - $head : $o3_y + $head}]
        rect m1 [expr {$xa - 0.23}] [expr {$yh - 0.105}] [expr {$xa + $seg_pitch + 0.23}] [expr {$yh + 0.105}]
    }
    set inner [expr {$x0 - $s * ($segments - 1) / 2.0 * $seg_pitch}]
    set outer [expr {$x0 + $s * ($segments - 1) / 2.0 * $seg_pitch}]
    # only the two ends of the chain get via1, so no Metal2 stays below its minimum area
    foreach x [list $inner $outer] {
        rect m1 [expr {$x - 0.23}] [expr {$o3_y - $head - 0.15}] [expr {$x + 0.23}] [expr {$o3_y - $head + 0.15}]
    }
    via via1 $inner [expr {$o3_y - $head}] [expr {$s < 0 ? "xp" : "xn"}]
    via via1 $outer [expr {$o3_y - $head}] [expr {$s < 0 ? "zp" : "zn"}]
    stub k2 [expr {$s < 0 ? "xp" : "xn"}] $inner [expr {$o3_y - $head}]
    stub k2 [expr {$s < 0 ? "zp" : "zn"}] $outer [expr {$o3_y - $head}]
}

# NMOS current sinks, cascodes and the common-mode amplifier (sources and drains down)
lassign [fingers ota.m18] xw xl xnf
lassign [fingers ota.m20] nw nl -
set o4_y [expr {$k3b_top + $xw / 2.0 + 0.6}]
set k4_base [expr {$o4_y + $xw / 2.0 + 0.9}]
set k4_top [channel k4 $k4_base {vdda cmc lsb lsa vcn ctl vcn2 ib vs}]
set sink [bank {vss op vss on vss op vss on vss op vss on vss op vss on vss op vss on vss op vss on vss op vss on vss op vss on vss} vss \
    {op ota.m21 on ota.m20}]
set sink_nf [expr {[llength $sink] - 1}]
lassign [mos nmos $nw $nl $sink_nf 0 $o4_y up both $sink ib k3b k4] sink_first sink_last
lassign [half_row [expr {$sink_first - 1.2}] $o4_y up k3b k4 {
    {nmos ota.m18 1 {outp op outp} vcn2}
}] cursor -
# ctl mirror of the tail on the left
lassign [fingers ota.m28] tw tl -
set ctl_bank [bank {vss tail vss tail vss tail vss ctl vss ctl vss tail vss tail vss tail vss} vss {tail ota.m28 ctl ota.m27}]
set ctl_nf [expr {[llength $ctl_bank] - 1}]
set last $cursor
set first [expr {$last - $ctl_nf * ($tl + 0.38)}]
mos nmos $tw $tl $ctl_nf [expr {($first + $last) / 2.0}] $o4_y up l $ctl_bank ctl k3b k4
set o4_left [expr {$first - 1.2}]
# diodes and the common-mode amplifier on the right
set first [expr {-$cursor}]
foreach item {
    {ota.m22 1 {vss vcn2} vcn2}
    {ota.m12 1 {tail vcn} vcn}
    {ota.m14 2 {pe cmtail pe} lsa}
    {ota.m14 2 {pd cmtail pd} lsb}
    {ota.m29 1 {lsa vdda} cmc}
    {ota.m29 1 {vdda lsb} vdda}
} {
    lassign $item key fold stripes gate_net
    lassign [fingers $key $fold] w l nf
    set last [expr {$first + $nf * ($l + 0.38)}]
    mos nmos $w $l $nf [expr {($first + $last) / 2.0}] $o4_y up r $stripes $gate_net k3b k4
    set first [expr {$last + 1.2}]
}
set o4_right $first
set tie_y [expr {$o4_y - $xw / 2.0 - 0.6}]
tie p $o4_left $tie_y $o4_right
tie_stub k3b vss [expr {$o4_left + 0.3}] $tie_y
tie_stub k3b vss [expr {$o4_right - 0.3}] $tie_y

# bias mirror bank from ib (gates down, sharing the ib track), the tail of the slow
# pair at its left end, and the slow tail share in two halves beside it
lassign [fingers ota.m0] mw ml -
set o5_y [expr {$k4_top - $pitch + $mw / 2.0 + 0.9}]
set k5_base [expr {$o5_y + $mw / 2.0 + 1.2}]
set k5_top [channel k5 $k5_base {vss tail pb cmtail itail ib lsa lsb nf vs init_h kd kib}]
set mirror [bank {itail vss lsa vss lsa vss tail vss cmtail vss tail vss tail vss cmtail vss ib vss pb vss cmtail vss tail vss tail vss cmtail vss tail vss lsb vss lsb vss} vss \
    {itail ota.m49 lsa ota.m31 tail ota.m9 cmtail ota.m16 ib ota.m0 pb ota.m10 lsb ota.m32}]
set mirror_nf [expr {[llength $mirror] - 1}]
lassign [mos nmos $mw $ml $mirror_nf 0 $o5_y down both $mirror ib k5 k4] mirror_first mirror_last
lassign [half_row [expr {$mirror_first - 1.2}] $o5_y down k5 k4 {
    {nmos ota.m44 {1 2} {vss tail vss tail} vs}
}] o5_end -
set tie_y [expr {$o5_y + $mw / 2.0 + 0.6}]
tie p $o5_end $tie_y [expr {-$o5_end}]
tie_stub k5 vss [expr {$o5_end + 0.3}] $tie_y
tie_stub k5 vss [expr {-$o5_end - 0.3}] $tie_y

# Slow common-mode path and the kick of ib (NMOS, gates down): the slow pair ABBA in
# the middle, its folding mirror, the two switches from vs to ib and the kick on the
# left, the integrating capacitor on the right
lassign [fingers ota.m54 2] mos_cap_w mos_cap_l mos_cap_nf
set o6_y [expr {$k5_top - $pitch + $mos_cap_w / 2.0 + 0.9}]
set k6_base [expr {$o6_y + $mos_cap_w / 2.0 + 1.2}]
set k6_top [channel k6 $k6_base {itail ib kib vss vs nf n50 ni vdda kpb pb}]
lassign [fingers ota.m50 2] sw sl -
set slow [bank {n50 itail ni itail n50} itail {n50 ota.m50 ni ota.m51} 2]
set slow_nf [expr {[llength $slow] - 1}]
lassign [split_mos nmos $sw $sl $slow_nf 0 $o6_y down $slow itail {n50 lsa ni lsb} k6 k5] slow_first slow_last
set folding [bank {vs vss nf vss vs} vss {nf ota.m57 vs ota.m58} 2]
set cursor [expr {$slow_first - 1.2}]
foreach item [list [list ota.m57 2 $folding nf] {ota.m45 1 {ib vs} init_h} {ota.m65 1 {vs ib} kd} {ota.m59 1 {ib vdda} kib} {ota.m60 1 {kib vss} ib}] {
    lassign $item key fold stripes gate_net
    lassign [fingers $key $fold] w l -
    set nf [expr {[llength $stripes] - 1}]
    set last $cursor
    set first [expr {$last - $nf * ($l + 0.38)}]
    mos nmos $w $l $nf [expr {($first + $last) / 2.0}] $o6_y down l $stripes $gate_net k6 k5
    set cursor [expr {$first - 1.2}]
}
set o6_left $cursor
set first [expr {$slow_last + 1.2}]
set last [expr {$first + $mos_cap_nf * ($mos_cap_l + 0.38)}]
mos nmos $mos_cap_w $mos_cap_l $mos_cap_nf [expr {($first + $last) / 2.0}] $o6_y down r {vss vss vss vss vss} vs k6 k5
set o6_right [expr {$last + 1.2}]
set tie_y [expr {$o6_y + $mos_cap_w / 2.0 + 0.6}]
tie p $o6_left $tie_y $o6_right
tie_stub k6 vss [expr {$o6_left + 0.3}] $tie_y
tie_stub k6 vss [expr {$o6_right - 0.3}] $tie_y

# PMOS of the slow path and the kick of pb (gates up): both mirrors interdigitated in
# one bank, each the mirror image of the other, with the kick devices beside it
lassign [fingers ota.m52 2] tw tl -
set twin [bank {vdda ni vdda n50 vdda ni vdda n50 vdda ni vdda vs vdda nf vdda n50 vdda ni vdda n50 vdda ni vdda n50 vdda} vdda \
    {ni ota.m52 vs ota.m53 n50 ota.m55 nf ota.m56} 2]
set twin_nf [expr {[llength $twin] - 1}]
set o7_y [expr {$k6_top - $pitch + $tw / 2.0 + 1.2}]
set k7_base [expr {$o7_y + $tw / 2.0 + 0.9}]
set k7_top [channel k7 $k7_base {ni n50 kpb pb}]
lassign [split_mos pmos $tw $tl $twin_nf 0 $o7_y up $twin vdda {ni ni vs ni n50 n50 nf n50} k6 k7] twin_first twin_last
lassign [fingers ota.m61] kw kl knf
set last [expr {$twin_first - 1.2}]
set first [expr {$last - $knf * ($kl + 0.38)}]
mos pmos $kw $kl $knf [expr {($first + $last) / 2.0}] $o7_y up l {vss pb} kpb k6 k7
set o7_left $first
lassign [fingers ota.m62] kw kl knf
set first [expr {$twin_last + 1.2}]
set last [expr {$first + $knf * ($kl + 0.38)}]
mos pmos $kw $kl $knf [expr {($first + $last) / 2.0}] $o7_y up r {vdda kpb} pb k6 k7
set vdda_xs [list $first]
set o7_right $last
set tie_y [expr {$o7_y - $tw / 2.0 - 0.6}]
rect nwell [expr {$o7_left - 0.46}] [expr {$tie_y - 0.39}] [expr {$o7_right + 0.46}] [expr {$o7_y + $tw / 2.0 + 0.35}]
tie n [expr {$o7_left - 0.15}] $tie_y [expr {$o7_right + 0.15}]
# join the tie to the vdda stripes on Metal1: the stubs of the row leave no room for
# a stub of its own
set x $twin_first
foreach net $twin {
    if {$net eq "vdda"} { lappend vdda_xs $x }
    set x [expr {$x + $tl + 0.38}]
}
foreach x $vdda_xs {
    rect m1 [expr {$x - 0.15}] $tie_y [expr {$x + 0.15}] [expr {$o7_y - $tw / 2.0 + 0.1}]
}

# Kick capacitors at the ends of the slow path: C3 (vdda over kib) left, C4 (kpb
# over vss) right
lassign $size(ota.c3) - kick_w - kick_l
set kick_plate [expr {$kick_w / 2.0 + 0.6}]
set kick_top [expr {$kick_w / 2.0 - 0.2}]
set kick_x [expr {$ring_outer - $kick_plate}]
set kick_y [expr {($k6_base + $k6_top - $pitch) / 2.0}]
foreach s {-1 1} top {vdda kpb} bottom {kib vss} {
    set x [expr {$s * $kick_x}]
    mim $kick_w $kick_l $x $kick_y
    set in [expr {$s < 0 ? "e" : "w"}]
    top_tap [expr {$x - $s * $kick_top}] [expr {$kick_y - 2.0}] $in 2.0 $top k6
    bottom_tap [expr {$x - $s * $kick_plate}] [expr {$kick_y + 2.0}] $in 2.2 $bottom k6
}

# Miller capacitors beside the output stage: top plate z, bottom plate out
lassign $size(ota.c1) - mw_c - ml_c
set miller_plate [expr {$mw_c / 2.0 + 0.6}]
set miller_x [expr {$ring_outer - $miller_plate}]
set miller_y [expr {$o3_y + 17.0}]
foreach s {-1 1} {
    set x [expr {$s * $miller_x}]
    mim $mw_c $ml_c $x $miller_y
    top_tap [expr {$x - $s * 4.0}] [expr {$miller_y - $mw_c / 2.0 + 0.2}] s 2.0 [expr {$s < 0 ? "zp" : "zn"}] k2
    bottom_tap [expr {$x + $s * 4.0}] [expr {$miller_y - $miller_plate}] s 1.0 [expr {$s < 0 ? "outp" : "outn"}] k2
}

# CMFB capacitors beside the switches: c1 (cmc over sp) below c3 (ysp over xsp)
lassign $size(cmfb.c1) - fw - fl
set cmfb_plate [expr {$fw / 2.0 + 0.6}]
set cmfb_top [expr {$fw / 2.0 - 0.2}]
set cmfb_x 51.0
set cmfb_y1 [expr {$sg_base + $cmfb_plate}]
set cmfb_y2 [expr {$cmfb_y1 + 2 * $cmfb_plate + 1.0}]
foreach s {-1 1} {
    set x [expr {$s * $cmfb_x}]
    mim $fw $fl $x $cmfb_y1
    mim $fw $fl $x $cmfb_y2
    set in [expr {$s < 0 ? "e" : "w"}]
    top_tap [expr {$x - $s * $cmfb_top}] [expr {$cmfb_y1 - 2.0}] $in 2.0 cmc sg
    bottom_tap [expr {$x - $s * $cmfb_plate}] [expr {$cmfb_y1 + 2.0}] $in 2.2 [expr {$s < 0 ? "csp" : "csn"}] sg
    top_tap [expr {$x - $s * $cmfb_top}] [expr {$cmfb_y2 - 2.0}] $in 4.0 [expr {$s < 0 ? "ysp" : "ysn"}] sg
    bottom_tap [expr {$x - $s * $cmfb_plate}] [expr {$cmfb_y2 + 2.0}] $in 4.2 [expr {$s < 0 ? "xsp" : "xsn"}] sg
}

# Links between channels
foreach {net x names} {
    tail   0.0  {k1 k3b k5}
    ib    -1.2  {k4 k5 k6}
    pb     1.2  {k2 k3a k5 k6 k7}
    cmtail 2.4  {k3b k5}
    lsa   -2.4  {k3b k4 k5}
    lsb    3.6  {k3b k4 k5}
    vcn2  -3.6  {k2 k3b k4}
    vcn    4.8  {k0 k2 k3b k4}
    ctl   -4.8  {k2 k3b k4}
    pd     6.0  {k2 k3a k3b}
    pe    -6.0  {k2 k3a k3b}
    kd     7.2  {k0 k1 k2}
    cmc   -7.2  {sg k4}
    vs     6.0  {k4 k5 k6}
    itail -6.0  {k5 k6}
    nf    -7.2  {k5 k6}
    kib   -8.4  {k5 k6}
    ni    -4.8  {k6 k7}
    n50    4.8  {k6 k7}
    kpb    7.2  {k6 k7}
    init_h -28.5 {ck k1 k5}
    init_n 28.5 {ck k3a}
} { link $net $x $names }
# kd climbs to the slow path over a vdda stripe of the pb bank, clear of the xn link
# that its first link runs beside
link kd 15.18 {k2 k5}
foreach {net x names} {
    xp   -8.4  {k1 k2 k3a}
    inp  -9.6  {sg k0 k2}
    outp -10.8 {sg k2 k3b}
} {
    link $net $x $names
    link [swap $net] [expr {-$x}] $names
}

# Supply trunks at both edges; vss also picks up the dummy ring
set vss_x [expr {$ring_outer - $ring_width / 2.0}]
set vdda_x [expr {$ring_outer + 0.9}]
foreach s {-1 1} {
    link vss [expr {$s * $vss_x}] {sg k0 k1 k3b k5 k6}
    rect m4 [expr {$s * $vss_x - 0.1}] [expr {$ring_width / 2.0 - 0.15}] [expr {$s * $vss_x + 0.1}] [track_y sg vss] vss
    via via4 [expr {$s * $vss_x}] [expr {$ring_width / 2.0}] vss
    via via4 [expr {$s * $vss_x}] [expr {$ring_top - $ring_width / 2.0}] vss
    link vdda [expr {$s * $vdda_x}] {sg k0 k2 k3b k4 k6}
}

# Port labels on their tracks
foreach {name net} {
    sg a1p sg a1n sg a2p sg a2n sg kp sg kn sg inp sg inn sg outp sg outn sg cmc sg vcm
    sg vcm_b sg vss sg vdda ck p1e_h ck p1e_n ck p2_h ck p2_n ck pr_h ck pr_n ck init_h
    ck init_n k5 ib
} {
    set xs [lsort -real $track_points($name,$net)]
    label_track $name $net [lindex $xs 0]
}

draw_tracks

# Check the drawn wires: shapes of different nets on one metal must keep 0.21 um
proc check_shapes {} {
    set found 0
    foreach layer {m1 m2 m3 m4 m5} {
        set list {}
        foreach shape $::shapes {
            if {[lindex $shape 0] eq $layer} { lappend list [lrange $shape 1 end] }
        }
        set list [lsort -real -index 1 $list]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other u1 v1 u2 v2
                if {$u1 >= $x2 + 0.21} break
                if {$other eq $net} continue
                if {$v1 < $y2 + 0.205 && $v2 > $y1 - 0.205 && $u1 < $x2 + 0.205 && $u2 > $x1 - 0.205} {
                    puts "CLASH $layer $net ($x1 $y1 $x2 $y2) $other ($u1 $v1 $u2 $v2)"
                    incr found
                }
            }
        }
    }
    return $found
}
set clashes [check_shapes]
puts "mdac_core: [llength $devices] transistors, $clashes clashes"
if {$clashes > 0} { error "wires of different nets too close" }

# Write the layout
select top cell
puts "mdac_core: bounding box [box values]"
gds write mdac_core
quit -noprompt
