# ------------------------------------------------------------------------------
# integ1.tcl    layout of the first ladder integrator
# ------------------------------------------------------------------------------
# Run in build/layout with Magic's ihp-sg13g2 rc file. Reads the flattened
# devices of build/drawn/integ1.devices and writes integ1.mag.

set root    [file normalize [file join [file dirname [info script]] ..]]
set grid    0.005
set rowmax  [expr {int(127 / $grid)}]
set gap     [expr {int(1.4 / $grid)}]
set pitch   [expr {int(0.56 / $grid)}]
set wire    [expr {int(0.2 / $grid)}]
set via     [expr {int(0.34 / $grid)}]
set stack   [expr {int(0.40 / $grid)}]
set spine   [expr {int(0.6 / $grid)}]

proc um {value} { return [format %.3fum [expr {$value * $::grid}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layers x y size} {
    set half [expr {$size / 2}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x - $half + $size}] [expr {$y - $half + $size}]
    }
}

# ------------------------------------------------------------------------------
# Devices of the schematic
# ------------------------------------------------------------------------------
set devices {}
set handle [open [file join $root build drawn integ1.devices]]
foreach line [split [read $handle] \n] {
    if {[llength $line] > 0} { lappend devices $line }
}
close $handle

# ------------------------------------------------------------------------------
# Input pair in common centroid
# ------------------------------------------------------------------------------
# Each side is cut into six parts of five fingers, placed ABBA ABBA ABBA.
set pair  {xcore.xota.xinp xcore.xota.xinn}
set parts 6
set split {}
foreach name $pair {
    set device [lsearch -inline -index 0 $devices $name]
    lassign $device path model width length fingers
    set part {}
    for {set k 0} {$k < $parts} {incr k} {
        lappend part [lreplace $device 0 4 ${path}_$k $model \
            [expr {$width / $parts}] $length [expr {$fingers / $parts}]]
    }
    lappend split $part
}
set centroid {}
for {set k 0} {$k < $parts} {incr k 2} {
    lappend centroid [lindex $split 0 $k] [lindex $split 1 $k] \
        [lindex $split 1 [expr {$k + 1}]] [lindex $split 0 [expr {$k + 1}]]
}
set first [lsearch -index 0 $devices [lindex $pair 0]]
set devices [lsearch -all -inline -not -regexp -index 0 $devices {^xcore\.xota\.xin[pn]$}]
set devices [linsert $devices $first {*}$centroid]

# ------------------------------------------------------------------------------
# Device cells from the kit's generators
# ------------------------------------------------------------------------------
# Gates are contacted at the bottom only, so that drain and source straps run
# up and gate straps down without crossing the gate pads. The guard ring sits
# 0.85 um out, because at the generator's own spacing its implant comes within
# 0.4 um of the thick-oxide gates (pSD.i1, pSD.j1).
proc generate {model width length fingers} {
    set before [cellname list children generated]
    set name g[llength $before]
    if {$model eq "cap_cmim"} {
        magic::gencell sg13g2::cap_cmim $name w $width l $length
    } else {
        set finger [expr {round($width / $fingers / 0.005) * 0.005}]
        magic::gencell sg13g2::$model $name w $finger l $length nf $fingers \
            guard 1 topc 0 botc 1 set_x_to_guard 0.85 set_y_to_guard 0.85
    }
    foreach cell [cellname list children generated] {
        if {[lsearch $before $cell] < 0} { return $cell }
    }
    error "no cell generated for $model $width $length $fingers"
}

proc read_cell {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set layer ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set pins {}
    set contacts {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            lassign [lrange $line 1 4] a b c d
            set x1 [expr {min($x1, $a * $scale)}]
            set y1 [expr {min($y1, $b * $scale)}]
            set x2 [expr {max($x2, $c * $scale)}]
            set y2 [expr {max($y2, $d * $scale)}]
        }
        if {[lindex $line 0] eq "rect" && [regexp {^hv[np]diffc$|^polycont$} $layer]} {
            lappend contacts [list $layer [expr {($a + $c) * $scale / 2}] \
                [expr {($b + $d) * $scale / 2}]]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line 7] eq "B"} {
            lappend pins B [expr {[lindex $line 2] * $scale}] [expr {[lindex $line 3] * $scale}]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+)} $line -> fx fy]} {
            set fixed [list [expr {$fx * $scale}] [expr {$fy * $scale}]]
        }
    }
    # strips alternate drain and source from the left, as the generator draws them
    set strip 0
    set seen {}
    foreach contact [lsort -real -index 1 $contacts] {
        lassign $contact layer cx cy
        if {[lsearch -exact $seen "$layer $cx"] >= 0} { continue }
        lappend seen "$layer $cx"
        if {$layer eq "polycont"} {
            lappend pins G $cx $cy
        } else {
            lappend pins [expr {$strip % 2 ? "S" : "D"}] $cx $cy
            incr strip
        }
    }
    return [list $x1 $y1 $x2 $y2 $fixed $pins]
}

load generated -silent
box 0 0 0 0
set cells [dict create]
foreach device $devices {
    lassign $device path model width length fingers
    set key "$model $width $length $fingers"
    if {![dict exists $cells $key]} {
        dict set cells $key [generate $model $width $length $fingers]
    }
}
writeall force
set shapes [dict create]
dict for {key cell} $cells { dict set shapes $cell [read_cell $cell] }

# ------------------------------------------------------------------------------
# Pins of a placed device
# ------------------------------------------------------------------------------
# A pin is {net x y direction access}: drains, sources and capacitor plates
# are strapped up to the channel above their row, gates and bulks down to the
# channel below. Capacitor plates come out on tabs beside the plate, and the
# bulk on a Metal1 pad left of the guard ring, clear of the gate straps.
proc device_pins {device ox oy} {
    lassign $device path model width length fingers
    lassign [dict get $::shapes [dict get $::cells "$model $width $length $fingers"]] \
        x1 y1 x2 y2 fixed labels
    lassign $fixed fx fy
    set terminals [lrange $device 5 end]
    set pins {}
    if {$model eq "cap_cmim"} {
        lassign $terminals top bottom
        set fx2 [expr {$ox + ($x2 - $fx)}]
        set fy2 [expr {$oy + ($y2 - $fy)}]
        set cy  [expr {$oy + ($y2 - $y1) / 2}]
        set cx  [expr {$ox + ($x2 - $x1) / 2}]
        lappend pins [list $bottom [expr {$fx2 + 80}] $cy up [list m5tab $fx2 $cy]]
        lappend pins [list $top $cx [expr {$fy2 + 320}] up [list m6tab $cx $fy2]]
        return $pins
    }
    lassign $terminals drain gate source bulk
    foreach {name lx ly} $labels {
        set x [expr {$ox + $lx - $fx}]
        set y [expr {$oy + $ly - $fy}]
        switch -glob $name {
            D* { lappend pins [list $drain  $x $y up strip] }
            S* { lappend pins [list $source $x $y up strip] }
            G* { lappend pins [list $gate   $x $y down {}] }
            B  { lappend pins [list $bulk [expr {$ox - 70}] $oy down [list bulkpad $ox $oy]] }
        }
    }
    return $pins
}

proc extent {device} {
    lassign $device path model width length fingers
    lassign [dict get $::shapes [dict get $::cells "$model $width $length $fingers"]] \
        x1 y1 x2 y2 fixed
    lassign $fixed fx fy
    if {$model eq "cap_cmim"} {
        return [list [expr {$fx - $x1}] [expr {$fy - $y1}] \
            [expr {$x2 - $x1 + 200}] [expr {$y2 - $y1 + 500}]]
    }
    # left and bottom overhang from the fixed box, width, height
    return [list [expr {$fx - $x1 + 140}] [expr {$fy - $y1}] \
        [expr {$x2 - $x1 + 140}] [expr {$y2 - $y1}]]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Transistors fill rows in schematic order, capacitors rows of their own. The
# input pair and the switches on each summing node keep their p and n halves
# in one row, so that the two halves see the same wiring.
set together [list [lmap device $centroid { lindex $device 0 }] \
    {xcore.xrvp.xn xcore.xrvp.xp xcore.xrvn.xn xcore.xrvn.xp
     xcore.xrgp.xn xcore.xrgp.xp xcore.xrgn.xn xcore.xrgn.xp} \
    {xcore.xrsp.xn xcore.xrsp.xp xcore.xrsn.xn xcore.xrsn.xp}]
set rows {}
foreach kind {mos cap} {
    set row {}
    set cursor 0
    foreach device $devices {
        set isCap [expr {[lindex $device 1] eq "cap_cmim"}]
        if {($kind eq "cap") != $isCap || [string match xcap.* [lindex $device 0]]} { continue }
        lassign [extent $device] left bottom width height
        # a group stays in one row
        foreach group $together {
            set members [lmap entry $devices {
                expr {[lsearch -exact $group [lindex $entry 0]] >= 0 ? $entry : [continue]}
            }]
            if {$device eq [lindex $members 0]} {
                set width [expr {-$gap}]
                foreach member $members { set width [expr {$width + [lindex [extent $member] 2] + $gap}] }
            } elseif {[lsearch -exact $members $device] >= 0} {
                set width 0
            }
        }
        if {$cursor + $width > $rowmax && [llength $row] > 0} {
            lappend rows $row
            set row {}
            set cursor 0
        }
        lappend row [list $device $cursor]
        set cursor [expr {$cursor + [lindex [extent $device] 2] + $gap}]
    }
    if {[llength $row] > 0} { lappend rows $row }
}

# ------------------------------------------------------------------------------
# Channels and placement
# ------------------------------------------------------------------------------
# Below each row a channel takes its gates and bulks, above it one takes its
# drains, sources and plates. Every net has one Metal3 track in each channel
# it enters. Nets in more than one channel, and the ports, meet on a Metal4
# spine left of the rows.
# The plates' summing nodes take charge from every net beside them, so each
# of their tracks lies between two vss shields.
set quiet     {vss vdd vcm vbn vbp vbnc vbpc}
set sensitive {gp gn rp rn}

proc channel_order {nets} {
    set order {}
    foreach net $nets {
        if {[lsearch -exact $::sensitive $net] >= 0} { lappend order =$net $net =$net }
    }
    foreach net $nets {
        if {[lsearch -exact $::sensitive $net] < 0} { lappend order $net }
    }
    return $order
}

load integ1 -silent
set y 0
set channels {}
set placed {}
foreach row $rows {
    set height 0
    set bottom 0
    foreach entry $row {
        lassign [extent [lindex $entry 0]] left under width tall
        set height [expr {max($height, $tall)}]
        set bottom [expr {max($bottom, $under)}]
    }
    set probe {}
    foreach entry $row {
        lassign $entry device cursor
        lappend probe {*}[device_pins $device 0 0]
    }
    set lowNets {}
    set highNets {}
    foreach pin $probe {
        if {[lindex $pin 3] eq "down"} { lappend lowNets [lindex $pin 0] } else { lappend highNets [lindex $pin 0] }
    }
    set lowNets  [channel_order [lsort -unique $lowNets]]
    set highNets [channel_order [lsort -unique $highNets]]
    set lowTop   [expr {$y + ([llength $lowNets] + 1) * $pitch}]
    set rowBase  [expr {$lowTop + $bottom + $pitch}]
    set rowTop   [expr {$lowTop + $height + 2 * $pitch}]
    set low {}
    set high {}
    foreach entry $row {
        lassign $entry device cursor
        lassign [extent $device] left
        set ox [expr {$cursor + $left}]
        lappend placed [list $device $ox $rowBase]
        foreach pin [device_pins $device $ox $rowBase] {
            if {[lindex $pin 3] eq "down"} { lappend low $pin } else { lappend high $pin }
        }
    }
    lappend channels [list $lowNets $y $low]
    lappend channels [list $highNets $rowTop $high]
    puts "row [llength $channels]: [llength $row] devices, [llength $lowNets] and [llength $highNets] tracks, [um $height] high"
    set y [expr {$rowTop + ([llength $highNets] + 1) * $pitch}]
}
set top $y

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Columns share one top plate on a TopMetal1 strip: G holds cip (gp), g cin
# (gn), R the branches into rp and r those into rn. Each branch fills the
# lower half of one column and the upper half of its mirror column, so its
# centroid meets that of cip. Units of one net are joined on Metal5 and leave
# the column once, through a short Metal4 line under the end row, because a
# line under the strip picks up far more charge from the top plate than the
# branch can spare. Dummies frame the signal units. The bottom row is shorted
# to its column's strip; the top row, the upper unused ends (d) and the side
# columns sit on vss, so that LVS drops them all.
set columns "GRgrGgrgRGgRGrgGrGRg"
set gcolumn {oooooooood oooooooooo oooooooooo oooooooood oooooooooo oooooooood}
set ncolumn {oooooooood oooooooooo oooooooood oooooooooo oooooooooo oooooooood}
set rcolumn {iiiiiaaaaa bbbbfffddd ffffbbbddd aaaaiiiiid}
set branch  {o {op on} i {inbp inbn} a {abp abn} b {bbp bbn} f {rfbp rfbn}}
set upitch  1156
set plate   1056
set rowcount 12
set ncol    [expr {[string length $columns] + 2}]
set unit    [dict get $cells "cap_cmim 4.08 4.08 1"]

# slot contents {top bottom}
set slots [dict create]
set seen [dict create G 0 g 0 R 0 r 0]
for {set c 0} {$c < $ncol} {incr c} {
    set kind [expr {$c == 0 || $c == $ncol - 1 ? "-" : [string index $columns [expr {$c - 1}]]}]
    set colnet [dict get {G gp g gn R rp r rn - vss} $kind]
    set pattern dddddddddd
    if {$kind ne "-"} {
        set k [dict get $seen $kind]
        dict incr seen $kind
        set pattern [lindex [dict get [list G $gcolumn g $ncolumn R $rcolumn r $rcolumn] $kind] $k]
    }
    for {set r 0} {$r < $rowcount} {incr r} {
        set letter [string index d${pattern}d $r]
        if {$kind eq "-" || ($letter eq "d" && $r > 0)} {
            set slot {vss vss}
        } elseif {$letter eq "d"} {
            set slot [list $colnet $colnet]
        } else {
            set slot [list $colnet [lindex [dict get $branch $letter] [expr {$kind in {g r}}]]]
        }
        dict set slots $c $r $slot
    }
}

# each signal net leaves its column at the end nearer to it
proc slot {c r} { return [dict get $::slots $c $r] }
set exits [dict create]
dict for {c column} $slots {
    dict for {r content} $column {
        lassign $content plate_top plate_bottom
        if {$plate_top eq $plate_bottom} { continue }
        if {![dict exists $exits $c $plate_bottom]} {
            dict set exits $c $plate_bottom [expr {$r == 1 ? "low" : "high"}]
        }
    }
}
set lownets {vss}
set highnets {}
dict for {c nets} $exits {
    dict for {net side} $nets { lappend ${side}nets $net }
    lappend lownets [lindex [slot $c 0] 0]
}
set lownets  [channel_order [lsort -unique $lownets]]
set highnets [channel_order [lsort -unique $highnets]]

# ------------------------------------------------------------------------------
# Array placement and plate straps
# ------------------------------------------------------------------------------
proc draw_array {x0 y0} {
    global ncol rowcount upitch plate unit exits
    set pins {}
    set half   [expr {$plate / 2}]
    set height [expr {($rowcount - 1) * $upitch + $plate}]
    set low    [expr {$y0 - 200}]
    set high   [expr {$y0 + $height + 200}]
    for {set c 0} {$c < $ncol} {incr c} {
        set cx [expr {$x0 + $c * $upitch + $half}]
        set colnet [lindex [slot $c 0] 0]
        set strip $y0
        for {set r 0} {$r < $rowcount} {incr r} {
            set cy [expr {$y0 + $r * $upitch + $half}]
            box [um [expr {$cx - $half}]] [um [expr {$cy - $half}]] \
                [um [expr {$cx - $half}]] [um [expr {$cy - $half}]]
            getcell $unit
            lassign [slot $c $r] top bottom
            if {$top eq $colnet && $colnet ne "vss"} { set strip [expr {$cy + 368}] }

            # plates of one net join the one above, vss plates also the one to the right
            if {$r + 1 < $rowcount && [slot $c [expr {$r + 1}]] eq [slot $c $r]} {
                rect metal5 [expr {$cx - $half}] [expr {$cy + $half}] \
                    [expr {$cx + $half}] [expr {$cy + $upitch - $half}]
            }
            if {$c + 1 < $ncol && [slot [expr {$c + 1}] $r] eq [slot $c $r] && $top eq "vss"} {
                rect metal5 [expr {$cx + $half}] [expr {$cy - $half}] \
                    [expr {$cx + $upitch - $half}] [expr {$cy + $half}]
            }

            # a short Metal4 line from the end unit of each run out of the array
            set lx [expr {$cx + 220}]
            if {$top ne $bottom && [dict exists $exits $c $bottom]} {
                set side [dict get $exits $c $bottom]
                set next [slot $c [expr {$side eq "low" ? $r - 1 : $r + 1}]]
                if {[lindex $next 1] ne $bottom} {
                    set ey [expr {$side eq "low" ? $low : $high}]
                    square via4 $lx $cy $::stack
                    rect metal4 [expr {$lx - 34}] [expr {min($cy, $ey)}] \
                        [expr {$lx + 34}] [expr {max($cy, $ey)}]
                    square {via3 via2} $lx $ey $::stack
                    lappend pins [list $bottom $lx $ey [expr {$side eq "low" ? "down" : "up"}] {}]
                }
            }
            if {$top eq "vss" && $r == 0 && ($c == 0 || $c == $ncol - 1)} {
                square via4 $lx $cy $::stack
                rect metal4 [expr {$lx - 34}] $low [expr {$lx + 34}] $cy
                square {via3 via2} $lx $low $::stack
                lappend pins [list vss $lx $low down {}]
            }
        }

        # TopMetal1 strip, down through the bottom dummy's tab to its own pin
        set ty [expr {$y0 - 600}]
        if {$colnet ne "vss"} {
            rect metal6 [expr {$cx - 368}] $y0 [expr {$cx + 368}] $strip
        }
        rect metal6 [expr {$cx - 164}] [expr {$ty - 164}] [expr {$cx + 164}] [expr {$y0 + 100}]
        rect metal5 [expr {$cx - 62}] $ty [expr {$cx + 62}] [expr {$y0 + 10}]
        square via5 $cx $ty 124
        square {via4 via3 via2} $cx $ty $::stack
        lappend pins [list $colnet $cx $ty down {}]
        rect metal6 [expr {$cx - 368}] [expr {$c == 0 || $c == $ncol - 1 ? $y0 : $strip + 420}] \
            [expr {$cx + 368}] [expr {$y0 + $height}]
    }
    # vss TopMetal1 across the top row
    set ytop [expr {$y0 + ($rowcount - 1) * $upitch + $half}]
    rect metal6 [expr {$x0 + $half}] [expr {$ytop - 368}] \
        [expr {$x0 + ($ncol - 1) * $upitch + $half}] [expr {$ytop + 368}]
    return $pins
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set handle [open integ1.place w]
foreach entry $placed {
    lassign $entry device ox oy
    lassign $device path model width length fingers
    puts $handle "$path [um $ox] [um $oy] [dict get $cells "$model $width $length $fingers"]"
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell [dict get $cells "$model $width $length $fingers"]
}
close $handle

set arrayBase [expr {$top + ([llength $lownets] + 1) * $pitch + 800}]
set arrayTop  [expr {$arrayBase + ($rowcount - 1) * $upitch + $plate}]
set pins [draw_array 0 $arrayBase]
lappend channels [list $lownets $top [lsearch -all -inline -index 3 $pins down]]
lappend channels [list $highnets [expr {$arrayTop + 400}] [lsearch -all -inline -index 3 $pins up]]

# ------------------------------------------------------------------------------
# Pin straps
# ------------------------------------------------------------------------------
proc pin_access {extra x y} {
    lassign $extra kind ex ey
    switch $kind {
        bulkpad {
            rect metal1 [expr {$ex - 120}] [expr {$ey - 40}] [expr {$ex + 16}] [expr {$ey + 40}]
            square via1 $x $y $::via
        }
        strip {
            rect metal1 [expr {$x - 30}] [expr {$y - 20}] [expr {$x + 30}] [expr {$y + 80}]
        }
        m5tab {
            rect metal5 [expr {$ex - 40}] [expr {$ey - 60}] [expr {$ex + 140}] [expr {$ey + 60}]
            square {via4 via3 via2} $x $y $::stack
        }
        m6tab {
            rect metal6 [expr {$ex - 164}] [expr {$ey - 400}] [expr {$ex + 164}] [expr {$ey + 480}]
            square via5 $x $y 124
            square {via4 via3 via2} $x $y $::stack
        }
    }
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
set ports {vinp vinn bp bn op on vcm s sb sa sab t tb ta tab rsth rsthb st ten tenb
           vbp vbpc vbnc vbn vdd vss}
# Summing-node spines sit between quiet ones, a free slot either side.
set count [dict create]
foreach channel $channels {
    foreach net [lindex $channel 0] {
        if {[string index $net 0] ne "="} { dict incr count $net }
    }
}
set spines [dict create]
foreach net $quiet {
    dict set spines $net [expr {-([lsearch -exact $quiet $net] * 2 + 2) * 2 * $spine}]
}
foreach net $sensitive {
    dict set spines $net [expr {-([lsearch -exact $sensitive $net] * 2 + 3) * 2 * $spine}]
}
set slot 30
dict for {net n} $count {
    if {[dict exists $spines $net]} { continue }
    if {$n > 1 || [lsearch -exact $ports $net] >= 0} {
        dict set spines $net [expr {-$slot * $spine}]
        incr slot
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# The two halves of each summing node get tracks of one span, so that their
# loads stay equal: a difference takes charge from the input common mode.
set pairs {gp gn gn gp rp rn rn rp}
set reach [dict create]
foreach channel $channels {
    lassign $channel nets base pins
    set spans [dict create]
    foreach net $nets {
        if {[string index $net 0] eq "="} { continue }
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
        if {[dict exists $spines $net]} { lappend xs [dict get $spines $net] }
        set xs [lsort -integer $xs]
        dict set spans $net [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach net [dict keys $spans] {
        if {![dict exists $pairs $net] || ![dict exists $spans [dict get $pairs $net]]} { continue }
        lassign [dict get $spans $net] a1 a2
        lassign [dict get $spans [dict get $pairs $net]] b1 b2
        dict set spans $net [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    }

    foreach net $nets {
        if {[string index $net 0] eq "="} { continue }
        set ty [expr {$base + ([lsearch -exact $nets $net] + 1) * $pitch}]
        foreach pin $pins {
            lassign $pin pnet x py direction extra
            if {$pnet ne $net} { continue }
            pin_access $extra $x $py
            rect metal2 [expr {$x - $wire / 2}] $py [expr {$x + $wire / 2}] $ty
            square via2 $x $ty $via
        }
        if {[dict exists $spines $net]} {
            square via3 [dict get $spines $net] $ty $via
            dict lappend reach $net $ty
        }
        lassign [dict get $spans $net] x1 x2
        rect metal3 [expr {$x1 - $via / 2}] [expr {$ty - $via / 2}] \
            [expr {$x2 + $via / 2}] [expr {$ty + $via / 2}]
    }

    # shields
    set vx [dict get $spines vss]
    set index 0
    foreach net $nets {
        incr index
        if {[string index $net 0] ne "="} { continue }
        lassign [dict get $spans [string range $net 1 end]] x1 x2
        set ty [expr {$base + $index * $pitch}]
        rect metal3 [expr {min($x1, $vx) - $via / 2}] [expr {$ty - $via / 2}] \
            [expr {$x2 + $via / 2}] [expr {$ty + $via / 2}]
        square via3 $vx $ty $via
        dict lappend reach vss $ty
    }
}
dict for {net sx} $spines {
    set ys [lsort -integer [dict get $reach $net]]
    rect metal4 [expr {$sx - $via / 2}] [expr {[lindex $ys 0] - $via / 2}] \
        [expr {$sx + $via / 2}] [expr {max([lindex $ys end] + $via / 2, [lindex $ys 0] + 100)}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set index 1
foreach net $ports {
    set sx [dict get $spines $net]
    set ys [lsort -integer [dict get $reach $net]]
    set py [lindex $ys end]
    box [um [expr {$sx - $via / 2}]] [um [expr {$py - $via / 2}]] \
        [um [expr {$sx + $via / 2}]] [um [expr {$py + $via / 2}]]
    label $net c metal4
    port make $index
    incr index
}

save integ1
gds write integ1
puts "integ1: [llength $placed] devices, [llength $rows] rows, [dict size $spines] spines"
quit -noprompt
