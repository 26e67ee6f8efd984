# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/phase_buffer.tcl

# devices, copied from the netlist
#   device     w     l
set sizes {
    cross      0.42  0.75
    hold       0.42  0.15
    drive_p    0.84  0.15
    pull       1     0.15
    drive_n    0.42  0.15
}

set ports {in in_b out out_b en vdd vss}

# drawn by hand like the ring tiles, with one pmos and one nmos strip a side and three gate columns across them:
# the driver (G1), the hold gate over the pull-down (G2) and the cross-coupled device (G3)
# x is the distance from the centre line, and the in_b half at positive x mirrors the in half
foreach {device w l} $sizes {
    set w_$device $w
    set l_$device $l
}
set to_gate 0.14
set end 0.29
set supply_span 0.45

set g3 [list $to_gate [expr {$to_gate + $l_cross}]]
set mid_x [expr {[lindex $g3 1] + $to_gate}]
set g2 [list [expr {$mid_x + $to_gate}] [expr {$mid_x + $to_gate + $l_hold}]]
set supply_x [expr {[lindex $g2 1] + $supply_span / 2.0}]
set g1 [list [expr {[lindex $g2 1] + $supply_span}] [expr {[lindex $g2 1] + $supply_span + $l_drive_p}]]
set g1_centre [expr {([lindex $g1 0] + [lindex $g1 1]) / 2.0}]
set g2_centre [expr {([lindex $g2 0] + [lindex $g2 1]) / 2.0}]
set g3_centre [expr {([lindex $g3 0] + [lindex $g3 1]) / 2.0}]
set out_x [expr {[lindex $g1 1] + $to_gate}]
set edge [expr {[lindex $g1 1] + $end}]
set nmos_start [expr {[lindex $g2 0] - $end}]

# heights, um, from the nmos diffusion top
set y_pmos 0.8
set y_cross_pad -0.1
set y_link 0.4
set y_en 1.6
set y_en_pad 1.765
set y_vdd 2.1
set y_ntap 2.08
set y_vss -1.5
set y_in -1.8
set rail 0.38
set grid 0.005

proc snap_to_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_to_grid [expr {min($x1, $x2)}]] [snap_to_grid [expr {min($y1, $y2)}]] \
        [snap_to_grid [expr {max($x1, $x2)}]] [snap_to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# a rectangle on the current side, x as distance from the centre line
proc at {layer d1 y1 d2 y2} {
    rect $layer [expr {$::side * $d1}] $y1 [expr {$::side * $d2}] $y2
}

proc contact_column {contact d y1 y2} {
    at $contact [expr {$d - 0.085}] $y1 [expr {$d + 0.085}] $y2
    at li [expr {$d - 0.085}] [expr {$y1 - 0.08}] [expr {$d + 0.085}] [expr {$y2 + 0.08}]
}

proc poly_contact {d y} {
    at poly [expr {$d - 0.135}] [expr {$y - 0.165}] [expr {$d + 0.135}] [expr {$y + 0.165}]
    at pc [expr {$d - 0.085}] [expr {$y - 0.085}] [expr {$d + 0.085}] [expr {$y + 0.085}]
    at li [expr {$d - 0.085}] [expr {$y - 0.165}] [expr {$d + 0.085}] [expr {$y + 0.165}]
}

proc local_contact {d y} {
    at mcon [expr {$d - 0.085}] [expr {$y - 0.085}] [expr {$d + 0.085}] [expr {$y + 0.085}]
    at m1 [expr {$d - 0.115}] [expr {$y - 0.145}] [expr {$d + 0.115}] [expr {$y + 0.145}]
}

# a gate pad on metal 1, stretched down to the minimum area
proc pad {d y} {
    local_contact $d $y
    at m1 [expr {$d - 0.115}] [expr {$y - 0.225}] [expr {$d + 0.115}] [expr {$y + 0.145}]
}

proc gate {layer span y1 y2} {
    at $layer [lindex $span 0] $y1 [lindex $span 1] $y2
}

units microns
snap internal
load phase_buffer
box values 0 0 0 0

set p_top [expr {$y_pmos + $w_hold}]
set p_top_drive [expr {$y_pmos + $w_drive_p}]
foreach side {-1 1} suffix {"" _b} {
    # pmos strip from the shared source on the centre line outwards, the driver's wider part stepped back from G2
    at pdiff 0 $y_pmos $edge $p_top
    at pdiff [expr {[lindex $g2 1] + 0.075}] $y_pmos $edge $p_top_drive
    contact_column pdc $mid_x [expr {$y_pmos + 0.06}] [expr {$p_top - 0.06}]
    contact_column pdc $supply_x [expr {$y_pmos + 0.06}] [expr {$p_top_drive - 0.06}]
    contact_column pdc $out_x [expr {$y_pmos + 0.06}] [expr {$p_top_drive - 0.06}]

    # nmos strip, the pull-down's wider part stepped back from G1
    at ndiff $nmos_start -$w_drive_n $edge 0
    at ndiff $nmos_start -$w_pull [expr {[lindex $g1 0] - 0.075}] 0
    contact_column ndc $mid_x [expr {0.06 - $w_pull}] -0.06
    contact_column ndc $supply_x [expr {0.06 - $w_pull}] -0.06
    contact_column ndc $out_x [expr {0.06 - $w_drive_n}] -0.06

    # driver gate with its pad between the strips
    gate poly $g1 [expr {-$w_drive_n - 0.13}] [expr {$p_top_drive + 0.13}]
    poly_contact $g1_centre $y_link

    # hold gate up to the enable line, low-threshold pull-down gate down past the vss rail to the input pad
    gate poly $g2 [expr {$y_pmos - 0.13}] [expr {$y_en + 0.15}]
    gate poly $g2 [expr {$y_in - 0.165}] 0.13
    gate nfetlvt $g2 -$w_pull 0
    poly_contact $g2_centre $y_in
    pad $g2_centre $y_in
    label in$suffix c m1
    port make [expr {[lsearch $ports in$suffix] + 1}]

    # cross-coupled gate, necked down below the strip to its pad
    # the in half's pad sits lower, so that the two cross links pass each other on local interconnect
    set pad_y [expr {$side < 0 ? $y_cross_pad : $y_link}]
    gate poly $g3 [expr {$y_pmos - 0.13}] [expr {$p_top + 0.13}]
    at poly [expr {$g3_centre - 0.135}] [expr {$pad_y - 0.165}] [expr {$g3_centre + 0.135}] [expr {$y_pmos - 0.13}]
    poly_contact $g3_centre $pad_y

    # mid and mid_b carry no metal, because about 3.5 fF of wiring on them made the buffers drop edges of
    # the fastest ring at ss, 1.62 V, -40 C
    at li [expr {$mid_x - 0.085}] [expr {0.02 - $w_pull}] [expr {$mid_x + 0.085}] [expr {$p_top + 0.02}]
    at li $mid_x [expr {$y_link - 0.085}] $g1_centre [expr {$y_link + 0.085}]

    # driver drains
    local_contact $out_x [expr {-$w_drive_n / 2.0}]
    local_contact $out_x [expr {$y_pmos + $w_drive_p / 2.0}]
    at m1 [expr {$out_x - 0.115}] [expr {-$w_drive_n / 2.0}] [expr {$out_x + 0.115}] [expr {$y_pmos + $w_drive_p / 2.0}]
    label out$suffix c m1
    port make [expr {[lsearch $ports out$suffix] + 1}]

    # supplies to their rails
    local_contact $supply_x [expr {$y_pmos + $w_drive_p / 2.0}]
    at m1 [expr {$supply_x - 0.115}] [expr {$y_pmos + $w_drive_p / 2.0}] [expr {$supply_x + 0.115}] $y_vdd
    local_contact $supply_x [expr {-$w_drive_n / 2.0}]
    at m1 [expr {$supply_x - 0.115}] $y_vss [expr {$supply_x + 0.115}] [expr {-$w_drive_n / 2.0}]

    # enable pad on the line that joins both hold gates
    poly_contact 0.6 $y_en_pad
    pad 0.6 $y_en_pad
    if {$side < 0} {
        label en c m1
        port make [expr {[lsearch $ports en] + 1}]
    }
}

# cross links, mid to the in_b half's G3 on the link row and mid_b to the in half's G3 below it
rect li -$g1_centre [expr {$y_link - 0.085}] [expr {$g3_centre + 0.085}] [expr {$y_link + 0.085}]
rect li [expr {-$g3_centre - 0.085}] [expr {$y_cross_pad - 0.085}] [expr {$mid_x + 0.085}] [expr {$y_cross_pad + 0.085}]

# shared source, enable line, and the rails with their taps
set side 1
contact_column pdc 0 [expr {$y_pmos + 0.06}] [expr {$p_top - 0.06}]
local_contact 0 [expr {($y_pmos + $p_top) / 2.0}]
rect m1 -0.115 [expr {($y_pmos + $p_top) / 2.0}] 0.115 $y_vdd
rect poly [expr {-[lindex $g2 1]}] $y_en [lindex $g2 1] [expr {$y_en + 0.15}]
rect nsd -1.0 $y_ntap 1.0 [expr {$y_ntap + 0.42}]
rect nsc -0.9 [expr {$y_ntap + 0.12}] 0.9 [expr {$y_ntap + 0.29}]
rect li -0.98 [expr {$y_ntap + 0.12}] 0.98 [expr {$y_ntap + 0.29}]
rect mcon -0.9 [expr {$y_ntap + 0.12}] 0.9 [expr {$y_ntap + 0.29}]
rect psd -0.55 [expr {$y_vss - 0.02}] 0.55 [expr {$y_vss + 0.4}]
rect psc -0.45 [expr {$y_vss + 0.1}] 0.45 [expr {$y_vss + 0.27}]
rect li -0.53 [expr {$y_vss + 0.1}] 0.53 [expr {$y_vss + 0.27}]
rect mcon -0.45 [expr {$y_vss + 0.1}] 0.45 [expr {$y_vss + 0.27}]
rect nwell [expr {-$edge - 0.18}] [expr {$y_pmos - 0.18}] [expr {$edge + 0.18}] [expr {$y_ntap + 0.42 + 0.18}]
foreach net {vdd vss} y [list $y_vdd $y_vss] {
    rect m1 -$edge $y $edge [expr {$y + $rail}]
    label $net c m1
    port make [expr {[lsearch $ports $net] + 1}]
}
select top cell
puts "phase_buffer: [box values] um"
file mkdir build/layout
gds write build/layout/phase_buffer.gds
quit -noprompt
