# lna_core layout

# Read the device sizes from the schematic
set sch_path [expr {[info exists env(LAYOUT_SCH)] ? $env(LAYOUT_SCH) : "xschem/lna_core.sch"}]
set handle [open $sch_path]
set props {}
foreach line [split [read $handle] \n] {
    if {[regexp {^C \{sky130_fd_pr/[^\}]+\} .*\{name=(\S+) ([^\}]*)\}$} $line -> name rest]} {
        set values {}
        foreach word $rest {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {dict set values $key $value}
        }
        dict set props $name $values
    }
}
close $handle

# Split a transistor into unit fingers
proc fingers {name} {
    global props
    set values [dict get $props $name]
    set nf [dict get $values nf]
    return [list $nf [expr {[dict get $values W] / double($nf)}] [dict get $values L]]
}
lassign [fingers MCG] cg_units unit_w unit_l
lassign [fingers MCS] cs_units cs_w cs_l
lassign [fingers MCGC] cgc_units casc_w casc_l
lassign [fingers MCSC] csc_units csc_w csc_l
if {$cs_w != $unit_w || $cs_l != $unit_l || $csc_w != $casc_w || $csc_l != $casc_l} {
    error "CG and CS fingers differ: $unit_w/$unit_l and $cs_w/$cs_l, cascodes $casc_w/$casc_l and $csc_w/$csc_l"
}

# Count the load units
set rcg_units [llength [lsearch -all -regexp [dict keys $props] {^RCG[0-9]+$}]]
set rcs_units [llength [lsearch -all -regexp [dict keys $props] {^RCS[0-9]+$}]]
set res_w [dict get $props RCG1 W]
set res_l [dict get $props RCG1 L]
foreach name [lsearch -all -inline -regexp [dict keys $props] {^RC[GS][0-9]+$}] {
    if {[dict get $props $name W] != $res_w || [dict get $props $name L] != $res_l} {
        error "load unit $name differs from RCG1"
    }
}
set ceq_w [dict get $props CEQ W]
set ceq_l [dict get $props CEQ L]
puts "lna_core: from $sch_path, CG $cg_units, CS $cs_units, CGC $cgc_units, CSC $csc_units\
    units of $unit_w/$unit_l um, R_CG $rcg_units and R_CS $rcs_units units"

# Floorplan
set row_units_max 24
set dummy_fingers 2
set row_gap      0.48
set trunk_w      1.2
set vss_trunk_w  2.0
set x_trunk_w    0.8
set gate_trunk_w 0.6
set trunk_space  0.8
set res_space    1.4
set ring_margin  1.5

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# Geometry helpers
proc snap5 {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# Paint a contact array inset in a metal overlap
proc contact_in {layer inset x1 y1 x2 y2} {
    set x1 [expr {$x1 + $inset}]
    set y1 [expr {$y1 + $inset}]
    set x2 [expr {$x2 - $inset}]
    set y2 [expr {$y2 - $inset}]
    if {$x2 - $x1 < 0.2799 || $y2 - $y1 < 0.2799} {
        error "no room for $layer in $x1 $y1 $x2 $y2"
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Stack m1, m2 and m3 on one rectangle, with via1 on its left half and via2 on its right half.
proc stack_m1_m3 {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3} {rect $layer $x1 $y1 $x2 $y2}
    set xm [expr {($x1 + $x2) / 2.0}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$xm - 0.1}] [expr {$y2 - 0.1}]
    rect via2 [expr {$xm + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Symmetric interleave of two unit counts
proc interleave {na nb} {
    set n [expr {$na + $nb}]
    set half [expr {$n / 2}]
    set seq [lrepeat $n b]
    set centre {}
    if {$n % 2} {
        set centre [expr {$na % 2 ? "a" : "b"}]
    } elseif {$na % 2} {
        set centre {a b}
    }
    set ka [expr {$na / 2}]
    set span [expr {$half - ([llength $centre] == 2 ? 1 : 0)}]
    for {set i 0} {$i < $ka} {incr i} {
        set p [expr {int(($i + 0.5) * $span / $ka)}]
        lset seq $p a
        lset seq [expr {$n - 1 - $p}] a
    }
    if {[llength $centre] == 1} {
        lset seq $half $centre
    } elseif {[llength $centre] == 2} {
        lset seq [expr {$half - 1}] a
        lset seq $half b
    }
    return $seq
}

proc gcd {a b} {
    while {$b} {lassign [list $b [expr {$a % $b}]] a b}
    return $a
}

# Draw one device into its own cell and return its half width and half height
proc device_cell {name kind params} {
    load $name -force
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $params]
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [magic::i2u $x2] [magic::i2u $y2]]
}

# Plan the rows
set common [gcd $cg_units $cs_units]
set row_units $common
for {set d $common} {$d >= 1} {incr d -1} {
    if {$common % $d == 0 && $d <= $row_units_max} {set row_units $d; break}
}
set rows_cg [expr {$cg_units / $row_units}]
set rows_cs [expr {$cs_units / $row_units}]
if {$cgc_units % $rows_cg || $csc_units % $rows_cs} {
    error "cascode counts $cgc_units and $csc_units do not fill $rows_cg and $rows_cs rows"
}
set casc_units [dict create a [expr {$cgc_units / $rows_cg}] b [expr {$csc_units / $rows_cs}]]
set row_order [interleave $rows_cg $rows_cs]
set res_order [interleave $rcg_units $rcs_units]
puts "lna_core: rows of $row_units units (cascode [dict get $casc_units a] and\
    [dict get $casc_units b]), order [join $row_order {}] (a = CG, b = CS)"
puts "lna_core: load units [join $res_order {}] (a = R_CG, b = R_CS)"

# Draw the unit cells
set mos {guard 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
# Cover each stripe with metal1 only on the half next to its own track, because full-height
# stripes of source and drain side by side add about 0.2 fF per finger between them.
set half_metal [dict create up {viadrn -40 viasrc +40} down {viadrn +40 viasrc -40}]
foreach type {a b} side {up down} {
    lassign [device_cell lna_core_main_$type nfet_01v8 [dict merge $mos [dict get $half_metal $side] \
        [list w $unit_w l $unit_l nf $row_units]]] main_hx main_hy
}
lassign [device_cell lna_core_main_dummy nfet_01v8 [dict merge $mos \
    [list w $unit_w l $unit_l nf $dummy_fingers]]] main_dhx
foreach type {a b} {
    lassign [device_cell lna_core_casc_$type nfet_01v8_lvt [dict merge $mos [dict get $half_metal up] \
        [list w $casc_w l $casc_l nf [dict get $casc_units $type]]]] hx casc_hy
    dict set casc_half $type $hx
}
set casc_hx [expr {max([dict get $casc_half a], [dict get $casc_half b])}]
set casc_long [expr {[dict get $casc_half a] >= [dict get $casc_half b] ? "a" : "b"}]
set casc_short [expr {$casc_long eq "a" ? "b" : "a"}]
lassign [device_cell lna_core_casc_dummy nfet_01v8_lvt [dict merge $mos \
    [list w $casc_w l $casc_l nf $dummy_fingers]]] casc_dhx
set res_kind res_high_po_[string map {. p} [format %.2f $res_w]]
device_cell lna_core_load $res_kind [list w $res_w l $res_l guard 0]
lassign [device_cell lna_core_ceq cap_mim_m3_1 [list w $ceq_w l $ceq_l]] ceq_hx ceq_hy

# Measure the finger pitch
proc finger_pitch {kind w l} {
    global mos
    lassign [device_cell lna_core_probe3 $kind [dict merge $mos [list w $w l $l nf 3]]] hx3
    lassign [device_cell lna_core_probe2 $kind [dict merge $mos [list w $w l $l nf 2]]] hx2
    load lna_core_main_a
    cellname delete lna_core_probe3
    cellname delete lna_core_probe2
    return [expr {2.0 * ($hx3 - $hx2)}]
}
set pitch [finger_pitch nfet_01v8 $unit_w $unit_l]
set casc_pitch [finger_pitch nfet_01v8_lvt $casc_w $casc_l]
puts "lna_core: finger pitch $pitch um (cascode $casc_pitch um)"

# Size the dummy that fills the short cascode rows
set diff_space 0.3
set fill_room [expr {2.0 * ($casc_hx - [dict get $casc_half $casc_short]) - $diff_space}]
set casc_end [expr {[dict get $casc_half $casc_short] - [dict get $casc_units $casc_short] * $casc_pitch / 2.0}]
set fill_fingers [expr {int(floor(($fill_room - 2.0 * $casc_end) / $casc_pitch + 1e-6))}]
if {$fill_fingers > 0} {
    lassign [device_cell lna_core_casc_fill nfet_01v8_lvt [dict merge $mos \
        [list w $casc_w l $casc_l nf $fill_fingers]]] fill_hx
}
puts "lna_core: short cascode rows filled with $fill_fingers dummy fingers"

# Start the top cell
load lna_core -force
box values 0 0 0 0
set w_row [expr {max($unit_w, $casc_w)}]
set row_pitch [expr {2.0 * max($main_hy, $casc_hy) + $row_gap}]

# Place the columns
set x_trunks_left 0
set left_trunks {x vss vbcg gcs}
set widths [dict create vss $vss_trunk_w vbcg $gate_trunk_w gcs $gate_trunk_w x $x_trunk_w \
    dcg $trunk_w dcs $trunk_w outp $trunk_w vcascg $gate_trunk_w vcascs $gate_trunk_w outn $trunk_w]
set x $x_trunks_left
foreach net $left_trunks {
    dict set trunk $net [list $x [expr {$x + [dict get $widths $net]}]]
    set x [expr {$x + [dict get $widths $net] + $trunk_space}]
}
set tap_half 0.25
set tap_space 0.4
set x_tap_main_left [expr {$x + 0.5 + $tap_half}]
set x_main_dummy_left [expr {$x_tap_main_left + $tap_half + $tap_space + $main_dhx}]
set x_main [expr {$x_main_dummy_left + $main_dhx + $diff_space + $main_hx}]
set x_main_dummy_right [expr {$x_main + $main_hx + $diff_space + $main_dhx}]
set x_tap_main_right [expr {$x_main_dummy_right + $main_dhx + $tap_space + $tap_half}]
set x [expr {$x_tap_main_right + $tap_half + 0.5}]
foreach net {dcg dcs} {
    dict set trunk $net [list $x [expr {$x + $trunk_w}]]
    set x [expr {$x + $trunk_w + $trunk_space}]
}
set x_tap_casc_left [expr {$x - $trunk_space + 0.5 + $tap_half}]
set x_casc_dummy_left [expr {$x_tap_casc_left + $tap_half + $tap_space + $casc_dhx}]
set x_casc [expr {$x_casc_dummy_left + $casc_dhx + $diff_space + $casc_hx}]
set x_casc_dummy_right [expr {$x_casc + $casc_hx + $diff_space + $casc_dhx}]
set x_tap_casc_right [expr {$x_casc_dummy_right + $casc_dhx + $tap_space + $tap_half}]
set x [expr {$x_tap_casc_right + $tap_half + 0.5 + $trunk_space}]
set right_trunks {outp vcascg vcascs outn}
foreach net $right_trunks {
    dict set trunk $net [list $x [expr {$x + [dict get $widths $net]}]]
    set x [expr {$x + [dict get $widths $net] + $trunk_space}]
}
set x_ceq [expr {$x + 1.0 + $ceq_hx}]
set x_right_edge [expr {$x_ceq + $ceq_hx}]

# Place the rows
set n_rows [llength $row_order]
set y_band_top 0.9
set y_row0 [expr {$y_band_top + 0.6 + max($main_hy, $casc_hy)}]
proc row_y {j} {
    global y_row0 row_pitch
    return [expr {$y_row0 + $j * $row_pitch}]
}

# Column and gate positions of a row device centred at xc
proc columns {xc hx pitch} {
    set n [expr {int(round((2.0 * ($hx - 0.145)) / $pitch))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {$xc - ($hx - 0.145) + $k * $pitch}]
    }
    return $out
}

# Via1 from a source or drain stripe to a track
proc stripe_via {xc yc} {
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# Via1 from every gate contact of a row to its two gate lines
# Below L = 0.26 um the generator contacts the gates alternately at the top and the bottom,
# so both gate lines are needed.
proc gate_vias {cols yc w l} {
    set lo [expr {$w / 2.0 + 0.16}]
    set hi [expr {$w / 2.0 + 0.42}]
    set n [expr {[llength $cols] - 1}]
    for {set k 0} {$k < $n} {incr k} {
        set g [expr {([lindex $cols $k] + [lindex $cols [expr {$k + 1}]]) / 2.0}]
        set top [expr {$l >= 0.26 || $k % 2 == 1}]
        set bottom [expr {$l >= 0.26 || $k % 2 == 0}]
        foreach side {1 -1} on [list $top $bottom] {
            if {!$on} continue
            set y1 [expr {$yc + $side * $lo}]
            set y2 [expr {$yc + $side * $hi}]
            if {$side < 0} {lassign [list $y2 $y1] y1 y2}
            rect m1 [expr {$g - 0.16}] $y1 [expr {$g + 0.16}] $y2
            rect via1 [expr {$g - 0.13}] $y1 [expr {$g + 0.13}] $y2
        }
    }
}

# Connect a horizontal metal2 line to a trunk
proc to_trunk {net y1 y2} {
    global trunk
    lassign [dict get $trunk $net] t1 t2
    set grow [expr {max(0.0, (0.44 - ($y2 - $y1)) / 2.0)}]
    set y1 [expr {$y1 - $grow}]
    set y2 [expr {$y2 + $grow}]
    rect m2 [expr {$t1 - 0.1}] $y1 [expr {$t2 + 0.1}] $y2
    contact_in via2 0.08 $t1 $y1 $t2 $y2
    lappend ::trunk_span($net) $y1 $y2
}

# Draw a row's two gate lines, above and below its tracks, out to the gate's trunk
proc gate_lines {net xl xr yc} {
    global gate_lo gate_hi
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * $gate_lo}]
        set y2 [expr {$yc + $side * $gate_hi}]
        if {$side < 0} {lassign [list $y2 $y1] y1 y2}
        rect m2 $xl $y1 $xr $y2
        to_trunk $net $y1 $y2
    }
}

# Draw the transistor rows
set nets_main [dict create a {vbcg x dcg} b {gcs vss dcs}]
set nets_casc [dict create a {vcascg outp} b {vcascs outn}]
set track_lo 0.2
set track_hi [expr {$w_row / 2.0 - 0.3}]
set gate_lo [expr {$w_row / 2.0 + 0.14}]
set gate_hi [expr {$w_row / 2.0 + 0.44}]
if {$track_hi - $track_lo < 0.4} {
    error "unit width $w_row leaves no room for two tracks"
}

# Narrow the tracks of the CG rows, which carry a third of the CS rows' current per row
set track_mid [expr {($track_lo + $track_hi) / 2.0}]
set tracks [dict create a [list [expr {$track_mid - 0.15}] [expr {$track_mid + 0.15}]] \
    b [list $track_lo $track_hi]]
for {set j 0} {$j <= $n_rows + 1} {incr j} {
    set yc [row_y $j]
    set dummy_row [expr {$j == 0 || $j == $n_rows + 1}]
    set type [expr {$dummy_row ? $casc_long : [lindex $row_order [expr {$j - 1}]]}]
    set hx [dict get $casc_half $type]
    set xc [expr {$x_casc - $casc_hx + $hx}]
    box values 0 0 0 0
    getcell lna_core_main_[expr {$dummy_row ? "b" : $type}] child 0 0 parent ${x_main}um ${yc}um
    box values 0 0 0 0
    getcell lna_core_casc_$type child 0 0 parent ${xc}um ${yc}um
    foreach xd [list $x_main_dummy_left $x_main_dummy_right] {
        box values 0 0 0 0
        getcell lna_core_main_dummy child 0 0 parent ${xd}um ${yc}um
    }
    foreach xd [list $x_casc_dummy_left $x_casc_dummy_right] {
        box values 0 0 0 0
        getcell lna_core_casc_dummy child 0 0 parent ${xd}um ${yc}um
    }
    set main_cols [columns $x_main $main_hx $pitch]
    set casc_cols [columns $xc $hx $casc_pitch]

    # Fill a short cascode row with a dummy tied to the right dummy column
    if {$type eq $casc_short && $fill_fingers > 0} {
        set xf [expr {$xc + $hx + $diff_space + $fill_hx}]
        box values 0 0 0 0
        getcell lna_core_casc_fill child 0 0 parent ${xf}um ${yc}um
        rect m1 [expr {$xf - $fill_hx + 0.03}] [expr {$yc - $w_row / 2.0 - 0.42}] \
            [expr {$x_casc_dummy_right}] [expr {$yc + $w_row / 2.0 + 0.42}]
    }

    # Short the dummy rows
    if {$dummy_row} {
        set x1 [expr {$x_main_dummy_left - $main_dhx + 0.03}]
        set x2 [expr {$x_casc_dummy_right + $casc_dhx - 0.03}]
        rect m1 $x1 [expr {$yc - $w_row / 2.0 - 0.42}] $x2 [expr {$yc + $w_row / 2.0 + 0.42}]
        continue
    }
    lassign [dict get $nets_main $type] gate source drain
    lassign [dict get $tracks $type] lo hi
    lassign [dict get $nets_casc $type] cgate cdrain

    # Main device: source on the lower track, drain on the upper track
    set source_cols [expr {$type eq "a" ? 1 : 0}]
    for {set k 0} {$k < [llength $main_cols]} {incr k} {
        set xk [lindex $main_cols $k]
        if {$k % 2 == $source_cols} {
            stripe_via $xk [expr {$yc - ($lo + $hi) / 2.0}]
        } else {
            stripe_via $xk [expr {$yc + ($lo + $hi) / 2.0}]
        }
    }
    gate_vias $main_cols $yc $unit_w $unit_l
    set xr [expr {[lindex $main_cols end] + 0.3}]
    set xl [lindex [dict get $trunk $source] 0]
    rect m2 $xl [expr {$yc - $hi}] $xr [expr {$yc - $lo}]
    to_trunk $source [expr {$yc - $hi}] [expr {$yc - $lo}]
    gate_lines $gate [lindex [dict get $trunk $gate] 0] $xr $yc

    # Cascode: source on the upper track, drain on the lower track
    for {set k 0} {$k < [llength $casc_cols]} {incr k} {
        set xk [lindex $casc_cols $k]
        if {$k % 2 == 0} {
            stripe_via $xk [expr {$yc + ($lo + $hi) / 2.0}]
        } else {
            stripe_via $xk [expr {$yc - ($lo + $hi) / 2.0}]
        }
    }
    gate_vias $casc_cols $yc $casc_w $casc_l
    set xl [expr {[lindex $casc_cols 0] - 0.3}]
    set xr [lindex [dict get $trunk $cdrain] 1]
    rect m2 $xl [expr {$yc - $hi}] $xr [expr {$yc - $lo}]
    to_trunk $cdrain [expr {$yc - $hi}] [expr {$yc - $lo}]
    gate_lines $cgate $xl [lindex [dict get $trunk $cgate] 1] $yc

    # Internal cascode node on the upper track
    rect m2 [expr {[lindex $main_cols 0] - 0.3}] [expr {$yc + $lo}] \
        [expr {[lindex $casc_cols end] + 0.3}] [expr {$yc + $hi}]
    to_trunk $drain [expr {$yc + $lo}] [expr {$yc + $hi}]
}

# Tie the dummy columns to the dummy rows
set y_bottom [expr {[row_y 0] - $w_row / 2.0 - 0.42}]
set y_top [expr {[row_y [expr {$n_rows + 1}]] + $w_row / 2.0 + 0.42}]
foreach {xd hx} [list $x_main_dummy_left $main_dhx $x_main_dummy_right $main_dhx \
                     $x_casc_dummy_left $casc_dhx $x_casc_dummy_right $casc_dhx] {
    rect m1 [expr {$xd - $hx + 0.03}] $y_bottom [expr {$xd + $hx - 0.03}] $y_top
}

# Tie the substrate beside every dummy column
foreach {xt xd hx} [list $x_tap_main_left $x_main_dummy_left $main_dhx \
                         $x_tap_main_right $x_main_dummy_right $main_dhx \
                         $x_tap_casc_left $x_casc_dummy_left $casc_dhx \
                         $x_tap_casc_right $x_casc_dummy_right $casc_dhx] {
    rect psd [expr {$xt - $tap_half}] $y_bottom [expr {$xt + $tap_half}] $y_top
    rect li [expr {$xt - 0.17}] [expr {$y_bottom + 0.1}] [expr {$xt + 0.17}] [expr {$y_top - 0.1}]
    rect psc [expr {$xt - 0.085}] [expr {$y_bottom + 0.2}] [expr {$xt + 0.085}] [expr {$y_top - 0.2}]
    rect m1 [expr {min($xt - 0.145, $xd)}] [expr {$y_bottom + 0.1}] [expr {max($xt + 0.145, $xd)}] \
        [expr {$y_top - 0.1}]
    rect mcon [expr {$xt - 0.085}] [expr {$y_bottom + 0.2}] [expr {$xt + 0.085}] [expr {$y_top - 0.2}]
}
rect m1 [expr {$x_main_dummy_left - $main_dhx + 0.03}] -0.2 \
    [expr {$x_casc_dummy_right + $casc_dhx - 0.03}] $y_bottom

# Place the load resistors above the rows
set n_res [expr {[llength $res_order] + 2}]
set res_pitch [expr {$res_w + $res_space}]
set x_res0 [expr {($x_main + $x_casc) / 2.0 - ($n_res - 1) * $res_pitch / 2.0}]
set y_bus_outn [list [expr {$y_top + 0.4}] [expr {$y_top + 1.2}]]
set y_bus_outp [list [expr {$y_top + 1.6}] [expr {$y_top + 2.4}]]
set head_in [expr {$res_l / 2.0 - 0.025}]
set head_out [expr {$res_l / 2.0 + 2.02}]
set y_res [expr {$y_top + 2.9 + $head_out}]
set res_nets [concat dummy [lmap t $res_order {expr {$t eq "a" ? "outp" : "outn"}}] dummy]
set res_x {}
for {set i 0} {$i < $n_res} {incr i} {
    set xr [expr {$x_res0 + $i * $res_pitch}]
    lappend res_x $xr
    box values 0 0 0 0
    getcell lna_core_load child 0 0 parent ${xr}um ${y_res}um
    set net [lindex $res_nets $i]
    set y_head [expr {$y_res - $head_in}]
    if {$net eq "dummy"} {
        # Short a dummy load to the dummy row
        set side [expr {$i == 0 ? -1 : 1}]
        set xs [expr {$xr + $side * ($res_w / 2.0 + 0.3)}]
        rect m1 [expr {min($xs, $xr)}] [expr {$y_top - 0.5}] [expr {max($xs, $xr)}] $y_head
        rect m1 [expr {min($xs, $xr)}] [expr {$y_res + $head_in}] [expr {max($xs, $xr)}] \
            [expr {$y_res + $head_out}]
        rect m1 [expr {$xs - 0.3}] [expr {$y_top - 0.5}] [expr {$xs + 0.3}] [expr {$y_res + $head_out}]
        continue
    }
    set bus [expr {$net eq "outp" ? $y_bus_outp : $y_bus_outn}]
    rect m1 [expr {$xr - 0.6}] [expr {[lindex $y_bus_outn 0] - 0.1}] [expr {$xr + 0.6}] $y_head
    contact_in via1 0.06 [expr {$xr - 0.6}] [lindex $bus 0] [expr {$xr + 0.6}] [lindex $bus 1]
}

# Supply bus over the upper heads
set x_vdd1 [expr {[lindex $res_x 1] - $res_w / 2.0 + 0.02}]
set x_vdd2 [expr {[lindex $res_x end-1] + $res_w / 2.0 - 0.02}]
rect m1 $x_vdd1 [expr {$y_res + $head_in}] $x_vdd2 [expr {$y_res + $head_out + 1.0}]

# Output buses to their trunks
foreach net {outp outn} {
    set bus [set y_bus_$net]
    set x1 [expr {[lindex $res_x 1] - 0.6}]
    set x2 [lindex [dict get $trunk $net] 1]
    rect m2 $x1 [lindex $bus 0] $x2 [lindex $bus 1]
    to_trunk $net [lindex $bus 0] [lindex $bus 1]
}

# Place C_eq beside the right trunks
set y_ceq [expr {$y_band_top + 1.2 + $ceq_hy}]
box values 0 0 0 0
getcell lna_core_ceq child 0 0 parent ${x_ceq}um ${y_ceq}um
set x_top_plate [expr {$x_ceq - $ceq_hx + 1.0}]
lassign [dict get $trunk outn] t1 t2
rect m4 $t1 [expr {$y_ceq - 1.0}] $x_top_plate [expr {$y_ceq + 1.0}]
rect m3 $t1 [expr {$y_ceq - 1.0}] $t2 [expr {$y_ceq + 1.0}]
contact_in via3 0.1 $t1 [expr {$y_ceq - 1.0}] $t2 [expr {$y_ceq + 1.0}]
lappend trunk_span(outn) [expr {$y_ceq - 1.0}] [expr {$y_ceq + 1.0}]
rect m3 [expr {$x_ceq - 2.0}] -0.2 [expr {$x_ceq + 2.0}] [expr {$y_ceq - $ceq_hy + 0.1}]
stack_m1_m3 [expr {$x_ceq - 2.0}] -0.2 [expr {$x_ceq + 2.0}] $y_band_top

# Draw the trunks
lappend trunk_span(vss) -0.2 $y_band_top
foreach net [concat $left_trunks dcg dcs $right_trunks] {
    lassign [dict get $trunk $net] t1 t2
    set span [lsort -real $trunk_span($net)]
    rect m3 $t1 [lindex $span 0] $t2 [lindex $span end]
}
lassign [dict get $trunk vss] t1 t2
stack_m1_m3 $t1 -0.2 $t2 $y_band_top

# Surround everything with the guard ring
set x_ring_right [expr {max($x_right_edge, [lindex $res_x end] + $res_w / 2.0) + $ring_margin}]
set x_ring_left [expr {min($x_trunks_left, [lindex $res_x 0] - $res_w / 2.0) - $ring_margin}]
set y_ring_top [expr {max($y_res + $head_out + 1.0, $y_ceq + $ceq_hy) + $ring_margin}]
set y_ring_bottom -1.0
set ring [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
    sub_type psub viagb 90 viagt 90 viagl 90 viagr 90]]
box values 0 0 0 0
box position [snap5 [expr {($x_ring_left + $x_ring_right) / 2.0}]]um \
    [snap5 [expr {($y_ring_bottom + $y_ring_top) / 2.0}]]um
sky130::guard_ring [snap5 [expr {$x_ring_right - $x_ring_left}]] \
    [snap5 [expr {$y_ring_top - $y_ring_bottom}]] $ring
rect m1 $x_ring_left [expr {$y_ring_bottom - 0.115}] $x_ring_right $y_band_top
rect m1 [expr {$x_ring_left - 0.115}] $y_ring_bottom [expr {$x_ring_left + 0.4}] $y_ring_top
rect m1 [expr {$x_ring_right - 0.4}] $y_ring_bottom [expr {$x_ring_right + 0.115}] $y_ring_top
set y_dummy_top [row_y [expr {$n_rows + 1}]]
rect m1 $x_ring_left [expr {$y_dummy_top - $w_row / 2.0 - 0.42}] $x_ring_right \
    [expr {$y_dummy_top + $w_row / 2.0 + 0.42}]

# Label the ports
foreach net {x gcs vbcg vcascg vcascs outp outn} {
    lassign [dict get $trunk $net] t1 t2
    set span [lsort -real $trunk_span($net)]
    set y [expr {([lindex $span 0] + [lindex $span end]) / 2.0}]
    box values [snap5 $t1]um [snap5 [expr {$y - 0.2}]]um [snap5 $t2]um [snap5 [expr {$y + 0.2}]]um
    label $net c met3
}
box values [snap5 $x_vdd1]um [snap5 [expr {$y_res + $head_out}]]um \
    [snap5 $x_vdd2]um [snap5 [expr {$y_res + $head_out + 1.0}]]um
label vdd c met1
box values [snap5 $x_ring_left]um -0.2um [snap5 [expr {$x_ring_left + 2.0}]]um 0.4um
label vss c met1

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
file mkdir $out_dir
gds write $out_dir/lna_core.gds
puts "lna_core: wrote $out_dir/lna_core.gds"
quit -noprompt
