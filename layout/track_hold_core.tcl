# ==============================================================================
# track_hold_core.tcl   Magic drawing of the track-and-hold core
# ==============================================================================

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build [file join $root build gds]
cd $build
file delete {*}[glob -nocomplain *.mag]
drc off
units microns

# ------------------------------------------------------------------------------
# Transistors, one side
# ------------------------------------------------------------------------------
# W is the total width, as in circuits/. Column s lies left of the routing
# channel and column b right of it, each filled from the bottom in table
# order. A dummy net puts one shorted dummy finger at each end of the row.
# mb is drawn as three rows of 200 um, 200 um and 160 um, so that no row is
# wider than cb and the column stays narrow.

set mos {
    sample          n  40   0.13  10  s  H            gate     IN           VSS  -
    follow          n  3    0.13  2   s  bottom       TRACK    IN           VSS  -
    follow_boost    n  2    0.13  1   s  bottom       gate     IN           VSS  -
    pass_on         n  3    0.13  2   s  pass         TRACK    bottom       VSS  -
    bottom          n  4    0.13  2   s  bottom       HOLD     VSS          VSS  -
    refill_down     n  1    0.13  1   s  refill_tail  HOLD     VSS          VSS  -
    refill_cascode  n  1    0.13  1   s  refill       VDD      refill_tail  VSS  -
    cascode         n  12   0.13  4   s  gate         VDD      discharge    VSS  -
    discharge       n  12   0.13  4   s  discharge    TRACK_B  VSS          VSS  -
    lift            p  2    0.13  1   s  pass         TRACK    VDD          VDD  -
    charge          p  4    0.13  2   s  top          refill   VDD          top  -
    refill_up       p  2    0.13  1   s  refill       pass     top          top  -
    pass            p  8    0.13  4   s  pass_drain   pass     top          top  -
    pass_cascode    p  8    0.13  4   s  gate         bottom   pass_drain   top  -
    m1              p  240  0.3   24  b  OUT          H        Y            OUT  OUT
    m2              p  200  0.5   20  b  OUT          GP       VDD          VDD  VDD
    mbc             n  40   0.5   5   b  Z            NC       Y            VSS  -
    mb1             n  200  1     25  b  Y            NB       VSS          VSS  -
    mb2             n  200  1     25  b  Y            NB       VSS          VSS  -
    mb3             n  160  1     20  b  Y            NB       VSS          VSS  -
    msy             n  20   0.13  2   b  ZR           PDB      Z            VSS  -
    mps             p  64   2     8   b  GP           PS       VDD          VDD  -
    mpd             p  2    0.13  1   b  GP           PDB      VDD          VDD  -
}

# ------------------------------------------------------------------------------
# Capacitors and resistors, one side
# ------------------------------------------------------------------------------
# cc stands in column s to even out the heights of the columns. Its Metal5
# straps cross the channel to ZC and Z, clear of those of cb, which land on
# Z and GP, as long as ZC stays left of Z among the spines. A resistor's first
# net is at its upper end, and its guard ring is its third terminal.

set caps {
    boost       40     s  top     bottom
    bottom_cap  12.86  s  bottom  VSS
    cc          30     s  Z       ZC
    cb          44.7   b  GP      Z
}
set res {
    shifter  2  12  b  GP  ZR   VSS
    rcc      2  3   b  ZC  VSS  VSS
}

# ------------------------------------------------------------------------------
# Hold array
# ------------------------------------------------------------------------------
# Units are 12.86 um squares. A holds HP to VSS and B HN to VSS, and the
# dummies (-) are shorted to VSS. Rows are listed from the bottom. Each row
# reads the same mirrored with the sides swapped, and the two rows together
# put the centroids of both sides on the centre.

set unit_size 12.86
set unit_nets {A {HP VSS} B {HN VSS} - {VSS VSS}}
set rows {
    {- A B A B A B -}
    {- B A B A B A -}
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# One Metal4 spine a net, in this order from the left. Nets of both columns
# get a spine for each, joined below the side or above it, so that no strap
# from one column crosses a strap from the other.

set spines {
    IN gate top bottom refill refill_tail pass pass_drain discharge
    TRACK TRACK_B HOLD H_s VSS_s VDD_s VDD_b VSS_b H_b
    OUT Y ZC Z GP ZR NB NC PS PDB
}
set globals {VSS VDD TRACK TRACK_B HOLD HOLD_B NB NC PS PDB}
set pitch    0.8
set gap      2.0
set axis_gap 2.0

# ==============================================================================
# Drawing primitives
# ==============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted as Magic contacts, with metal pads around them wide
# enough for the end-cap enclosures in both directions.
proc cut {name x y {low 0.15} {high 0.15}} {
    switch $name {
        v1 { square m1 $x $y $low; square m2 $x $y $high; square via1 $x $y 0.1 }
        v2 { square m2 $x $y $low; square m3 $x $y $high; square via2 $x $y 0.1 }
        v3 { square m3 $x $y $low; square m4 $x $y $high; square via3 $x $y 0.1 }
        v4 { square m4 $x $y $low; square m5 $x $y $high; square via4 $x $y 0.1 }
        v5 { square m5 $x $y 0.41; square m6 $x $y 0.82; square via5 $x $y 0.31 }
        v6 { square m6 $x $y 1.0;  square m7 $x $y 1.0;  square via6 $x $y 0.95 }
    }
}

proc place {cell x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

proc mark {text layer x y} {
    square $layer $x $y 0.15
    box values $x $y $x $y
    label $text c $layer
    select area label
    port make
    select clear
}

# Every device cell is drawn around its own origin by the kit's generator.
proc generate {cell device parameters} {
    global bbox
    set parent [cellname list self]
    load $cell -silent
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
    select top cell
    dict set bbox $cell [box values]
    select clear
    save $cell
    load $parent
    box values 0 0 0 0
}

# ==============================================================================
# Side cell
# ==============================================================================

set bbox    {}
set straps  {}
set reach   {}
set columns {s {cursor 0} b {cursor 0}}
set channel [expr {[llength $spines] * $pitch}]

# A net of both columns takes the spine of the column being drawn.
proc lane {net} {
    global spines column
    if {"${net}_$column" in $spines} { return ${net}_$column }
    return $net
}

proc spine {net} {
    global spines pitch
    set index [lsearch -exact $spines [lane $net]]
    if {$index < 0} { error "no spine for $net" }
    expr {($index + 0.5) * $pitch}
}

# Extends a spine over y
proc touch {net y} {
    global reach
    set net [lane $net]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# A Metal3 strap from the given cuts to the net's spine. Straps of two nets
# may not come closer than 0.21 um, which is checked here.
proc strap {net y height xs} {
    global straps
    set x [spine $net]
    set x1 [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.15}]
    set x2 [expr {max($x, [tcl::mathfunc::max {*}$xs]) + 0.15}]
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    foreach other $straps {
        lassign $other name a1 b1 a2 b2
        if {$name ne [lane $net] && $x1 < $a2 + 0.21 && $a1 < $x2 + 0.21 && $y1 < $b2 + 0.21 && $b1 < $y2 + 0.21} {
            error "straps of $net and $name clash near $x $y"
        }
    }
    lappend straps [list [lane $net] $x1 $y1 $x2 $y2]
    rect m3 $x1 $y1 $x2 $y2
    cut v3 $x $y
    touch $net $y
}

# Ties a device's guard ring to its bulk net at the corner facing the channel.
proc ring_tie {bulk cx cy rx ry side} {
    set x [expr {$cx + $side * ($rx + 0.25)}]
    set y [expr {$cy - $ry}]
    rect m1 [expr {$cx + $side * ($rx - 0.08)}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    cut v1 $x $y 0.15 0.2
    cut v2 $x $y 0.2 0.15
    strap $bulk $y 0.3 [list $x]
}

# Stacks a cell in its column and returns the centre.
proc stack {column cell} {
    global columns bbox gap channel
    lassign [dict get $bbox $cell] x1 y1 x2 y2
    set cursor [dict get $columns $column cursor]
    set y [expr {$cursor - $y1}]
    if {$column eq "s"} {
        set x [expr {-$gap - $x2}]
    } else {
        set x [expr {$channel + $gap - $x1}]
    }
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    dict set columns $column cursor [expr {$y + $y2 + $gap}]
    place $cell $x $y
    list $x $y
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

proc transistor {name kind total length fingers column drain gate source bulk dummy} {
    set finger [expr {$total / double($fingers)}]
    set count  [expr {$dummy eq "-" ? $fingers : $fingers + 2}]
    set device [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # Long devices get shorter source and drain vias, to keep Metal2 clear
    # of the gate straps.
    set cover 100
    if {$length >= 0.42} {
        set cover [expr {int(100 * ($finger - 0.5) / ($finger - 0.15))}]
    }
    generate $name $device [list w $finger l $length nf $count guard 1 \
        conn_gates 0 viasrc $cover viadrn $cover]
    lassign [stack $column $name] cx cy

    set p    [expr {$length + 0.38}]
    set rx   [expr {($count * $p + 1.02) / 2.0}]
    set ry   [expr {($finger + 1.18) / 2.0}]
    set yg   [expr {$finger / 2.0 + 0.22}]
    set d    [expr {max(0.205, $finger / 4.0)}]
    set tall [expr {$finger < 2 ? 0.2 : 0.3}]
    set side [expr {$column eq "s" ? 1 : -1}]

    # Diffusion k carries the drain when k is even, unless the row has
    # dummies, whose net then sits on every odd diffusion and both ends.
    set odd $source
    set even $drain
    if {$dummy ne "-"} {
        if {$drain eq $dummy} { set odd $drain; set even $source }
        if {$odd ne $dummy} { error "$name: the dummies' net is on neither end" }
    }
    # Via2 on a 0.2 um stripe needs its Metal2 end caps across the stripe.
    set upper {}
    set lower {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$cx + ($k - $count / 2.0) * $p}]
        if {$k % 2 || $k == 0 && $dummy ne "-" || $k == $count && $dummy ne "-"} {
            set y [expr {$cy + $d}]
            lappend upper $x
        } else {
            set y [expr {$cy - $d}]
            lappend lower $x
        }
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        cut v2 $x $y 0.1 [expr {$tall / 2.0}]
    }
    strap $odd  [expr {$cy + $d}] $tall $upper
    strap $even [expr {$cy - $d}] $tall $lower

    # Gate straps on Metal2 over both rows of poly contacts
    set first [expr {$dummy eq "-" ? 0 : 1}]
    set last  [expr {$dummy eq "-" ? $count - 1 : $count - 2}]
    set gates {}
    for {set j $first} {$j <= $last} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $count / 2.0) * $p}]
        cut v2 $x [expr {$cy + $yg}] 0.145 [expr {$tall / 2.0}]
        lappend gates $x
    }

    # The straps also close the 0.08 um gaps that the generator leaves
    # between the Metal1 of neighbouring poly contacts at 0.13 um length.
    # The Metal2 reaches 0.2 um outward to hold its minimum area at one finger.
    foreach sign {1 -1} {
        set y [expr {$cy + $sign * $yg}]
        rect m2 [expr {[lindex $gates 0] - 0.15}] [expr {$y - $sign * 0.145}] \
            [expr {[lindex $gates end] + 0.15}] [expr {$y + $sign * 0.345}]
        rect m1 [expr {[lindex $gates 0] - 0.215}] [expr {$y - 0.105}] \
            [expr {[lindex $gates end] + 0.215}] [expr {$y + 0.105}]
    }
    strap $gate [expr {$cy + $yg}] $tall $gates

    # Dummy gates onto the end diffusions, at both rows of contacts
    if {$dummy ne "-"} {
        foreach j [list 0 [expr {$count - 1}]] k [list 0 $count] {
            set xg [expr {$cx + ($j + 0.5 - $count / 2.0) * $p}]
            set xd [expr {$cx + ($k - $count / 2.0) * $p}]
            foreach sign {1 -1} {
                set y [expr {$cy + $sign * $yg}]
                rect m2 [expr {$xd - 0.1}] [expr {$cy + $sign * $d}] [expr {$xd + 0.1}] [expr {$y + $sign * 0.145}]
                rect m2 $xd [expr {$y - 0.145}] $xg [expr {$y + 0.145}]
            }
        }
    }

    ring_tie $bulk $cx $cy $rx $ry $side
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The top plate leaves on a TopMetal1 tab that reaches past the Metal5
# plate, where TopVia1 takes it down. Both plates then run on Metal5.

proc capacitor {name size column top bottom} {
    global bbox
    generate $name cap_cmim [list w $size l $size]
    lassign [dict get $bbox $name] x1 y1 x2 y2
    set block [expr {$x2 - $x1}]
    set plate [expr {$block / 2.0 - 0.8}]
    lassign [stack $column $name] cx cy

    set side [expr {$column eq "s" ? 1 : -1}]
    set edge [expr {$cx + $side * $block / 2.0}]
    set ytop [expr {$cy + $block / 4.0}]
    set ybot [expr {$cy - $block / 4.0}]
    set xpad [expr {$edge + $side * 2.2}]
    rect m6 [expr {$cx + $side * ($plate - 1.0)}] [expr {$ytop - 0.82}] $xpad [expr {$ytop + 0.82}]
    cut v5 $xpad $ytop
    m5strap $top $ytop $xpad
    m5strap $bottom $ybot $edge
}

proc m5strap {net y x} {
    set xs [spine $net]
    rect m5 $x [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
    cut v4 $xs $y
    touch $net $y
}

proc resistor {name width length column upper lower bulk} {
    generate $name rppd [list w $width l $length bar 0]
    lassign [stack $column $name] cx cy
    set side [expr {$column eq "s" ? 1 : -1}]
    set yt [expr {$length / 2.0 + 0.24}]
    foreach net [list $upper $lower] y [list [expr {$cy + $yt}] [expr {$cy - $yt}]] {
        set x [expr {$cx + $side * 0.5}]
        cut v2 $x $y 0.145 0.15
        strap $net $y 0.3 [list $x]
    }
    set rx [expr {$width / 2.0 + 0.56}]
    set ry [expr {$length / 2.0 + 0.99}]
    ring_tie $bulk $cx $cy $rx $ry $side
}

# ------------------------------------------------------------------------------
# Drawing the side
# ------------------------------------------------------------------------------

load track_hold_side -silent
box values 0 0 0 0
foreach {name kind total length fingers column drain gate source bulk dummy} $mos {
    transistor $name $kind $total $length $fingers $column $drain $gate $source $bulk $dummy
}
foreach {name size column top bottom} $caps {
    capacitor $name $size $column $top $bottom
}
foreach {name width length column upper lower bulk} $res {
    resistor $name $width $length $column $upper $lower $bulk
}

# ------------------------------------------------------------------------------
# Spines and their ends
# ------------------------------------------------------------------------------
# Buses run below the side, VSS and VDD 1 um wide, and IN and OUT reach the
# bottom edge for their ports. H leaves at the top through a stack up to
# TopMetal2, and VSS_s meets the array's Metal5 there. The gate spine runs on
# up to cross_y, where it leaves on Metal5 for its cross-coupled capacitor.

set column -
set bottom_edge 0
set top_edge    [expr {max([dict get $columns s cursor], [dict get $columns b cursor]) - $gap}]
set bus_y {}
set y [expr {$bottom_edge - 1.0}]
foreach net $globals {
    set height [expr {$net in {VSS VDD} ? 1.0 : 0.3}]
    set y [expr {$y - 0.6 - $height / 2.0}]
    dict set bus_y $net [list $y $height]
    set y [expr {$y - $height / 2.0}]
}
set port_y [expr {$y - 1.5}]

foreach net $spines {
    regsub {_(s|b)$} $net {} base
    if {[dict exists $bus_y $base]} {
        set y [lindex [dict get $bus_y $base] 0]
        cut v3 [spine $net] $y
        touch $net $y
    }
}
foreach net {IN OUT} {
    touch $net $port_y
}
foreach net {H_s H_b} {
    touch $net [expr {$top_edge + 1.0}]
}
touch H_s   [expr {$top_edge + 4.0}]
touch VSS_s [expr {$top_edge + 1.5}]
set cross_y [expr {$top_edge - 2.0}]
touch gate $cross_y
cut v4 [spine gate] $cross_y
rect m3 [expr {[spine H_s] - 0.15}] [expr {$top_edge + 0.85}] [expr {[spine H_b] + 0.15}] [expr {$top_edge + 1.15}]
cut v3 [spine H_s] [expr {$top_edge + 1.0}]
cut v3 [spine H_b] [expr {$top_edge + 1.0}]
cut v4 [spine VSS_s] [expr {$top_edge + 1.5}]
foreach via {v4 v5 v6} {
    cut $via [spine H_s] [expr {$top_edge + 4.0}]
}

foreach {net span} $reach {
    lassign $span low high
    set x [spine $net]
    rect m4 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
}
select top cell
dict set bbox track_hold_side [box values]
select clear
save track_hold_side

# ==============================================================================
# Core
# ==============================================================================
# The positive side lies left of x = 0 and the negative side is its mirror
# image. Below, sign -1 is the positive side, and at gives a spine's x there.

load track_hold_core -silent
box values 0 0 0 0
set origin [expr {-$axis_gap - [lindex [dict get $bbox track_hold_side] 2]}]
place track_hold_side $origin 0
place track_hold_side [expr {-$origin}] 0 h

proc at {net} {
    global origin
    expr {$origin + [spine $net]}
}

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

# HOLD_B reaches no device and gets a short bus of its own.
foreach net $globals {
    lassign [dict get $bus_y $net] y height
    set xs {}
    foreach name $spines {
        if {[regsub {_(s|b)$} $name {}] eq $net} { lappend xs [at $name] }
    }
    set x [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] - 0.15 : -1.0}]
    rect m3 $x [expr {$y - $height / 2.0}] [expr {-$x}] [expr {$y + $height / 2.0}]
    mark $net m3 0 $y
}
foreach net {IN OUT} {
    foreach sign {-1 1} suffix {P N} {
        mark $net$suffix m4 [expr {-$sign * [at $net]}] [expr {$port_y - 0.05}]
    }
}

# ------------------------------------------------------------------------------
# Hold array
# ------------------------------------------------------------------------------
# Bottom plates of one net are joined on Metal5 across the 0.64 um gaps,
# which keep plates of two nets at the 0.6 um of wide Metal5. The top plates
# of each row join on two TopMetal2 lines, HP on the left collector and HN on
# the right one, which come down to the H spines outside the array.

generate hold cap_cmim [list w $unit_size l $unit_size]
lassign [dict get $bbox hold] x1 y1 x2 y2
set plate     [expr {$x2 - $x1}]
set unit      [expr {$plate + 0.64}]
set across    [llength [lindex $rows 0]]
set array_y   [expr {$top_edge + 7.0 + $unit / 2.0}]
set array_x   [expr {$across * $unit / 2.0}]
set collector [expr {$array_x + 2.5}]

proc unit_at {row col} {
    global unit across array_y
    list [expr {($col - ($across - 1) / 2.0) * $unit}] [expr {$array_y + $row * $unit}]
}
proc unit_net {row col end} {
    global rows unit_nets
    lindex [dict get $unit_nets [lindex $rows $row $col]] $end
}

set half [expr {$plate / 2.0}]
for {set row 0} {$row < [llength $rows]} {incr row} {
    for {set col 0} {$col < $across} {incr col} {
        lassign [unit_at $row $col] x y
        place hold $x $y
        set bottom [unit_net $row $col 1]
        if {$col + 1 < $across && [unit_net $row [expr {$col + 1}] 1] eq $bottom} {
            rect m5 [expr {$x + $half - 0.1}] [expr {$y - $half}] [expr {$x + $unit - $half + 0.1}] [expr {$y + $half}]
        }
        if {$row + 1 < [llength $rows] && [unit_net [expr {$row + 1}] $col 1] eq $bottom} {
            rect m5 [expr {$x - $half}] [expr {$y + $half - 0.1}] [expr {$x + $half}] [expr {$y + $unit - $half + 0.1}]
        }
    }
}

# Top plates
foreach sign {-1 1} net {HP HN} {
    set xc [expr {$sign * $collector}]
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [lindex [unit_at $row 0] 1]
        set y [expr {$y + ($row % 2 == ($sign > 0) ? 3.5 : -3.5)}]
        set xs [list $xc]
        for {set col 0} {$col < $across} {incr col} {
            if {[unit_net $row $col 0] eq $net} {
                set x [lindex [unit_at $row $col] 0]
                cut v6 $x $y
                lappend xs $x
            }
        }
        rect m7 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 1.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 1.0}]
    }
    set xh [expr {-$sign * [at H_s]}]
    set yh [expr {$top_edge + 4.0}]
    rect m7 [expr {$xc - 1.0}] [expr {$yh - 1.0}] [expr {$xc + 1.0}] [expr {$y + 1.0}]
    rect m7 $xh [expr {$yh - 1.0}] $xc [expr {$yh + 1.0}]
}

# Dummy top plates, down to their own bottom plates outside the MIM
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach col [list 0 [expr {$across - 1}]] sign {-1 1} {
        if {[lindex $rows $row $col] ne "-"} { continue }
        lassign [unit_at $row $col] x y
        set edge [expr {$x + $sign * $half}]
        rect m5 $edge [expr {$y - 1.2}] [expr {$edge + $sign * 2.6}] [expr {$y + 1.2}]
        rect m6 [expr {$edge - $sign * 1.5}] [expr {$y - 0.82}] [expr {$edge + $sign * 2.6}] [expr {$y + 0.82}]
        cut v5 [expr {$edge + $sign * 1.8}] $y
    }
}

# VSS from the lowest dummies
foreach sign {-1 1} {
    lassign [unit_at 0 [expr {$sign < 0 ? 0 : $across - 1}]] x y
    set xv [expr {-$sign * [at VSS_s]}]
    set yv [expr {$top_edge + 1.5}]
    rect m5 [expr {$x - 1.0}] [expr {$y - $half}] [expr {$x + 1.0}] [expr {$yv - 0.5}]
    rect m5 $xv [expr {$yv - 0.5}] [expr {$x + $sign * 1.0}] [expr {$yv + 0.5}]
}

# ------------------------------------------------------------------------------
# Cross-coupled gate capacitors
# ------------------------------------------------------------------------------
# Each side's capacitor sits below the bottom-row unit of the other side's
# hold node that lies nearest to it, so the two stay mirror images. The gate
# comes in on Metal5 to a TopMetal1 tab off the top plate, and the unit's top
# plate comes down on a TopMetal1 tab onto the bottom plate. The 4.6 um between
# the capacitor and the hold tab keep the two TopMetal1 nets 1.64 um apart.

generate cross cap_cmim {w 3.6 l 3.6}
lassign [dict get $bbox cross] x1 y1 x2 y2
set bottom_half [expr {($x2 - $x1) / 2.0}]
set top_half    [expr {$bottom_half - 0.8}]
set tab_y       [expr {$cross_y + 4.6}]

foreach sign {-1 1} net {HN HP} {
    set cols {}
    for {set col 0} {$col < $across} {incr col} {
        if {[unit_net 0 $col 0] eq $net} { lappend cols $col }
    }
    set col [expr {$sign < 0 ? [lindex $cols 0] : [lindex $cols end]}]
    set xc [lindex [unit_at 0 $col] 0]
    place cross $xc $cross_y

    set xpad [expr {$xc + $sign * ($bottom_half + 2.2)}]
    rect m6 [expr {$xc + $sign * ($top_half - 1.0)}] [expr {$cross_y - 0.82}] $xpad [expr {$cross_y + 0.82}]
    cut v5 $xpad $cross_y
    rect m5 [expr {-$sign * [at gate]}] [expr {$cross_y - 0.15}] $xpad [expr {$cross_y + 0.15}]

    rect m5 [expr {$xc - 0.41}] $cross_y [expr {$xc + 0.41}] $tab_y
    cut v5 $xc $tab_y
    rect m6 [expr {$xc - 0.82}] $tab_y [expr {$xc + 0.82}] [expr {$array_y - $half + 2.0}]
}

select top cell
set core [box values]
puts "core area [format %.0f [expr {([lindex $core 2] - [lindex $core 0]) * ([lindex $core 3] - [lindex $core 1])}]] um2"
select clear
save track_hold_core

# Magic's interaction pass between cells would grow implants and thick
# oxide back over the metal painted on top of the devices.
cif *hier write disable
cif *array write disable
gds write [file join $root build gds track_hold_core.gds]
quit -noprompt
