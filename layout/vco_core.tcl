# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl

# unit device of each kind for the kit's generators, copied from the netlist with the width split over the units
#   kind         type  w      l
set sizes {
    pair         n     2      0.25
    degen        r     2      17.5
    tail         n     4      2
    sink         n     5.2    2
    load         p     7      0.5
    shunt        p     4      1
    shunt_casc   p     4      0.18
    off          p     0.42   0.15
    en_p         p     0.42   0.15
    en_n         n     0.42   0.15
    rail_off     n     1      0.15
}

# units of each side's diode load and ring mirror, both of the load kind and both even, as they fill two rows
set load_units 10
set mirror_units 22

# ring devices, drawn by hand in the ring tiles
#   kind         w      l
set ring_sizes {
    stage_n      1      0.15
    stage_p      2.2    0.35
    latch_n      0.42   0.2
    latch_p      0.64   0.35
    stop         0.42   0.15
    kick         0.42   0.15
}

# transconductor, and the enable inverter and rail switch of each ring
#   unit         kind        drain     gate     source    body
set devices {
    pair_p       pair        load_p    inp      source_p  vss
    pair_n       pair        load_n    inn      source_n  vss
    pair_dummy   pair        vss       vss      vss       vss
    degen_p      degen       centre    -        source_p  vss
    degen_n      degen       centre    -        source_n  vss
    tail_p       tail        source_p  nbias    vss       vss
    tail_n       tail        source_n  nbias    vss       vss
    sink_p       sink        rail_p    nbias    vss       vss
    sink_n       sink        rail_n    nbias    vss       vss
    tail_dummy   tail        vss       vss      vss       vss
    load_p       load        load_p    load_p   vdd       vdd
    load_n       load        load_n    load_n   vdd       vdd
    mirror_p     load        rail_p    load_p   vdd       vdd
    mirror_n     load        rail_n    load_n   vdd       vdd
    load_dummy   load        vdd       vdd      vdd       vdd
    shunt_p      shunt       shunt_p   pbias    vdd       vdd
    shunt_n      shunt       shunt_n   pbias    vdd       vdd
    shunt_dummy  shunt       vdd       vdd      vdd       vdd
    casc_p       shunt_casc  load_p    pcasc    shunt_p   vdd
    casc_n       shunt_casc  load_n    pcasc    shunt_n   vdd
    off_centre   off         centre    en       vdd       vdd
    off_load_p   off         load_p    en       vdd       vdd
    off_load_n   off         load_n    en       vdd       vdd
    off_shunt_p  off         shunt_p   en       vdd       vdd
    off_shunt_n  off         shunt_n   en       vdd       vdd
    en_p_p       en_p        en_b_p    en       vdd       vdd
    en_p_n       en_p        en_b_n    en       vdd       vdd
    en_n_p       en_n        en_b_p    en       vss       vss
    en_n_n       en_n        en_b_n    en       vss       vss
    rail_off_p   rail_off    rail_p    en_b_p   vss       vss
    rail_off_n   rail_off    rail_n    en_b_n   vss       vss
}

set ports {inp inn nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b rail_p rail_n vdd vss}

proc expand {pattern legend} {
    set units {}
    foreach code $pattern {
        lappend units [dict get $legend $code]
    }
    return $units
}

# rows, bottom to top
set rows {}
lappend rows tails [expand {d s t u u t t u u t z d} {d tail_dummy s sink_p z sink_n t tail_p u tail_n}]
lappend rows degen {degen_p degen_n}
lappend rows pair [expand {d a b b a a b b a a b b a a b b a a b b a d} {d pair_dummy a pair_p b pair_n}]
lappend rows shunts [expand {L S n p n d a b a C b a b d p n p T M} {
    d shunt_dummy a shunt_p b shunt_n p casc_p n casc_n C off_centre L off_load_p M off_load_n S off_shunt_p T off_shunt_n
}]

# loads (L) and mirrors (M) in two rows, each row's right half the left half mirrored with p and n swapped,
# and the second row the first with p and n swapped
# in a half row the loads are spread evenly among the mirrors
set legend {d load_dummy L load_p l load_n M mirror_p m mirror_n}
set loads [expr {$load_units / 2}]
set mirrors [expr {$mirror_units / 2}]
set places {}
for {set i 0} {$i < $loads} {incr i} {
    lappend places [expr {int(round($i * ($loads + $mirrors) / double($loads)))}]
}
set half {}
set placed_loads 0
for {set slot 0} {$slot < $loads + $mirrors} {incr slot} {
    if {$slot in $places} {
        lappend half [lindex {L l} [expr {$placed_loads % 2}]]
        incr placed_loads
    } else {
        lappend half [lindex {M m} [expr {($slot - $placed_loads) % 2}]]
    }
}
set swapped [string map {L l l L M m m M} $half]
set first [concat d $half [lreverse $swapped] d]
set second [string map {L l l L M m m M} $first]
lappend rows loads_1 [expand $first $legend]
lappend rows loads_2 [expand $second $legend]

# the rings' enable inverters and rail switches touch no ring node, so they sit with the transconductor
lappend rows enable_n {rail_off_p en_n_p en_n_n rail_off_n}
lappend rows enable_p {en_p_p en_p_n}

# geometry, um
set grid 0.005
set unit_gap 0.45
set well_gap 2.0
set slot 0.7
set spine_pitch 1.0
set via1 0.16
set via2 0.2

proc snap_to_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_to_grid $x1] [snap_to_grid $y1] [snap_to_grid $x2] [snap_to_grid $y2]
    paint $layer
}

proc ceil_to {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# ring tiles: x from a tile's left well edge, y from the bottom of its pmos row
foreach {kind w l} $ring_sizes {
    set short [dict get {stage_n sn stage_p sp latch_n ln latch_p lp stop st kick kk} $kind]
    set w_$short $w
    set l_$short $l
}
set end 0.29
set to_gate 0.14
set well_margin 0.18
set well_space 1.27

# four gate columns, stage X, latch B, latch A and stage Y, with node A's drains between the first two and B's between
# the last two; the pitch keeps every contact and pad clear of its neighbours
set node_offset [expr {max(0.34, $l_sp / 2 + $to_gate, $l_sn / 2 + $to_gate)}]
set pitch [ceil_to [expr {max($node_offset + 0.34, $node_offset + 0.2 + max($l_lp, $l_ln) / 2,
    max($l_lp, $l_ln) + 0.28, 0.345 + max($l_lp, $l_ln) / 2)}] 0.01]
set c1 [expr {$well_margin + $end + $l_sp / 2}]
set c2 [expr {$c1 + $pitch}]
set c3 [expr {$c1 + 2 * $pitch}]
set c4 [expr {$c1 + 3 * $pitch}]
set x_a [expr {$c1 + $node_offset}]
set x_b [expr {$c4 - $node_offset}]
set x_c [expr {($c1 + $c4) / 2.0}]
set well_width [expr {$c4 + $l_sp / 2 + $end + $well_margin}]
set tile [expr {$well_width + $well_space}]

# risers evenly spaced: X input, node A, node B, Y input
set riser_step [expr {$tile / 4.0}]
set riser_x [snap_to_grid [expr {($tile - 3 * $pitch - $riser_step) / 2.0}]]
set riser_a [snap_to_grid [expr {$riser_step - $node_offset - $riser_x}]]

# rows of a tile
set pad_y -0.36
set y_p1 [expr {max($w_sp, $w_lp)}]
set y_row_a [expr {$y_p1 + 0.32}]
set y_row_b [expr {$y_row_a + 0.45}]
set y_n0 [expr {$y_row_b + 0.275}]
set y_n1 [expr {$y_n0 + max($w_sn, $w_ln)}]
set y_vss [expr {$y_n1 + 0.52}]
set y_s0 [expr {$y_n1 + 1.04}]
set y_s1 [expr {$y_s0 + $w_st}]
set y_stub [expr {$y_s1 + 0.36}]
set y_pad_n [expr {$y_n1 + 1.1}]
set y_rail_p 0.75
set y_rail_n [expr {$y_p1 - 0.2}]
set y_en_b_p [expr {$y_vss - 0.35}]
set y_en_b_n [expr {$y_vss + 0.35}]
set tap_low 0.2
set tap_high [expr {$y_p1 - $w_lp - 0.13 - 0.2}]
if {$tap_high - $tap_low < 0.42} {error "no room for the rail well tap below the latch pmos"}

# tiles P1 N1 P2 N2 P3 N3, each holding a node pair, its stage pair and its latch
set tiles {}
foreach k {1 2 3} {
    foreach r {p n} {
        lappend tiles [list $r $k]
    }
}
proc tile_index {r k} {
    return [expr {2 * ($k - 1) + ($r eq "n")}]
}

set ring_left [expr {-3 * $tile}]
set ring_right [expr {3 * $tile}]

# links from each node to the stage inputs of the next tile of its ring, ring P's on tracks below the tiles
# and ring N's on tracks above them, so that no net of one ring crosses a link of the other
set spans {}
foreach k {1 2 3} {
    set left [expr {$ring_left + [tile_index p $k] * $tile}]
    set right [expr {$ring_left + [tile_index p [expr {$k % 3 + 1}]] * $tile}]
    foreach node [list $k ${k}_b] from [list [expr {$x_a + $riser_a}] [expr {$x_b - $riser_a}]] \
        to [list [expr {$c1 - $riser_x}] [expr {$c4 + $riser_x}]] {
        set a [expr {$left + $from}]
        set b [expr {$right + $to}]
        lappend spans [list $node [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
}
set packed {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span node x1 x2
    set placed 0
    for {set t 0} {$t < [llength $packed]} {incr t} {
        if {[lindex $packed $t end 2] + 1.0 < $x1} {
            lset packed $t end+1 $span
            set placed 1
            break
        }
    }
    if {!$placed} {lappend packed [list $span]}
}
# track order from the tiles outwards, which keeps each node's complement off its neighbouring tracks and
# puts the two longest links at the edges of the band
set track_order {3 1 3_b 1_b 2_b}
set packed [lsort -command {apply {{a b} {
    expr {[lsearch $::track_order [lindex $a 0 0]] - [lsearch $::track_order [lindex $b 0 0]]}
}}} $packed]
if {[lsort [lmap group $packed {lindex $group 0 0}]] ne [lsort $track_order]} {
    error "tracks [lmap group $packed {lmap span $group {lindex $span 0}}] do not match the track order"
}
set band [llength $packed]

# ring N's band mirrors ring P's about y_mirror, chosen so that a node's two risers are as long in one ring
# as in the other (ring P's node and input contacts sit at 0.3 and pad_y, ring N's at y_stub and y_pad_n)
# a grounded line of local interconnect runs between each band and the tiles, and each band's plates reach
# 0.5 past its tracks
set track_pitch 0.6
set shield_gap 0.8
set y_mirror [expr {(0.3 + $pad_y + $y_stub + $y_pad_n) / 2.0}]
set y_shield_n [expr {$y_stub + 0.42}]
set y_shield_p [expr {$y_mirror - $y_shield_n}]
set y_edge_p [expr {$y_shield_p - $shield_gap + 0.5}]
set y_edge_n [expr {$y_mirror - $y_edge_p}]
if {$y_edge_n < $y_stub + $via2 + 0.3} {error "ring N's plates reach ring P's stub contacts"}
proc track_y {r t} {
    global y_edge_p y_mirror track_pitch
    set y [expr {$y_edge_p - 0.5 - $t * $track_pitch}]
    return [expr {$r eq "p" ? $y : $y_mirror - $y}]
}
set y_foot_p [expr {[track_y p [expr {$band - 1}]] - 0.5}]
set y_foot_n [expr {$y_mirror - $y_foot_p}]

# start kicks above ring N's band
set y_kick_well [expr {$y_foot_n + 0.6}]
set y_kick [expr {$y_kick_well + $well_margin + $end + $l_kk / 2}]
set y_kick_tap [expr {$y_kick + $l_kk / 2 + $end + 0.27}]
set y_vdd [expr {$y_kick - 0.7}]
set y_en [expr {$y_kick_tap + 0.25}]
set y_port $y_foot_n

# walls at the gap centres
set walls {}
for {set i 0} {$i <= 6} {incr i} {
    lappend walls [expr {$ring_left + $i * $tile - $well_space / 2.0}]
}

# unit cells, drawn by the kit's generators in its default units
foreach {kind type w l} $sizes {
    if {$type eq "r"} {
        set generator sky130::sky130_fd_pr__res_high_po_1p41
        set p [${generator}_defaults]
        dict set p wmax $w
    } else {
        set generator sky130::sky130_fd_pr__${type}fet_01v8
        set p [${generator}_defaults]
        set p [dict merge $p {nf 1 topc 0 botc 1}]
    }
    set p [dict merge $p [list w $w l $l guard 0]]
    set cell($kind) [magic::gencell_makecell $generator {*}$p]
    set kind_type($kind) $type
    set kind_l($kind) $l
}

units microns
snap internal

# each unit's diffusion (or resistor body) and the lowest metal, which is the gate pad
foreach {kind type w l} $sizes {
    load $cell($kind)
    box values -40 -40 40 40
    select clear
    select area [dict get {n ndiff p pdiff r xpc} $type]
    set outline($kind) [select bbox]
    select clear
    select area m1
    set metal($kind) [select bbox]
    select clear
    if {$type eq "p"} {
        select area nwell
        set well_box($kind) [select bbox]
        select clear
    }
}

load vco_core
box values 0 0 0 0

foreach {name kind drain gate source body} $devices {
    set device($name) [list $kind $drain $gate $source $body]
}

proc body_of {name} {return [lindex $::device($name) 4]}
proc kind_of {name} {return [lindex $::device($name) 0]}
# resistors lie on their side, so the two halves meet at the centre line
proc size_of {name} {
    set kind [kind_of $name]
    lassign $::outline($kind) x1 y1 x2 y2
    if {$::kind_type($kind) eq "r"} {return [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]}
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc half_width {name} {
    return [expr {[lindex [size_of $name] 0] / 2.0}]
}

# units with their taps: a substrate tap every eight units, a well tap where a well starts
proc with_taps {units type previous} {
    set items {}
    set count 0
    foreach name $units {
        set body [body_of $name]
        if {$type eq "p" && $body ne $previous} {
            lappend items [list tap $body]
            set count 0
        } elseif {$count % 8 == 0} {
            lappend items [list tap $body]
        }
        lappend items [list unit $name]
        set previous $body
        incr count
    }
    return [list $items $previous]
}

proc item_half {item} {
    if {[lindex $item 0] eq "tap"} {return 0.085}
    return [half_width [lindex $item 1]]
}

proc item_body {item} {
    if {[lindex $item 0] eq "tap"} {return [lindex $item 1]}
    return [body_of [lindex $item 1]]
}

# space between the diffusions of two neighbours
proc gap {type left right} {
    if {$type eq "r"} {return 1.5}
    if {$type eq "p" && [item_body $left] ne [item_body $right]} {return $::well_gap}
    return $::unit_gap
}

proc span {items type} {
    set width 0
    set previous {}
    foreach item $items {
        if {$previous ne ""} {set width [expr {$width + [gap $type $previous $item]}]}
        set width [expr {$width + 2 * [item_half $item]}]
        set previous $item
    }
    return $width
}

# x of every item, each row centred
set index 0
foreach {row units} $rows {
    set type $kind_type([kind_of [lindex $units 0]])
    set row_type($index) $type
    lassign [with_taps $units $type {}] items
    lappend items [list tap [item_body [lindex $items end]]]
    set x [expr {-[span $items $type] / 2.0}]
    set previous {}
    set placed {}
    foreach item $items {
        if {$previous ne ""} {set x [expr {$x + [gap $type $previous $item]}]}
        set half [item_half $item]
        lappend placed [concat $item [expr {$x + $half}]]
        set x [expr {$x + 2 * $half}]
        set previous $item
    }
    set row_items($index) $placed
    incr index
}
set row_count $index

# terminals: the metal that leaves each unit towards the channels below and above its row,
# sources, drains and resistor tops above, gates and resistor bottoms below
for {set index 0} {$index < $row_count} {incr index} {
    set heights {}
    foreach item $row_items($index) {
        if {[lindex $item 0] eq "unit"} {
            lappend heights [lindex [size_of [lindex $item 1]] 1]
        }
    }
    set tap_height($index) [expr {min(2.0, max(0.42, [tcl::mathfunc::min {*}$heights]))}]
    set low 0
    set high [tcl::mathfunc::max {*}$heights]
    set terminals($index) {}
    foreach item $row_items($index) {
        set x [lindex $item end]
        if {[lindex $item 0] eq "tap"} {
            lappend terminals($index) 1 [lindex $item 1] $x [expr {$tap_height($index) - 0.1}]
            continue
        }
        lassign $device([lindex $item 1]) kind drain gate source
        lassign $outline($kind) x1 y1 x2 y2
        lassign $metal($kind) m1 n1 m2 n2
        if {$kind_type($kind) eq "r"} {
            set inward [expr {$x < 0 ? 1 : -1}]
            set reach [expr {($y2 - $y1) / 2.0 - 0.3}]
            lappend terminals($index) 1 $drain [expr {$x + $inward * $reach}] [expr {($x2 - $x1) / 2.0}]
            lappend terminals($index) 0 $source [expr {$x - $inward * $reach}] [expr {($x2 - $x1) / 2.0}]
            continue
        }
        set pad [expr {$n1 - $y1 + 0.05}]
        set face [expr {$y2 - $y1 - 0.05}]
        set low [expr {min($low, $pad - 0.05)}]
        set offset [expr {$kind_l($kind) / 2.0 + 0.145}]
        lappend terminals($index) 1 $source [expr {$x - $offset}] $face
        lappend terminals($index) 1 $drain [expr {$x + $offset}] $face
        lappend terminals($index) 0 $gate $x $pad
    }
    set row_low($index) $low
    set row_high($index) $high
}

# channels: channel i lies below row i, and a net in two channels or at a port gets a spine
set channel_nets [dict create]
set channel_sides [dict create]
for {set index 0} {$index < $row_count} {incr index} {
    foreach {above net x start} $terminals($index) {
        dict lappend channel_nets [expr {$index + $above}] $net $x
        dict lappend channel_sides [expr {$index + $above}] $above
    }
}
set net_channels [dict create]
set net_xs [dict create]
dict for {channel pairs} $channel_nets {
    foreach {net x} $pairs {
        dict lappend net_channels $net $channel
        dict lappend net_xs $net $x
    }
}
dict for {net channels} $net_channels {
    dict set net_channels $net [lsort -integer -unique $channels]
}

# spines on metal 3, each near the middle of its net's terminals and clear of every spine beside it;
# the nets that feed the rings rise past the ends of the ring tiles instead
set feeds [dict create \
    rail_p [expr {$ring_left - 1.2}] en_b_p [expr {$ring_left - 2.2}] vss [expr {$ring_left - 3.2}] \
    vdd [expr {$ring_left - 4.2}] en [expr {$ring_left - 5.2}] \
    rail_n [expr {$ring_right + 0.2}] en_b_n [expr {$ring_right + 1.2}]]
set spine [dict create]
set order [lsort -command {apply {{a b} {
    set da [dict get $::net_channels $a]
    set db [dict get $::net_channels $b]
    expr {[lindex $db end] - [lindex $db 0] - [lindex $da end] + [lindex $da 0]}
}}} [dict keys $net_channels]]
set order [concat [dict keys $feeds] [lmap net $order {expr {[dict exists $feeds $net] ? [continue] : $net}}]]
foreach net $order {
    set channels [dict get $net_channels $net]
    if {[llength $channels] < 2 && $net ni $ports && ![dict exists $feeds $net]} continue
    set xs [dict get $net_xs $net]
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    # spines run a little past their last pads for metal 3's minimum area, so they keep clear of the next channels too
    set low [expr {[lindex $channels 0] - 1}]
    set high [expr {[lindex $channels end] + 1}]
    if {[dict exists $feeds $net]} {
        dict set spine $net [list [snap_to_grid [dict get $feeds $net]] $low [expr {$row_count + 2}]]
        continue
    }
    for {set step 0} {1} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        set clear 1
        dict for {other placed} $spine {
            lassign $placed ox olow ohigh
            if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < $spine_pitch} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    dict set spine $net [list [snap_to_grid $x] $low $high]
}

# tracks on metal 2, packed into slots from the bottom; where a riser from below would cross one
# from above, the net from below takes the lower slot, and a net caught in a loop of such crossings
# is given a track on each side, which its spine joins
proc track_name {net below split} {
    if {$net ni $split} {return $net}
    return [expr {$below ? "$net/below" : "$net/above"}]
}

proc pack {channel split} {
    set extent [dict create]
    set from_below {}
    set from_above {}
    foreach {net x} [dict get $::channel_nets $channel] below [dict get $::channel_sides $channel] {
        set name [track_name $net $below $split]
        dict lappend extent $name $x
        if {$below} {lappend from_below $name $x} else {lappend from_above $name $x}
    }
    set spans {}
    set under [dict create]
    dict for {name xs} $extent {
        set net [lindex [split $name /] 0]
        if {[dict exists $::spine $net]} {lappend xs [lindex [dict get $::spine $net] 0]}
        lappend spans [list $name [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        dict set under $name {}
    }
    foreach {upper x} $from_above {
        foreach {lower xb} $from_below {
            if {$lower ne $upper && abs($x - $xb) < 0.45} {dict lappend under $upper $lower}
        }
    }
    set spans [lsort -real -index 1 $spans]
    set done {}
    set slots [dict create]
    for {set level 0} {[llength $spans] > 0} {incr level} {
        set end -1e9
        set rest {}
        set placed {}
        foreach item $spans {
            lassign $item name x1 x2
            set ready [expr {$x1 >= $end + 0.7}]
            foreach lower [dict get $under $name] {
                if {$lower ni $done} {set ready 0}
            }
            if {$ready} {
                dict set slots $name [list $level $x1 $x2]
                lappend placed $name
                set end $x2
            } else {
                lappend rest $name
            }
        }
        if {$placed eq ""} {return [list 0 $rest]}
        lappend done {*}$placed
        set spans [lmap item $spans {expr {[lindex $item 0] in $rest ? $item : [continue]}}]
    }
    return [list 1 $slots $level]
}

set track [dict create]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set slot_count($channel) 0
    set channel_split($channel) {}
    if {![dict exists $channel_nets $channel]} continue
    while 1 {
        set result [pack $channel $channel_split($channel)]
        if {[lindex $result 0]} break
        set candidates [lmap name [lindex $result 1] {
            set net [lindex [split $name /] 0]
            expr {[dict exists $spine $net] && $net ni $channel_split($channel) ? $net : [continue]}
        }]
        if {$candidates eq ""} {error "channel $channel: crossing risers leave no order for [lindex $result 1]"}
        lappend channel_split($channel) [lindex $candidates 0]
    }
    lassign [lrange $result 1 2] slots count

    # rails P and N on neighbouring slots get a vdd track between them
    if {[dict exists $slots rail_p] && [dict exists $slots rail_n]} {
        lassign [dict get $slots rail_p] level_p p1 p2
        lassign [dict get $slots rail_n] level_n n1 n2
        if {abs($level_p - $level_n) == 1 && $p1 < $n2 && $n1 < $p2} {
            set upper [expr {max($level_p, $level_n)}]
            dict for {name placed} $slots {
                if {[lindex $placed 0] >= $upper} {
                    dict set slots $name [lreplace $placed 0 0 [expr {[lindex $placed 0] + 1}]]
                }
            }
            set x1 [expr {min([lindex [dict get $spine vdd] 0], max($p1, $n1))}]
            dict set slots vdd/shield [list $upper $x1 [expr {min($p2, $n2)}]]
            incr count
        }
    }
    dict set track $channel $slots
    set slot_count($channel) $count
}

# channel and row heights, bottom to top
set floor 0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set channel_y($channel) $floor
    set ceiling [expr {$floor + ($slot_count($channel) - 1) * $slot}]
    if {$channel == $row_count} break
    set row_base($channel) [expr {$ceiling + 0.6 - $row_low($channel)}]
    set floor [expr {$row_base($channel) + $row_high($channel) + 0.6}]
}

# the ring tiles sit above the last channel, ring P's band clear of its spines
set ring_y [expr {$ceiling + 0.4 + 3 + 0.16 - $y_foot_p}]

# units, taps and wells
proc tap {x y height type} {
    lassign [expr {$type eq "p" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $height}]
    rect $contact [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + $height - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y + 0.04}] [expr {$x + 0.085}] [expr {$y + $height - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + $height - 0.12}]
    rect m1 [expr {$x - 0.115}] [expr {$y + 0.06}] [expr {$x + 0.115}] [expr {$y + $height - 0.06}]
}

for {set index 0} {$index < $row_count} {incr index} {
    set base $row_base($index)
    set island {}
    foreach item [concat $row_items($index) {{end {}}}] {
        lassign $item what name
        set x [lindex $item end]
        if {$row_type($index) eq "p" && $island ne "" && ($what eq "end" || [item_body $item] ne [lindex $island 0])} {
            lassign $island well x1 x2 y1 y2
            rect nwell [expr {$x1 - 0.3}] $y1 [expr {$x2 + 0.3}] $y2
            set island {}
        }
        if {$what eq "end"} break
        if {$what eq "tap"} {
            tap $x $base $tap_height($index) $row_type($index)
            set edges [list [expr {$x - 0.085}] [expr {$base - 0.3}] [expr {$x + 0.085}] [expr {$base + $tap_height($index) + 0.3}]]
        } else {
            set kind [kind_of $name]
            lassign $outline($kind) x1 y1 x2 y2
            box values 0 0 0 0
            set ox [snap_to_grid [expr {$x - ($x1 + $x2) / 2.0}]]
            if {$kind_type($kind) eq "r"} {
                getcell $cell($kind) 90 child 0 0 parent [snap_to_grid $x] [snap_to_grid [expr {$base + ($x2 - $x1) / 2.0}]]
            } else {
                getcell $cell($kind) child 0 0 parent $ox [snap_to_grid [expr {$base - $y1}]]
            }
            if {$kind_type($kind) eq "p"} {
                lassign $well_box($kind) w1 v1 w2 v2
                set edges [list [expr {$x - ($x2 - $x1) / 2.0}] [expr {$base + $v1 - $y1}] [expr {$x + ($x2 - $x1) / 2.0}] [expr {$base + $v2 - $y1}]]
            }
        }
        if {$row_type($index) eq "p"} {
            lassign $edges e1 f1 e2 f2
            if {$island eq ""} {
                set island [list [item_body $item] $e1 $e2 $f1 $f2]
            } else {
                lassign $island well x1 x2 y1 y2
                set island [list $well $x1 $e2 [expr {min($y1, $f1)}] [expr {max($y2, $f2)}]]
            }
        }
    }
}

# risers on metal 1 from each terminal to its track
proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set pads [dict create]
for {set index 0} {$index < $row_count} {incr index} {
    foreach {above net x start} $terminals($index) {
        set channel [expr {$index + $above}]
        set name [track_name $net $above $channel_split($channel)]
        set y [expr {$channel_y($channel) + [lindex [dict get $track $channel $name] 0] * $slot}]
        set y0 [expr {$row_base($index) + $start}]
        rect m1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}]
        via via1 $x $y $via1
        dict lappend pads $y $x
    }
}

# pads of one track too close to leave a gap are joined
dict for {y xs} $pads {
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {rect m1 [expr {$a - $via1}] [expr {$y - $via1}] [expr {$b + $via1}] [expr {$y + $via1}]}
    }
}

# tracks and spines
set spine_ys [dict create]
dict for {channel nets} $track {
    dict for {name placed} $nets {
        set net [lindex [split $name /] 0]
        lassign $placed slot_index x1 x2
        set y [expr {$channel_y($channel) + $slot_index * $slot}]
        rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        if {[dict exists $spine $net]} {
            via via2 [lindex [dict get $spine $net] 0] $y $via2
            dict lappend spine_ys $net $y
        }
    }
}

# where each feed meets the ring tiles, and on which metal
set feed_ends [dict create \
    rail_p [list $y_rail_p m3] rail_n [list $y_rail_n m3] vss [list $y_vss m1] \
    en_b_p [list $y_en_b_p m3] en_b_n [list $y_en_b_n m3] vdd [list $y_vdd m2] en [list $y_en m2]]

dict for {net placed} $spine {
    set x [lindex $placed 0]
    set ys [dict get $spine_ys $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    if {[dict exists $feed_ends $net]} {
        lassign [dict get $feed_ends $net] y layer
        set y2 [expr {$ring_y + $y + $via2}]
        if {$layer ne "m3"} {
            via via2 $x [expr {$ring_y + $y}] $via2
        }
        if {$layer eq "m1"} {
            via via1 $x [expr {$ring_y + $y}] $via1
        }
    }
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$net in $ports} {
        set y [expr {($y1 + $y2) / 2.0}]
        via m3 $x $y 0.2
        label $net c m3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# ring tiles, drawn in the tile's own coordinates
set origin_x 0
set origin_y 0
proc at {layer x1 y1 x2 y2} {
    rect $layer [expr {$::origin_x + $x1}] [expr {$::origin_y + $y1}] [expr {$::origin_x + $x2}] [expr {$::origin_y + $y2}]
}

proc contact_column {contact x y1 y2} {
    at $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    at li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

proc poly_contact {x y} {
    at poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    at pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    at li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc local_contact {x y} {
    at mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    at m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via_at {layer x y half} {
    at $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a row of gates on one diffusion, every device sharing the edge at y = edge and growing in direction dir
# where neighbours differ in width, the wider one's diffusion steps back from the narrower gate
proc extent {edge dir w} {
    return [expr {$dir > 0 ? [list $edge [expr {$edge + $w}]] : [list [expr {$edge - $w}] $edge]}]
}

proc strip {diffusion contact edge dir gates contacts} {
    set count [llength $gates]
    for {set g 0} {$g < $count} {incr g} {
        lassign [lindex $gates $g] x l w
        lassign [extent $edge $dir $w] y1 y2
        at $diffusion [expr {$x - $l / 2}] $y1 [expr {$x + $l / 2}] $y2
    }
    for {set region 0} {$region <= $count} {incr region} {
        set xc [lindex $contacts $region]
        if {$region == 0} {
            lassign [lindex $gates 0] x l w
            set left [expr {$x - $l / 2 - $::end}]
            set right [expr {$x - $l / 2}]
            lassign [extent $edge $dir $w] y1 y2
            at $diffusion $left $y1 $right $y2
            set high $w
        } elseif {$region == $count} {
            lassign [lindex $gates end] x l w
            set left [expr {$x + $l / 2}]
            set right [expr {$x + $l / 2 + $::end}]
            lassign [extent $edge $dir $w] y1 y2
            at $diffusion $left $y1 $right $y2
            set high $w
        } else {
            lassign [lindex $gates [expr {$region - 1}]] xa la wa
            lassign [lindex $gates $region] xb lb wb
            set left [expr {$xa + $la / 2}]
            set right [expr {$xb - $lb / 2}]
            lassign [extent $edge $dir [expr {min($wa, $wb)}]] y1 y2
            at $diffusion $left $y1 $right $y2
            set high [expr {min($wa, $wb)}]
            if {$wa > $wb} {
                lassign [extent $edge $dir $wa] y1 y2
                at $diffusion $left $y1 [expr {$right - 0.075}] $y2
                if {$xc + 0.125 <= $right - 0.075} {set high $wa}
            } elseif {$wb > $wa} {
                lassign [extent $edge $dir $wb] y1 y2
                at $diffusion [expr {$left + 0.075}] $y1 $right $y2
                if {$xc - 0.125 >= $left + 0.075} {set high $wb}
            }
        }
        lassign [extent $edge $dir $high] y1 y2
        contact_column $contact $xc [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
    }
}

# a gate column: pmos part below the row of its pad, nmos part above
proc gate_column {x low pad high l_low l_high} {
    at poly [expr {$x - $l_low / 2}] $low [expr {$x + $l_low / 2}] $pad
    at poly [expr {$x - $l_high / 2}] $pad [expr {$x + $l_high / 2}] $high
}

# start kick, a pmos with its gate along x and its pad on the node's column at pad_x
proc kick {x pad_x} {
    global w_kk l_kk end y_kick y_kick_well y_kick_tap well_margin y_vdd
    set half [expr {$w_kk / 2}]
    at pdiff [expr {$x - $half}] [expr {$y_kick - $l_kk / 2 - $end}] [expr {$x + $half}] [expr {$y_kick + $l_kk / 2 + $end}]
    set side [expr {$pad_x > $x ? 1 : -1}]
    set outer [expr {$x - $side * ($half + 0.13)}]
    at poly [expr {min($outer, $pad_x)}] [expr {$y_kick - $l_kk / 2}] [expr {max($outer, $pad_x)}] [expr {$y_kick + $l_kk / 2}]
    poly_contact $pad_x $y_kick
    foreach dy [list [expr {-$l_kk / 2 - 0.14}] [expr {$l_kk / 2 + 0.14}]] {
        set y [expr {$y_kick + $dy}]
        at pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        at li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        local_contact $x $y
    }
    at nsd [expr {$x - 0.21}] $y_kick_tap [expr {$x + 0.21}] [expr {$y_kick_tap + 0.5}]
    contact_column nsc $x [expr {$y_kick_tap + 0.12}] [expr {$y_kick_tap + 0.38}]
    local_contact $x [expr {$y_kick_tap + 0.25}]
    at m1 [expr {$x - 0.115}] [expr {$y_vdd - $::via1}] [expr {$x + 0.115}] [expr {$y_kick_tap + 0.395}]
    at nwell [expr {$x - 0.42}] $y_kick_well [expr {$x + 0.42}] [expr {$y_kick_tap + 0.5 + $well_margin}]
}

# shields on vss, painted before the tiles so that the rail contacts can open the plate
proc clear {layer x1 y1 x2 y2} {
    box values [snap_to_grid $x1] [snap_to_grid $y1] [snap_to_grid $x2] [snap_to_grid $y2]
    erase $layer
}

proc line {layer y x1 x2 half} {
    rect $layer $x1 [expr {$::ring_y + $y - $half}] $x2 [expr {$::ring_y + $y + $half}]
}

# metal 2 under the rail lines, where each rail crosses the other ring's tiles
set rail_xs [list [expr {$c1 - $l_sp / 2 - $to_gate}] $x_c [expr {$c4 + $l_sp / 2 + $to_gate}]]
set left_wall [lindex $walls 0]
set right_wall [lindex $walls end]
set plate_low [expr {$y_rail_p - $via2 - 0.3}]
set plate_high [expr {$y_row_a + 0.3}]
rect m2 [expr {$left_wall - $via1}] [expr {$ring_y + $plate_low}] [expr {$right_wall + $via1}] [expr {$ring_y + $plate_high}]
foreach item $tiles {
    lassign $item r k
    set x0 [expr {$ring_left + [tile_index $r $k] * $tile}]
    set y [expr {$ring_y + ($r eq "p" ? $y_rail_p : $y_rail_n)}]
    set half [expr {$via2 + 0.3}]
    foreach x $rail_xs {
        clear m2 [expr {$x0 + $x - $half}] [expr {$y - $half}] [expr {$x0 + $x + $half}] [expr {$y + $half}]
    }
}

# metal 2 over each band where it passes the other ring's tiles, which ring P's stubs cross in ring N's band
foreach r {p n} ys [list [list $y_foot_p $y_edge_p] [list $y_edge_n $y_foot_n]] {
    set y1 [expr {$ring_y + [lindex $ys 0]}]
    set y2 [expr {$ring_y + [lindex $ys 1]}]
    for {set i [expr {$r eq "p"}]} {$i < 6} {incr i 2} {
        rect m2 [expr {[lindex $walls $i] - 0.1}] $y1 [expr {[lindex $walls [expr {$i + 1}]] + 0.1}] $y2
    }
}

# walls between the tiles: metal 1 through the bands, local interconnect and poly beside the tiles, and
# metal 2 from the plate to ring N's band
foreach y [list $y_shield_p $y_shield_n] {
    line li $y [expr {$left_wall - 0.1}] [expr {$right_wall + 0.1}] 0.085
}
foreach x $walls {
    set origin_x $x
    set origin_y $ring_y
    at li -0.085 $y_shield_p 0.085 $y_shield_n
    at poly -0.075 [expr {$y_edge_p + 0.3}] 0.075 [expr {$y_edge_n - 0.3}]
    at m1 -0.1 $y_foot_p 0.1 $y_foot_n
    at m2 -0.1 [expr {$plate_high - 0.1}] 0.1 $y_edge_n
    foreach y [list [expr {$y_edge_p + 0.45}] [expr {$y_edge_n - 0.45}]] {
        poly_contact 0 $y
    }
    foreach y [list $y_shield_p $y_shield_n] {
        local_contact 0 $y
    }
    foreach y [list [expr {($y_rail_n + $y_rail_p) / 2.0}] [expr {$y_foot_p + 0.2}] [expr {$y_foot_n - 0.2}]] {
        via_at via1 0 $y $via1
    }
}
set origin_x 0
set origin_y 0

# contacts from local interconnect up to metal 2, or to metal 4
proc stack {x y top} {
    local_contact $x $y
    via_at via1 $x $y $::via1
    if {$top eq "m4"} {
        at m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via_at via2 $x $y $::via2
        via_at via3 $x $y $::via2
    }
}

set riser_ends [dict create]
set kick_ends [dict create]
set kick_offset [expr {$w_kk / 2 + 0.32}]
set pad_top [expr {$well_margin + $end + 0.09}]
set stub_step 0.2
foreach item $tiles {
    lassign $item r k
    set i [tile_index $r $k]
    set origin_x [expr {$ring_left + $i * $tile}]
    set origin_y $ring_y
    set previous [expr {$k == 1 ? 3 : $k - 1}]

    # pmos row, its rail well and the well tap between the latches
    strip pdiff pdc $y_p1 -1 [list [list $c1 $l_sp $w_sp] [list $c2 $l_lp $w_lp] [list $c3 $l_lp $w_lp] [list $c4 $l_sp $w_sp]] \
        [list [expr {$c1 - $l_sp / 2 - $to_gate}] $x_a $x_c $x_b [expr {$c4 + $l_sp / 2 + $to_gate}]]
    at nwell 0 [expr {-$well_margin}] $well_width [expr {$y_p1 + $well_margin}]
    at nsd [expr {$x_c - 0.25}] $tap_low [expr {$x_c + 0.25}] $tap_high
    contact_column nsc $x_c [expr {$tap_low + 0.12}] [expr {$tap_high - 0.12}]
    at li [expr {$x_c - 0.085}] $tap_low [expr {$x_c + 0.085}] $y_p1

    # rail contacts, up to this ring's line on metal 3, rail P's at the foot of the row and rail N's at its top
    set y_rail [expr {$r eq "p" ? $y_rail_p : $y_rail_n}]
    foreach x $rail_xs {
        local_contact $x $y_rail
        via_at via1 $x $y_rail $via1
        via_at via2 $x $y_rail $via2
    }

    # nmos row, facing the pmos row across the gap
    strip ndiff ndc $y_n0 1 [list [list $c1 $l_sn $w_sn] [list $c2 $l_ln $w_ln] [list $c3 $l_ln $w_ln] [list $c4 $l_sn $w_sn]] \
        [list [expr {$c1 - $l_sn / 2 - $to_gate}] $x_a $x_c $x_b [expr {$c4 + $l_sn / 2 + $to_gate}]]

    # gates: stage inputs with their pads below the pmos row in ring P and above the stop row in ring N,
    # latch gates with their pads in the gap
    set y_mid [expr {($y_row_a + $y_row_b) / 2}]
    foreach x [list $c1 $c4] pad [list $pad_top [expr {$well_width - $pad_top}]] {
        if {$r eq "p"} {
            gate_column $x [expr {$pad_y - 0.165}] $y_mid [expr {$y_n0 + $w_sn + 0.13}] $l_sp $l_sn
            poly_contact $x $pad_y
        } else {
            gate_column $x [expr {$y_p1 - $w_sp - 0.13}] $y_mid $y_pad_n $l_sp $l_sn
            poly_contact $pad $y_pad_n
        }
    }
    gate_column $c2 [expr {$y_p1 - $w_lp - 0.13}] $y_row_b [expr {$y_n0 + $w_ln + 0.13}] $l_lp $l_ln
    gate_column $c3 [expr {$y_p1 - $w_lp - 0.13}] $y_row_a [expr {$y_n0 + $w_ln + 0.13}] $l_lp $l_ln
    poly_contact $c2 $y_row_b
    poly_contact $c3 $y_row_a

    # latch cross connections across the gap
    at li [expr {$x_a - 0.085}] [expr {$y_row_a - 0.085}] [expr {$c3 + 0.085}] [expr {$y_row_a + 0.085}]
    at li [expr {$c2 - 0.085}] [expr {$y_row_b - 0.085}] [expr {$x_b + 0.085}] [expr {$y_row_b + 0.085}]

    # ground: taps under the source columns, joined by the metal 1 bus
    set y_tap [expr {$y_n1 + 0.27}]
    foreach x [list [expr {$c1 - $l_sn / 2 - $to_gate}] $x_c [expr {$c4 + $l_sn / 2 + $to_gate}]] {
        at psd [expr {$x - 0.085}] $y_tap [expr {$x + 0.085}] [expr {$y_tap + 0.5}]
        at psc [expr {$x - 0.085}] [expr {$y_tap + 0.12}] [expr {$x + 0.085}] [expr {$y_tap + 0.38}]
        at li [expr {$x - 0.085}] $y_n0 [expr {$x + 0.085}] [expr {$y_tap + 0.46}]
        local_contact $x $y_vss
    }
    at li [expr {$x_c - 0.085}] $y_n0 [expr {$x_c + 0.085}] $y_s1

    # stop row, its gates joined by poly above it and tied to this ring's enable line
    set x_stop_a [expr {$x_a + $to_gate + $l_st / 2}]
    set x_stop_b [expr {$x_b - $to_gate - $l_st / 2}]
    strip ndiff ndc $y_s0 1 [list [list $x_stop_a $l_st $w_st] [list $x_stop_b $l_st $w_st]] [list $x_a $x_c $x_b]
    foreach x [list $x_stop_a $x_stop_b] {
        at poly [expr {$x - $l_st / 2}] [expr {$y_s0 - 0.13}] [expr {$x + $l_st / 2}] [expr {$y_s1 + 0.28}]
    }
    at poly [expr {$x_stop_a - $l_st / 2}] [expr {$y_s1 + 0.13}] [expr {$x_stop_b + $l_st / 2}] [expr {$y_s1 + 0.28}]
    poly_contact $x_c $y_stub
    local_contact $x_c $y_stub
    set y_line [expr {$r eq "p" ? $y_en_b_p : $y_en_b_n}]
    via_at via1 $x_c $y_stub $via1
    at m2 [expr {$x_c - 0.07}] $y_line [expr {$x_c + 0.07}] $y_stub
    via_at via2 $x_c $y_line $via2

    # node columns from the pmos drains through the gap, the nmos drains and the stop drains to the head,
    # with ring P's links taken at the foot and ring N's at the head
    foreach node [list $r$k $r${k}_b] x [list $x_a $x_b] side {1 -1} input [list $r$previous $r${previous}_b] \
        gate [list $c1 $c4] pad [list $pad_top [expr {$well_width - $pad_top}]] {
        at li [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$y_stub + 0.165}]
        set riser [expr {$x + $side * $riser_a}]
        set input_riser [expr {$gate - $side * $riser_x}]
        if {$r eq "p"} {
            local_contact $x 0.3
            at m1 [expr {min($x, $riser) - 0.07}] 0.23 [expr {max($x, $riser) + 0.07}] 0.37
            dict lappend riser_ends $node [list [expr {$origin_x + $riser}] [expr {$origin_y + 0.3}]]
            local_contact $gate $pad_y
            at m1 [expr {min($gate, $input_riser) - 0.07}] [expr {$pad_y - 0.07}] [expr {max($gate, $input_riser) + 0.07}] [expr {$pad_y + 0.07}]
            dict lappend riser_ends $input [list [expr {$origin_x + $input_riser}] [expr {$origin_y + $pad_y}]]
        } else {
            at m1 [expr {min($x, $riser) - 0.07}] [expr {$y_stub - 0.07}] [expr {max($x, $riser) + 0.07}] [expr {$y_stub + 0.07}]
            dict lappend riser_ends $node [list [expr {$origin_x + $riser}] [expr {$origin_y + $y_stub}]]
            local_contact $pad $y_pad_n
            at m1 [expr {min($pad, $input_riser) - 0.07}] [expr {$y_pad_n - 0.07}] [expr {max($pad, $input_riser) + 0.07}] [expr {$y_pad_n + 0.07}]
            dict lappend riser_ends $input [list [expr {$origin_x + $input_riser}] [expr {$origin_y + $y_pad_n}]]
        }

        # stubs to the top edge, ring P's on metal 4 over the plate in ring N's band
        # ring P's stubs step out from the node columns and ring N's riser runs on beside its stub, so that
        # both rings carry the same wiring and the same coupling between complementary nodes
        set y_end [expr {$k == 1 ? $y_kick : $y_port}]
        if {$r eq "p"} {
            set stub_x [expr {$x - $side * $stub_step}]
            stack $x $y_stub m4
            foreach y [list $y_stub $y_end] {
                at m4 [expr {min($x, $stub_x) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $stub_x) + 0.15}] [expr {$y + 0.15}]
            }
            at m4 [expr {$stub_x - 0.15}] $y_stub [expr {$stub_x + 0.15}] $y_end
            set stub m4
        } else {
            set stub_x $x
            stack $x $y_stub m2
            at m2 [expr {$x - 0.07}] $y_stub [expr {$x + 0.07}] $y_port
            at m1 [expr {$riser - 0.07}] $y_stub [expr {$riser + 0.07}] $y_end
            set stub m2
        }
        at $stub [expr {$stub_x - 0.07}] [expr {$y_port - 0.3}] [expr {$stub_x + 0.07}] $y_port
        label $node c $stub
        port make [expr {[lsearch $ports $node] + 1}]

        if {$k == 1} {
            set kick_x [expr {$x - $side * $kick_offset}]
            kick $kick_x $x
            if {$r eq "p"} {
                stack $x $y_kick m4
            } else {
                local_contact $x $y_kick
                at m1 [expr {min($x, $riser) - 0.07}] [expr {$y_kick - 0.07}] [expr {max($x, $riser) + 0.07}] [expr {$y_kick + 0.07}]
            }
            via_at via1 $kick_x [expr {$side > 0 ? $y_vdd : $y_en}] $via1
            dict lappend kick_ends [expr {$side > 0 ? "vdd" : "en"}] [expr {$origin_x + $kick_x}]
        }
    }
}

# ring lines from their feeds to the last tile that takes them
set tiles_end [expr {$ring_right - $well_space}]
set kicks_end [expr {[tcl::mathfunc::max {*}[dict get $kick_ends vdd] {*}[dict get $kick_ends en]] + $via2}]
line m3 $y_rail_p [dict get $feeds rail_p] [expr {$tiles_end - $tile}] 0.15
line m3 $y_rail_n [expr {$ring_left + $tile}] [dict get $feeds rail_n] 0.15
line m1 $y_vss [dict get $feeds vss] [expr {$right_wall + 0.1}] 0.15
line m3 $y_en_b_p [dict get $feeds en_b_p] $tiles_end 0.15
line m3 $y_en_b_n $ring_left [dict get $feeds en_b_n] 0.15
line m2 $y_vdd [dict get $feeds vdd] $kicks_end 0.15
line m2 $y_en [dict get $feeds en] $kicks_end 0.15

# tracks on local interconnect, metal 1 risers from the tiles
set origin_x 0
set origin_y 0
foreach r {p n} shift [list 0 $tile] {
    for {set t 0} {$t < $band} {incr t} {
        set y [expr {$ring_y + [track_y $r $t]}]
        foreach span [lindex $packed $t] {
            lassign $span node x1 x2
            set x1 [expr {$x1 + $shift}]
            set x2 [expr {$x2 + $shift}]
            rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
            foreach point [dict get $riser_ends $r$node] {
                lassign $point x y0
                rect m1 [expr {$x - 0.07}] [expr {min($y, $y0)}] [expr {$x + 0.07}] [expr {max($y, $y0)}]
                local_contact $x $y
            }
        }
    }
}

select top cell
puts "vco_core: [box values] um"
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
