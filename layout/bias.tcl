# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

# unit of each kind, copied from the netlist, the pass switch and the resistors lying on their side
#   kind       model             w     l
set sizes {
    mirror     pfet_01v8         4     1
    casc_p     pfet_01v8         4     0.18
    switch_p   pfet_01v8         0.42  0.15
    enable_p   pfet_01v8         0.84  0.15
    mirror_n   nfet_01v8         4     2
    casc_n     nfet_01v8         4     0.5
    switch_n   nfet_01v8         0.42  0.15
    pass       nfet_01v8         8     0.15
    level      res_high_po_0p35  0.35  36
    shift      res_high_po_0p35  0.35  6
}

# nets at each unit's left and right contact columns, or its upper and lower one when it lies on its side
#   unit         kind       left        gate      right
set devices {
    en_p         enable_p   vdd         en        en_b
    off_ref      switch_p   tap_ref     en        vdd
    pbias_off    switch_p   pbias       en        vdd
    pcasc_off    switch_p   pcasc       en        vdd
    dummy_1      mirror     vdd         vdd       vdd
    timer_1      mirror     vdd         pbias     timer_feed
    timer_2      mirror     timer_feed  pbias     vdd
    timer_3      mirror     vdd         pbias     timer_feed
    timer_4      mirror     timer_feed  pbias     vdd
    pref_1       mirror     vdd         pbias     tap_ref
    pcasc_1      casc_p     tap_ref     pcasc     pbias
    pcasc_2      casc_p     pbias       pcasc     tap_ref
    pref_2       mirror     tap_ref     pbias     vdd
    timer_5      mirror     vdd         pbias     timer_feed
    timer_6      mirror     timer_feed  pbias     vdd
    timer_7      mirror     vdd         pbias     timer_feed
    timer_8      mirror     timer_feed  pbias     vdd
    dummy_2      mirror     vdd         vdd       vdd
    en_n         switch_n   vss         en        en_b
    nb_off       switch_n   vss         en_b      nbias
    nb_pass      pass       gate_ref    en        nbias
    casc_in      casc_n     gate_ref    ibias     tap_in
    ref          mirror_n   tap_in      gate_ref  vss
    sink         mirror_n   vss         nbias     tap_sink
    casc_sink    casc_n     tap_sink    ibias     pcasc
    off_sink     switch_n   tap_sink    en_b      vss
    level        level      gate_ref    -         ibias
    shift        shift      pbias       -         pcasc
}

set ports {ibias en nbias pbias pcasc timer_feed vdd vss}

# rows from the left, each unit or tap after its gap
# the pmos reference sits between the timer units, and the nmos row is shifted so that the reference and the
# sink meet under the cascodes
set pmos_row {
    tap 0 en_p 0.45 off_ref 0.45 pbias_off 0.45 pcasc_off 0.45 tap 0.45
    dummy_1 0.45 timer_1 0.45 timer_2 0.45 timer_3 0.45 timer_4 0.45 pref_1 0.45 pcasc_1 0.45
    pcasc_2 0.45 pref_2 0.45 timer_5 0.45 timer_6 0.45 timer_7 0.45 timer_8 0.45 dummy_2 0.45 tap 0.45
}
set nmos_row {
    tap 0 en_n 0.45 nb_off 0.45 nb_pass 1.0 casc_in 0.45 ref 0.45 sink 0.45 casc_sink 0.45 off_sink 0.45 tap 0.45
}

# tracks on metal 2, a list of nets for each slot from the bottom of each channel (channel 0 below the nmos row,
# 1 between the rows and 2 above the pmos row)
set channels {
    0 {gate_ref ibias {en nbias} en_b}
    1 {vss {en_b nbias gate_ref tap_sink} pcasc {en pbias}}
    2 {vdd {en_b timer_feed} tap_ref pbias pcasc}
}

# spines on metal 3 at their x, um
set spines {en_b 1.6 en 3.0 pbias 8.0 nbias 9.0 gate_ref 14.2 pcasc 17.5}

# where the riser leaves a contact column that runs along a unit on its side, and where each resistor end sits
set pass_risers {up 13.9 down 10.0}
set level_x 16.45
set shift_x 13.5

# heights, um
set grid 0.005
set slot 0.7
set via1 0.16
set via2 0.2
set tap_height 2.0
set y_level 0
set y_channel_0 0.6

proc snap_to_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_to_grid [expr {min($x1, $x2)}]] [snap_to_grid [expr {min($y1, $y2)}]] \
        [snap_to_grid [expr {max($x1, $x2)}]] [snap_to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc bar {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.115}]
}

proc tap {x y height type} {
    lassign [expr {$type eq "p" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $height}]
    rect $contact [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + $height - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y + 0.04}] [expr {$x + 0.085}] [expr {$y + $height - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + $height - 0.12}]
    rect m1 [expr {$x - 0.115}] [expr {$y + 0.06}] [expr {$x + 0.115}] [expr {$y + $height - 0.06}]
}

# unit cells from the kit's generators
foreach {kind model w l} $sizes {
    set generator sky130::sky130_fd_pr__$model
    set p [${generator}_defaults]
    if {[string match res* $model]} {
        set p [dict merge $p [list l $l guard 0]]
        set kind_type($kind) r
    } else {
        set p [dict merge $p [list nf 1 w $w l $l guard 0 topc 0 botc 1]]
        set kind_type($kind) [string index $model 0]
    }
    set cell($kind) [magic::gencell_makecell $generator {*}$p]
    set kind_w($kind) $w
    set kind_l($kind) $l
}

units microns
snap internal

# each unit's body and gate contact in its own coordinates, a resistor's body running along y
foreach {kind model w l} $sizes {
    load $cell($kind)
    box values -30 -30 30 30
    select clear
    select area [dict get {p pdiff n ndiff r ppres} $kind_type($kind)]
    set outline($kind) [select bbox]
    select clear
    select area [expr {$kind_type($kind) eq "r" ? "xpc" : "pc"}]
    set contact($kind) [select bbox]
    select clear
}

load bias
box values 0 0 0 0

foreach {name kind left gate right} $devices {
    set device($name) [list $kind $left $gate $right]
}

proc kind_of {name} {return [lindex $::device($name) 0]}
proc net_of {name which} {return [lindex $::device($name) [dict get {left 1 gate 2 right 3} $which]]}

proc width_of {name} {
    if {$name eq "tap"} {return 0.17}
    lassign $::outline([kind_of $name]) x1 y1 x2 y2
    if {[kind_of $name] eq "pass"} {return [expr {$y2 - $y1}]}
    return [expr {$x2 - $x1}]
}

proc place_row {row} {
    set x 0
    set items {}
    foreach {name gap} $row {
        set x [expr {$x + $gap}]
        set width [width_of $name]
        lappend items $name [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
    }
    return $items
}

set pmos_items [place_row $pmos_row]
set nmos_items [place_row $nmos_row]
foreach {name x} $pmos_items {
    if {$name ne "tap"} {set unit_x($name) $x}
}
foreach {name x} $nmos_items {
    if {$name ne "tap"} {set unit_x($name) $x}
}
set shift [expr {($unit_x(pcasc_1) + $unit_x(pcasc_2) - $unit_x(ref) - $unit_x(sink)) / 2.0}]
set nmos_items [lmap {name x} $nmos_items {list $name [expr {$x + $shift}]}]
set nmos_items [concat {*}$nmos_items]
foreach {name x} $nmos_items {
    if {$name ne "tap"} {set unit_x($name) $x}
}

# heights of the channels and rows, bottom to top
foreach {channel nets} $channels {
    set slot_count($channel) [llength $nets]
    set index 0
    foreach group $nets {
        foreach net $group {dict set slot_of $channel $net $index}
        incr index
    }
}
proc slot_y {channel net} {
    return [expr {$::channel_y($channel) + [dict get $::slot_of $channel $net] * $::slot}]
}
set channel_y(0) $y_channel_0
set y_nmos [expr {$channel_y(0) + ($slot_count(0) - 1) * $slot + 0.75}]
set nmos_top [expr {$y_nmos + $kind_w(mirror_n)}]
set channel_y(1) [expr {$nmos_top + 0.5}]
set y_pmos [expr {$channel_y(1) + ($slot_count(1) - 1) * $slot + 0.8}]
set pmos_top [expr {$y_pmos + $kind_w(mirror)}]
set channel_y(2) [expr {$pmos_top + 0.5}]
set y_shift [expr {$channel_y(2) + ($slot_count(2) - 1) * $slot + 0.75}]

# terminals: channel, net, x, the y where the riser starts, and whether it comes from below
set terminals {}
proc terminal {channel net x y below} {
    lappend ::terminals [list $channel $net $x $y $below]
}

# a unit standing in a row with its diffusion from y up, its contact columns rising to the channel above
# and its gate pad dropping to the channel below
proc place_unit {name y above below} {
    set kind [kind_of $name]
    set x $::unit_x($name)
    lassign $::outline($kind) x1 y1 x2 y2
    set dx [snap_to_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap_to_grid [expr {$y - $y1}]]
    box values 0 0 0 0
    getcell $::cell($kind) child 0 0 parent $dx $dy
    set offset [expr {$::kind_l($kind) / 2.0 + 0.145}]
    set top [expr {$y + $y2 - $y1}]
    lassign $::contact($kind) c1 d1 c2 d2
    set pad_y [expr {$dy + ($d1 + $d2) / 2.0}]
    foreach which {left right} side {-1 1} {
        set net [net_of $name $which]
        if {$net ne "tap_in"} {terminal $above $net [expr {$x + $side * $offset}] $top 1}
    }
    if {[net_of $name gate] ne "vdd"} {terminal $below [net_of $name gate] $x $pad_y 0}
    return [list $x $pad_y $top]
}

# pmos row and its well, dummies' gates tied to the taps beside them
foreach {name x} $pmos_items {
    if {$name eq "tap"} {
        tap $x $y_pmos $tap_height p
        terminal 2 vdd $x [expr {$y_pmos + $tap_height - 0.1}] 1
        lappend pmos_taps $x
        continue
    }
    set placed($name) [place_unit $name $y_pmos 2 1]
}
foreach name {dummy_1 dummy_2} tap_x [list [lindex $pmos_taps 1] [lindex $pmos_taps end]] {
    lassign $placed($name) x pad_y
    bar $pad_y $x $tap_x
    riser $tap_x [expr {$pad_y - 0.115}] [expr {$y_pmos + 0.1}]
}
rect nwell -0.18 [expr {$y_pmos - 0.55}] [expr {[lindex $pmos_taps end] + 0.265}] [expr {$pmos_top + 0.35}]

# nmos row, with the reference's drain joined to its cascode's source in the row
foreach {name x} $nmos_items {
    if {$name eq "tap"} {
        tap $x $y_nmos $tap_height n
        terminal 1 vss $x [expr {$y_nmos + $tap_height - 0.1}] 1
        continue
    }
    if {$name eq "nb_pass"} continue
    set placed($name) [place_unit $name $y_nmos 1 0]
}
bar [expr {$nmos_top - 0.3}] [expr {$unit_x(casc_in) + $kind_l(casc_n) / 2.0 + 0.145}] \
    [expr {$unit_x(ref) - $kind_l(mirror_n) / 2.0 - 0.145}]

# pass switch on its side with its gate pad on the left, the upper column rising to channel 1 and the lower
# column and the pad dropping to channel 0
lassign $outline(pass) x1 y1 x2 y2
lassign $contact(pass) c1 d1 c2 d2
set origin_x [expr {$unit_x(nb_pass) - ($y1 + $y2) / 2.0}]
set origin_y [expr {$y_nmos + $x2}]
box values 0 0 0 0
getcell $cell(pass) 90 child 0 0 parent [snap_to_grid $origin_x] [snap_to_grid $origin_y]
set column [expr {$kind_l(pass) / 2.0 + 0.145}]
terminal 1 [net_of nb_pass left] [dict get $pass_risers up] [expr {$origin_y + $column}] 1
terminal 0 [net_of nb_pass right] [dict get $pass_risers down] [expr {$origin_y - $column}] 0
terminal 0 [net_of nb_pass gate] [expr {$origin_x + ($d1 + $d2) / 2.0}] $origin_y 0

# resistors on their side, left end to the left net
foreach name {level shift} x [list $level_x $shift_x] y [list $y_level $y_shift] channel {0 2} below {1 0} {
    set kind [kind_of $name]
    lassign $outline($kind) x1 y1 x2 y2
    lassign $contact($kind) c1 d1 c2 d2
    set reach [expr {($y2 + $d2) / 2.0}]
    box values 0 0 0 0
    getcell $cell($kind) 90 child 0 0 parent [snap_to_grid $x] [snap_to_grid $y]
    terminal $channel [net_of $name left] [expr {$x - $reach}] $y $below
    terminal $channel [net_of $name right] [expr {$x + $reach}] $y $below
}

# risers to the tracks, where one from below must end under any from above at the same x
set extent [dict create]
foreach item $terminals {
    lassign $item channel net x y below
    dict lappend extent $channel/$net $x
    foreach other $terminals {
        lassign $other other_channel other_net other_x other_y other_below
        if {$other_channel != $channel || $other_net eq $net || !$below || $other_below} continue
        if {abs($other_x - $x) < 0.5 && [dict get $slot_of $channel $net] >= [dict get $slot_of $channel $other_net]} {
            error "channel $channel: $net from below crosses $other_net from above at x $x"
        }
    }
    set track_y [slot_y $channel $net]
    riser $x $y $track_y
    via via1 $x $track_y $via1
}

# spines, and the tracks that reach them
dict for {net x} $spines {
    set ys {}
    foreach {channel nets} $channels {
        if {[dict exists $slot_of $channel $net]} {
            dict lappend extent $channel/$net $x
            lappend ys [slot_y $channel $net]
            via via2 $x [slot_y $channel $net] $via2
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# tracks, each port labelled on the first track of its net, and a gap between nets that share a slot
set labelled {}
dict for {key xs} $extent {
    lassign [split $key /] channel net
    set y [slot_y $channel $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    dict lappend spans $channel/[dict get $slot_of $channel $net] [list $x1 $x2 $net]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {$net in $ports && $net ni $labelled} {
        label $net c m2
        port make [expr {[lsearch $ports $net] + 1}]
        lappend labelled $net
    }
}
dict for {key group} $spans {
    set group [lsort -real -index 0 $group]
    foreach a [lrange $group 0 end-1] b [lrange $group 1 end] {
        if {[lindex $b 0] - [lindex $a 1] < 0.3} {error "slot $key: [lindex $a 2] runs into [lindex $b 2]"}
    }
}
if {[llength $labelled] != [llength $ports]} {error "ports without a track: [lmap net $ports {expr {$net in $labelled ? [continue] : $net}}]"}

select top cell
puts "bias: [box values] um"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
