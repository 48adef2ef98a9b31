cellname rename (UNNAMED) replica_bias
box values 0 0 1um 1um
set internal_um [expr {1.0 / [lindex [box values] 2]}]

# DRAWING HELPERS
proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bbox_of {name} {
    global internal_um
    select cell $name
    set values {}
    foreach value [box values] { lappend values [expr {$value * $internal_um}] }
    select clear
    return $values
}

# Taps carry one pin, which rises to the channel above their row.
proc tap {kind x y} {
    if {$kind eq "n"} {
        rect nsd $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect nsc [expr {$x + 0.215}] [expr {$y + 0.215}] [expr {$x + 0.385}] [expr {$y + 0.385}]
    } else {
        rect psd $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect psc [expr {$x + 0.215}] [expr {$y + 0.215}] [expr {$x + 0.385}] [expr {$y + 0.385}]
    }
    rect li $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect mcon [expr {$x + 0.215}] [expr {$y + 0.215}] [expr {$x + 0.385}] [expr {$y + 0.385}]
    rect m1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# DEVICE LIST
# Each row lists {kind name w l left-diffusion gate right-diffusion}, {res name l top bottom}
# or {tap net}. Left and right diffusions of one device are its source and drain.

# The four diodes of the degenerated leg stand among the twenty mirror units, symmetric about
# the middle tap.
set array_p {}
lappend array_p {tap vdd} {pfet dummy_p0 4 1 vdd vdd vdd}
for {set index 0} {$index < 24} {incr index} {
    if {$index == 12} { lappend array_p {tap vdd} }
    if {[lsearch {4 9 14 19} $index] >= 0} {
        lappend array_p [list pfet deg_diode[lsearch {4 9 14 19} $index] 4 1 deg_top deg_mirror deg_mirror]
    } else {
        lappend array_p [list pfet mirror_unit$index 4 1 mirror_top deg_mirror vbn]
    }
}
lappend array_p {pfet dummy_p1 4 1 vdd vdd vdd} {tap vdd}

set row_p {}
lappend row_p {tap vdd} {pfet dummy_p2 4 0.5 vdd vdd vdd}
for {set index 0} {$index < 7} {incr index} {
    lappend row_p [list pfet diode_p$index 4 0.5 diode_p_top vbp vbp]
}
lappend row_p {pfet dummy_p3 4 0.5 vdd vdd vdd} {tap vdd}
lappend row_p {pfet deg_sw 4 0.2 vdd en_b deg_top}
lappend row_p {pfet mirror_sw 4 0.2 vdd en_b mirror_top}
lappend row_p {pfet diode_p_sw 4 0.2 vdd en_b diode_p_top}
lappend row_p {pfet min_sw 1 0.2 vdd en_b min_top}
lappend row_p {pfet pull_n 0.42 0.2 vdd en_d vbn}
lappend row_p {pfet en1_p 0.84 0.2 vdd bias_en en_b}
lappend row_p {pfet en2_p 0.84 0.2 vdd en_b en_d}
lappend row_p {pfet en3_p 0.84 0.2 vdd en_d en_db}
lappend row_p {tap vdd}

# The nMOS array holds five diode units and seven replica units with one centroid at the
# middle slot, which is a dummy because both counts are odd.
set row_n {}
lappend row_n {tap vss} {nfet dummy_n0 1 1 vss vss vss}
set slot 0
foreach unit {R D R R D R X D D R D R R} {
    switch $unit {
        D { lappend row_n [list nfet diode_n$slot 1 1 diode_n_src vbn vbn] }
        R { lappend row_n [list nfet replica_n$slot 1 1 replica_src vbn vbp] }
        X { lappend row_n [list nfet dummy_nc 1 1 vss vss vss] }
    }
    incr slot
}
lappend row_n {nfet dummy_n1 1 1 vss vss vss} {tap vss}
lappend row_n {nfet diode_n_sw 4 0.15 vss bias_en diode_n_src}
lappend row_n {nfet replica_sw 4 0.15 vss bias_en replica_src}
lappend row_n {nfet en1_n 0.42 0.15 vss bias_en en_b}
lappend row_n {nfet en2_n 0.42 0.15 vss en_b en_d}
lappend row_n {nfet en3_n 0.42 0.15 vss en_d en_db}
lappend row_n {nfet pull_p 0.42 0.15 vss en_db vbp}
lappend row_n {tap vss}

# min_r is five straight segments in series, so the cell stays low.
set row_r {}
lappend row_r {tap vss} {nfet deg 1.5 2 deg_src vctrl deg_mirror} {tap vss}
lappend row_r {res deg_r 21 deg_src vss}
lappend row_r {res min_r0 24.2 min_top min_r1}
lappend row_r {res min_r1 24.2 min_r2 min_r1}
lappend row_r {res min_r2 24.2 min_r2 min_r3}
lappend row_r {res min_r3 24.2 min_r4 min_r3}
lappend row_r {res min_r4 24.2 min_r4 vbn}
lappend row_r {tap vss}

set row_c {}
lappend row_c {tap vss}
for {set index 0} {$index < 2} {incr index} {
    lappend row_c [list nfet cap_n$index 5 7.5 vss vbn vss]
}
lappend row_c {tap vss}

# GENERATE
# Every parameter set is generated once, and each device is placed far from the cell and
# measured before the rows are stacked.
set definitions [dict create]
proc device {name generator args} {
    global definitions sizes
    set key [concat $generator $args]
    if {![dict exists $definitions $key]} {
        dict set definitions $key [magic::gencell_makecell sky130::$generator {*}$args]
    }
    set parking [expr {[dict size $sizes] * 40.0}]
    box values [um $parking] [um -500] [um $parking] [um -500]
    getcell [dict get $definitions $key]
    identify $name
    select clear
    set bbox [bbox_of $name]
    dict set sizes $name [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}

set sizes [dict create]
foreach row [list $array_p $row_p $row_n $row_r $row_c] {
    foreach item $row {
        switch [lindex $item 0] {
            pfet - nfet {
                lassign $item kind name width length
                device $name sky130_fd_pr__${kind}_01v8 w $width l $length nf 1 guard 0 topc 0 botc 1
            }
            res {
                device [lindex $item 1] sky130_fd_pr__res_high_po_0p35 l [lindex $item 2] guard 0
            }
        }
    }
}

# PINS
# A pin is {net direction x_low x_high y}. Up pins rise to the channel above their row and
# down pins fall to the channel below it, from a point y inside the device's own metal.
proc device_pins {item x y} {
    global sizes
    if {[lindex $item 0] eq "tap"} {
        return [list [list [lindex $item 1] up [expr {$x + 0.1}] [expr {$x + 0.5}] [expr {$y + 0.5}]]]
    }
    lassign [dict get $sizes [lindex $item 1]] width height
    set center [expr {$x + $width / 2.0}]
    if {[lindex $item 0] eq "res"} {
        lassign $item kind name length top bottom
        return [list \
            [list $top up [expr {$center - 0.125}] [expr {$center + 0.125}] [expr {$y + $height - 1.0}]] \
            [list $bottom down [expr {$center - 0.125}] [expr {$center + 0.125}] [expr {$y + 1.0}]]]
    }
    lassign $item kind name w l left gate right
    if {$kind eq "nfet"} {
        set diff_bottom [expr {$y + 0.44}]
        set pad [expr {$y + 0.165}]
    } else {
        set diff_bottom [expr {$y + 0.5}]
        set pad [expr {$y + 0.18}]
    }
    set middle [expr {$diff_bottom + $w / 2.0}]
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    return [list \
        [list $left up [expr {$center - $outer}] [expr {$center - $inner}] $middle] \
        [list $right up [expr {$center + $inner}] [expr {$center + $outer}] $middle] \
        [list $gate down [expr {$center - 0.115}] [expr {$center + 0.115}] $pad]]
}

proc item_width {item} {
    global sizes
    if {[lindex $item 0] eq "tap"} { return 0.6 }
    return [lindex [dict get $sizes [lindex $item 1]] 0]
}

proc item_height {item} {
    global sizes
    if {[lindex $item 0] eq "tap"} { return 1.0 }
    return [lindex [dict get $sizes [lindex $item 1]] 1]
}

proc row_nets {row direction} {
    set nets {}
    foreach item $row {
        foreach pin [device_pins $item 0 0] {
            if {[lindex $pin 1] eq $direction && [lsearch $nets [lindex $pin 0]] < 0} {
                lappend nets [lindex $pin 0]
            }
        }
    }
    return $nets
}

# ROWS
# place_row puts the devices side by side from x with their bottoms at y, and gives every
# pin the track of its net in the channel above or below. It returns the row's right end.
set gap 0.5
set pitch 0.8
set tracked {}
proc place_row {row x y side well strip} {
    global gap pitch tracked
    set first $x
    set top $y
    foreach item $row {
        set height [item_height $item]
        if {$y + $height > $top} { set top [expr {$y + $height}] }
    }
    set down [row_nets $row down]
    set up [row_nets $row up]
    foreach item $row {
        set x [expr {$x + $gap}]
        if {[lindex $item 0] eq "tap"} {
            tap $well $x [expr {$y + 0.2}]
            if {$strip} { rect li $x [expr {$y - 0.9}] [expr {$x + 0.6}] [expr {$y + 0.5}] }
        } else {
            select cell [lindex $item 1]
            move to [um $x] [um $y]
            select clear
        }
        foreach pin [device_pins $item $x $y] {
            lassign $pin net direction
            if {$direction eq "up"} {
                set track [expr {$top + 0.7 + [lsearch $up $net] * $pitch}]
            } else {
                set track [expr {$y - 0.7 - $strip * 0.8 - [lsearch $down $net] * $pitch}]
            }
            lappend tracked [concat $pin $track $side]
        }
        set x [expr {$x + [item_width $item]}]
    }
    if {$strip} { tap_strip $well [expr {$first + $gap}] [expr {$y - 0.95}] $x }
    return [list [expr {$x + $gap}] $top]
}

# A tap strip runs under a row of wide arrays so that every diffusion stays within the
# latch-up distance of a tap. It is joined in local interconnect to the row's own taps.
proc tap_strip {kind x1 y x2} {
    if {$kind eq "n"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    rect $diff $x1 $y $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    rect li $x1 $y $x2 [expr {$y + 0.5}]
}

proc channel_height {row direction strip} {
    global pitch
    return [expr {0.7 + $strip * 0.8 + ([llength [row_nets $row $direction]] - 1) * $pitch + 0.7}]
}

# FLOORPLAN
# The arrays stack on the right of the spines. On their left the degeneration and the
# resistors sit over the row of nMOS capacitors, both ending at the spines.
set spine_order {vss vbn deg_mirror min_top vdd vbp deg_top mirror_top en_b en_d en_db bias_en}
set spine_pitch 1.0

proc row_width {row} {
    global gap
    set width $gap
    foreach item $row { set width [expr {$width + $gap + [item_width $item]}] }
    return $width
}

set left_edge [expr {max([row_width $row_c], [row_width $row_r])}]
set spine_x0 [expr {$left_edge + 1.5}]
set right_edge [expr {$spine_x0 + [llength $spine_order] * $spine_pitch + 0.5}]

set y 0.0
foreach {row well} [list $row_n p $row_p n $array_p n] {
    set row_y [expr {$y + [channel_height $row down 1]}]
    lassign [place_row $row $right_edge $row_y right $well 1] end top
    if {$well eq "n"} {
        rect nwell $right_edge [expr {$row_y - 1.2}] $end [expr {$top + 0.1}]
    }
    set y [expr {$top + [channel_height $row up 0] + 0.4}]
}
set cell_top $y

set row_y [channel_height $row_c down 1]
lassign [place_row $row_c [expr {$left_edge - [row_width $row_c]}] $row_y left p 1] end top
set row_y [expr {$top + [channel_height $row_c up 0] + 0.4 + [channel_height $row_r down 0]}]
set resistor_x [expr {$left_edge - [row_width $row_r]}]
place_row $row_r $resistor_x $row_y left p 0

# STUBS AND TRACKS
set track_spans [dict create]
foreach pin $tracked {
    lassign $pin net direction x_low x_high y track side
    set center [expr {($x_low + $x_high) / 2.0}]
    if {$direction eq "up"} {
        rect m1 $x_low $y $x_high $track
    } else {
        rect m1 $x_low $track $x_high $y
    }
    via m2c $center $track 0.32
    set key [list $net $track $side]
    if {[dict exists $track_spans $key]} {
        lassign [dict get $track_spans $key] low high
        dict set track_spans $key [list [expr {min($low, $center)}] [expr {max($high, $center)}]]
    } else {
        dict set track_spans $key [list $center $center]
    }
}

# A net with tracks in more than one channel gets a third-metal spine.
set spine_tracks [dict create]
dict for {key span} $track_spans {
    dict lappend spine_tracks [lindex $key 0] [lindex $key 1]
}
set spine_x [dict create]
dict for {net tracks} $spine_tracks {
    if {[llength $tracks] > 1} {
        set index [lsearch $spine_order $net]
        if {$index < 0} { error "net $net needs a spine" }
        dict set spine_x $net [expr {$spine_x0 + $index * $spine_pitch}]
    }
}

set segments {}
dict for {key span} $track_spans {
    lassign $key net track side
    lassign $span low high
    set low [expr {$low - 0.3}]
    set high [expr {$high + 0.3}]
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        if {$side eq "right"} { set low [expr {$x - 0.2}] } else { set high [expr {$x + 0.2}] }
        via m3c $x $track 0.4
    }
    rect m2 $low [expr {$track - 0.16}] $high [expr {$track + 0.16}]
    lappend segments [list $net $low $high $track]
}

# Tracks of two nets must never meet where the left and right channels share a height.
foreach first $segments {
    foreach second $segments {
        lassign $first net_a low_a high_a y_a
        lassign $second net_b low_b high_b y_b
        if {$net_a ne $net_b && abs($y_a - $y_b) < 0.5 && $low_a < $high_b + 0.14 && $low_b < $high_a + 0.14} {
            puts "TRACK CONFLICT $first $second"
        }
    }
}

# SPINES AND LABELS
dict for {net x} $spine_x {
    set tracks [lsort -real [dict get $spine_tracks $net]]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $tracks 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $tracks end] + 0.2}]
}

set index 1
foreach net {vctrl bias_en vbn vbp vdd vss} {
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set tracks [lsort -real [dict get $spine_tracks $net]]
        set y [lindex $tracks 0]
        box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c metal3
    } else {
        dict for {key span} $track_spans {
            if {[lindex $key 0] eq $net} {
                set y [lindex $key 1]
                set x [lindex $span 0]
                box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
                label $net c metal2
                break
            }
        }
    }
    port $net make $index
    incr index
}

# WRITE
select top cell
puts "CELL BOX [box values]"
gds write replica_bias.gds
quit -noprompt
