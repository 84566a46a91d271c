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

# Read the bias decaps
set decaps [dict create vbcg MDBCG vcascg MDCASG vcascs MDCASS]
dict for {net name} $decaps {
    lassign [fingers $name] fingers_total finger_w finger_l
    dict set decap_size $net [list $fingers_total $finger_w $finger_l]
}
set ceq_w [dict get $props CEQ W]
set ceq_l [dict get $props CEQ L]
puts "lna_core: from $sch_path, CG $cg_units, CS $cs_units, CGC $cgc_units, CSC $csc_units\
    units of $unit_w/$unit_l um, R_CG $rcg_units and R_CS $rcs_units units"

# Floorplan
set row_units_max 24
set dummy_fingers 2
set trunk_space  0.8
set res_space    1.4
set ring_margin  1.5
set diff_space   0.3
set widths [dict create gcs 2.0 vbcg 1.6 x 2.4 vss 3.0 dcg 1.2 dcs 1.2 \
    outp 2.4 outn 3.0 vcascg 1.6 vcascs 1.6]
set m4_trunks {x vss outp outn}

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

# Stack m1 to m3 (or m4) on one rectangle, via1 on its left half and the upper vias on its right half
proc stack_metals {x1 y1 x2 y2 {top m3}} {
    set layers [expr {$top eq "m4" ? {m1 m2 m3 m4} : {m1 m2 m3}}]
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    set xm [expr {($x1 + $x2) / 2.0}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$xm - 0.1}] [expr {$y2 - 0.1}]
    rect via2 [expr {$xm + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$top eq "m4"} {
        rect via3 [expr {$xm + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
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
# Cover the source stripes of the main devices with metal1 over their full height, for low
# resistance, and the other stripes only on the half next to their own track: full-height
# stripes side by side add about 0.2 fF per finger between them, and the outputs gain
# nothing from lower resistance in series with their loads.
set mos {guard 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
set metal_cover [dict create a {viasrc 100 viadrn -40} b {viadrn 100 viasrc -40} casc {viasrc +40 viadrn -40}]
foreach type {a b} {
    lassign [device_cell lna_core_main_$type nfet_01v8 [dict merge $mos [dict get $metal_cover $type] \
        [list w $unit_w l $unit_l nf $row_units]]] main_hx main_hy
}
lassign [device_cell lna_core_main_dummy nfet_01v8 [dict merge $mos \
    [list w $unit_w l $unit_l nf $dummy_fingers]]] main_dhx
foreach type {a b} {
    lassign [device_cell lna_core_casc_$type nfet_01v8_lvt [dict merge $mos [dict get $metal_cover casc] \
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
set fill_room [expr {2.0 * ($casc_hx - [dict get $casc_half $casc_short]) - $diff_space}]
set casc_end [expr {[dict get $casc_half $casc_short] - [dict get $casc_units $casc_short] * $casc_pitch / 2.0}]
set fill_fingers [expr {int(floor(($fill_room - 2.0 * $casc_end) / $casc_pitch + 1e-6))}]
if {$fill_fingers > 0} {
    lassign [device_cell lna_core_casc_fill nfet_01v8_lvt [dict merge $mos \
        [list w $casc_w l $casc_l nf $fill_fingers]]] fill_hx
}
puts "lna_core: short cascode rows filled with $fill_fingers dummy fingers"

# Draw the decap cells, one per row length
proc decap_rows {net per_row} {
    global decap_size mos
    lassign [dict get $decap_size $net] total finger_w finger_l
    set rows {}
    for {set left $total} {$left > 0} {incr left -$per_row} {
        set n [expr {min($left, $per_row)}]
        set name lna_core_decap_${net}_$n
        if {![dict exists $::decap_cell $name]} {
            lassign [device_cell $name nfet_01v8 [dict merge $mos [list w $finger_w l $finger_l nf $n]]] hx hy
            dict set ::decap_cell $name [list $hx $hy]
        }
        lappend rows $name
    }
    return $rows
}

# Gate bar geometry, above the diffusion edge: the generator's poly heads, a second row of
# heads further out, and one li, metal1 and metal2 bar over both
set bar_lo 0.16
set bar_hi 1.04
set far_licon 0.84
set w_row [expr {max($unit_w, $casc_w)}]
set row_pitch [expr {$w_row + 2.0 * ($far_licon + 0.17 + 0.1) + 0.3}]

# Fit the vbcg decap beside the rows and the cascode decaps above C_eq
set decap_cell [dict create]
set y_band_top 0.9
set y_top [expr {$y_band_top + 0.6 + ([llength $row_order] + 1.5) * $row_pitch + $w_row / 2.0 + 0.42}]
lassign [dict get $decap_size vbcg] total decap_w decap_l
set decap_pitch [expr {$decap_w + 2.0 * 0.44 + 0.8}]
set y_decap0 [expr {$y_band_top + 0.6}]
set y_decap_top [expr {$y_top - 2.4}]
set rows_left [expr {int(floor(($y_decap_top - $y_decap0) / $decap_pitch))}]
dict set decap_plan vbcg [decap_rows vbcg [expr {int(ceil(double($total) / $rows_left))}]]
set y_ceq [expr {$y_band_top + 1.2 + $ceq_hy}]
set y_right0 [expr {$y_ceq + $ceq_hy + 1.0}]
set rows_right [expr {int(floor(($y_decap_top - $y_right0) / $decap_pitch)) - 1}]
set total_right [expr {[lindex [dict get $decap_size vcascg] 0] + [lindex [dict get $decap_size vcascs] 0]}]
foreach net {vcascg vcascs} {
    dict set decap_plan $net [decap_rows $net [expr {int(ceil(double($total_right) / $rows_right))}]]
}
foreach net [dict keys $decaps] {
    set widest [lindex [dict get $decap_cell [lindex [dict get $decap_plan $net] 0]] 0]
    dict set decap_width $net [expr {2.0 * $widest}]
    puts "lna_core: $net decap [dict get $decaps $net] in [llength [dict get $decap_plan $net]] rows,\
        [format %.2f [expr {2.0 * $widest}]] um wide"
}
set decap_row_w [dict get $decap_width vbcg]
set decap_right_w [expr {max([dict get $decap_width vcascg], [dict get $decap_width vcascs])}]

# Start the top cell
load lna_core -force
box values 0 0 0 0

# Place the columns, left to right
set x 0.0
set x_vss_left $x
set x [expr {$x + 1.5 + 0.6}]
set x_decap_left $x
set x [expr {$x + $decap_row_w + 1.0}]
foreach net {vbcg gcs x vss} {
    dict set trunk $net [list $x [expr {$x + [dict get $widths $net]}]]
    set x [expr {$x + [dict get $widths $net] + $trunk_space}]
}
set tap_half 0.25
set tap_space 0.4
set x_tap_main_left [expr {$x + $tap_half}]
set x_main_dummy_left [expr {$x_tap_main_left + $tap_half + $tap_space + $main_dhx}]
set x_main [expr {$x_main_dummy_left + $main_dhx + $diff_space + $main_hx}]
set x_main_dummy_right [expr {$x_main + $main_hx + $diff_space + $main_dhx}]
set x_tap_main_right [expr {$x_main_dummy_right + $main_dhx + $tap_space + $tap_half}]
set x [expr {$x_tap_main_right + $tap_half + 0.5}]
foreach net {dcg dcs} {
    dict set trunk $net [list $x [expr {$x + [dict get $widths $net]}]]
    set x [expr {$x + [dict get $widths $net] + $trunk_space}]
}
set x_tap_casc_left [expr {$x - $trunk_space + 0.5 + $tap_half}]
set x_casc_dummy_left [expr {$x_tap_casc_left + $tap_half + $tap_space + $casc_dhx}]
set x_casc [expr {$x_casc_dummy_left + $casc_dhx + $diff_space + $casc_hx}]
set x_casc_dummy_right [expr {$x_casc + $casc_hx + $diff_space + $casc_dhx}]
set x_tap_casc_right [expr {$x_casc_dummy_right + $casc_dhx + $tap_space + $tap_half}]
set x [expr {$x_tap_casc_right + $tap_half + 0.5}]
foreach net {outp outn vcascg vcascs} {
    dict set trunk $net [list $x [expr {$x + [dict get $widths $net]}]]
    set x [expr {$x + [dict get $widths $net] + $trunk_space}]
}
set x_gate_strap $x
set x_right_column [expr {$x + 1.0 + 0.8}]
set x_ceq [expr {$x_right_column + $ceq_hx}]
set x_right_column_end [expr {max($x_ceq + $ceq_hx, $x_right_column + $decap_right_w)}]
set x_vss_right [expr {$x_right_column_end + 0.6}]
set x_right_edge [expr {$x_vss_right + 1.5}]

# Place the rows
set n_rows [llength $row_order]
set y_row0 [expr {$y_band_top + 0.6 + $row_pitch / 2.0}]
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
proc stripe_via {xc y1 y2} {
    rect m1 [expr {$xc - 0.13}] [expr {$y1 - 0.03}] [expr {$xc + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
}

# Lower and upper edge of a band at offsets a and b beyond one diffusion edge
proc side_span {yc side edge a b} {
    set ya [expr {$yc + $side * ($edge + $a)}]
    set yb [expr {$yc + $side * ($edge + $b)}]
    return [list [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
}

# Contact every gate of a row at both ends and join the ends with li, metal1 and metal2 bars
# Below L = 0.26 um the generator contacts the gates alternately at the top and the bottom,
# so each gate gets a second head further out at its open end, reached by a poly stem
# between the neighbours' heads.
proc gate_bars {cols yc w l} {
    global bar_lo bar_hi far_licon
    set gates {}
    for {set k 0} {$k < [llength $cols] - 1} {incr k} {
        lappend gates [expr {([lindex $cols $k] + [lindex $cols [expr {$k + 1}]]) / 2.0}]
    }
    set g0 [lindex $gates 0]
    set g1 [lindex $gates end]
    set edge [expr {$w / 2.0}]
    foreach side {1 -1} {
        if {$l < 0.26} {
            for {set k 0} {$k < [llength $gates]} {incr k} {
                set open_top [expr {$k % 2 == 0}]
                if {($side > 0) != $open_top} continue
                set g [lindex $gates $k]
                lassign [side_span $yc $side $edge 0.10 [expr {$far_licon - 0.06}]] ya yb
                rect poly [expr {$g - $l / 2.0}] $ya [expr {$g + $l / 2.0}] $yb
                lassign [side_span $yc $side $edge [expr {$far_licon - 0.06}] [expr {$far_licon + 0.25}]] ya yb
                rect poly [expr {$g - 0.165}] $ya [expr {$g + 0.165}] $yb
                lassign [side_span $yc $side $edge $far_licon [expr {$far_licon + 0.17}]] ya yb
                rect pc [expr {$g - 0.085}] $ya [expr {$g + 0.085}] $yb
            }
        }
        lassign [side_span $yc $side $edge 0.19 [expr {$far_licon + 0.17}]] ya yb
        rect li [expr {$g0 - 0.165}] $ya [expr {$g1 + 0.165}] $yb
        lassign [side_span $yc $side $edge 0.55 [expr {$far_licon + 0.14}]] ya yb
        rect mcon [expr {$g0 - 0.085}] $ya [expr {$g1 + 0.085}] $yb
        lassign [side_span $yc $side $edge $bar_lo $bar_hi] ya yb
        rect m1 [expr {$g0 - 0.145}] $ya [expr {$g1 + 0.145}] $yb
        lassign [side_span $yc $side $edge 0.3 0.9] ya yb
        rect via1 [expr {$g0 - 0.1}] $ya [expr {$g1 + 0.1}] $yb
    }
}

# Connect a horizontal metal2 line to a metal3 trunk, or a metal3 strap to a metal4 trunk
proc to_trunk {net y1 y2} {
    global trunk m4_trunks
    lassign [dict get $trunk $net] t1 t2
    if {$net in $m4_trunks} {
        rect m3 $t1 $y1 $t2 $y2
        contact_in via3 0.1 $t1 $y1 $t2 $y2
    } else {
        set grow [expr {max(0.0, (0.44 - ($y2 - $y1)) / 2.0)}]
        set y1 [expr {$y1 - $grow}]
        set y2 [expr {$y2 + $grow}]
        rect m2 [expr {$t1 - 0.1}] $y1 [expr {$t2 + 0.1}] $y2
        contact_in via2 0.08 $t1 $y1 $t2 $y2
    }
    lappend ::trunk_span($net) $y1 $y2
}

# Draw a row's two gate lines, above and below its tracks, out to the gate's trunk
# Narrow each line beyond the row's own bar: the gate current is small there, and the full
# width would add capacitance to the gate nets all the way to the trunks.
proc gate_lines {net x_bar1 x_bar2 x_trunk yc} {
    global bar_lo bar_hi w_row
    foreach side {1 -1} {
        lassign [side_span $yc $side [expr {$w_row / 2.0}] $bar_lo $bar_hi] y1 y2
        rect m2 $x_bar1 $y1 $x_bar2 $y2
        lassign [side_span $yc $side [expr {$w_row / 2.0}] 0.4 0.84] y1 y2
        rect m2 [expr {min($x_bar1, $x_trunk)}] $y1 [expr {max($x_bar2, $x_trunk)}] $y2
        to_trunk $net $y1 $y2
    }
}

# Strap a source or drain track with metal3 out to its metal4 trunk
proc track_strap {net x_row_end y1 y2} {
    global trunk
    lassign [dict get $trunk $net] t1 t2
    set x1 [expr {min($x_row_end, $t1)}]
    set x2 [expr {max($x_row_end, $t2)}]
    rect m3 $x1 [expr {$y1 - 0.3}] $x2 [expr {$y2 + 0.2}]
    to_trunk $net [expr {$y1 - 0.3}] [expr {$y2 + 0.2}]
}

# Draw the transistor rows
set nets_main [dict create a {vbcg x dcg} b {gcs vss dcs}]
set nets_casc [dict create a {vcascg outp} b {vcascs outn}]
set track_lo 0.2
set track_hi [expr {$w_row / 2.0 - 0.3}]
if {$track_hi - $track_lo < 0.4} {
    error "unit width $w_row leaves no room for two tracks"
}

# Narrow the inner-node track of the CG rows, which carries a third of the CS rows' current
set track_mid [expr {($track_lo + $track_hi) / 2.0}]
set inner_tracks [dict create a [list [expr {$track_mid - 0.15}] [expr {$track_mid + 0.15}]] \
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
    lassign [dict get $inner_tracks $type] inner_lo inner_hi
    lassign [dict get $nets_casc $type] cgate cdrain
    set outer_y1 [expr {$yc - $track_hi}]
    set outer_y2 [expr {$yc - $track_lo}]

    # Main device: source on the lower track, drain on the upper track
    set source_cols [expr {$type eq "a" ? 1 : 0}]
    for {set k 0} {$k < [llength $main_cols]} {incr k} {
        set xk [lindex $main_cols $k]
        if {$k % 2 == $source_cols} {
            stripe_via $xk $outer_y1 $outer_y2
        } else {
            stripe_via $xk [expr {$yc + ($inner_lo + $inner_hi) / 2.0 - 0.13}] \
                [expr {$yc + ($inner_lo + $inner_hi) / 2.0 + 0.13}]
        }
    }
    gate_bars $main_cols $yc $unit_w $unit_l
    set x_left_end [expr {[lindex $main_cols 0] - 0.3}]
    set x_right_end [expr {[lindex $main_cols end] + 0.3}]
    rect m2 $x_left_end $outer_y1 $x_right_end $outer_y2
    contact_in via2 0.0 [lindex $main_cols 0] [expr {$outer_y1 + 0.1}] [lindex $main_cols end] [expr {$outer_y2 - 0.1}]
    track_strap $source $x_right_end $outer_y1 $outer_y2
    gate_lines $gate $x_left_end $x_right_end [lindex [dict get $trunk $gate] 0] $yc

    # Cascode: source on the upper track, drain on the lower track to its trunk
    for {set k 0} {$k < [llength $casc_cols]} {incr k} {
        set xk [lindex $casc_cols $k]
        if {$k % 2 == 0} {
            stripe_via $xk [expr {$yc + ($inner_lo + $inner_hi) / 2.0 - 0.13}] \
                [expr {$yc + ($inner_lo + $inner_hi) / 2.0 + 0.13}]
        } else {
            stripe_via $xk $outer_y1 $outer_y2
        }
    }
    gate_bars $casc_cols $yc $casc_w $casc_l
    set x_left_end [expr {[lindex $casc_cols 0] - 0.3}]
    set x_right_end [expr {[lindex $casc_cols end] + 0.3}]
    lassign [dict get $trunk $cdrain] t1 t2
    rect m2 $x_left_end $outer_y1 $t2 $outer_y2
    contact_in via2 0.0 $t1 [expr {$outer_y1 + 0.1}] $t2 [expr {$outer_y2 - 0.1}]
    track_strap $cdrain $t1 $outer_y1 $outer_y2
    gate_lines $cgate $x_left_end $x_right_end [lindex [dict get $trunk $cgate] 1] $yc

    # Internal cascode node on the upper track
    rect m2 [expr {[lindex $main_cols 0] - 0.3}] [expr {$yc + $inner_lo}] \
        [expr {[lindex $casc_cols end] + 0.3}] [expr {$yc + $inner_hi}]
    to_trunk $drain [expr {$yc + $inner_lo}] [expr {$yc + $inner_hi}]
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

# Draw a decap column: each row's stripes to a vss track and strap, its gate heads to two
# gate lines that end on a metal3 strap of the gate net
proc decap_column {net x_left y_start x_vss x_gate gate_w} {
    global decap_plan decap_cell decap_pitch decap_size
    set y $y_start
    lassign [dict get $decap_size $net] total finger_w finger_l
    foreach name [dict get $decap_plan $net] {
        lassign [dict get $decap_cell $name] hx hy
        set xc [expr {$x_left + $hx}]
        set yc [expr {$y + $decap_pitch / 2.0}]
        box values 0 0 0 0
        getcell $name child 0 0 parent ${xc}um ${yc}um
        set cols [columns $xc $hx [expr {$finger_l + 0.29}]]
        set ty1 [expr {$yc - $finger_w / 2.0 + 0.3}]
        set ty2 [expr {$yc + $finger_w / 2.0 - 0.3}]
        foreach xk $cols {stripe_via $xk $ty1 $ty2}
        set x1 [expr {min($x_vss, [lindex $cols 0] - 0.3)}]
        set x2 [expr {max($x_vss + 1.5, [lindex $cols end] + 0.3)}]
        rect m2 $x1 $ty1 $x2 $ty2
        contact_in via2 0.1 $x_vss $ty1 [expr {$x_vss + 1.5}] $ty2
        set g0 [expr {[lindex $cols 0] + ($finger_l + 0.29) / 2.0}]
        set g1 [expr {[lindex $cols end] - ($finger_l + 0.29) / 2.0}]
        foreach s {1 -1} {
            set ya [expr {$yc + $s * ($hy - 0.28)}]
            set yb [expr {$yc + $s * ($hy + 0.2)}]
            lassign [list [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]] y1 y2
            rect m1 [expr {$g0 - $finger_l / 2.0 + 0.02}] $y1 [expr {$g1 + $finger_l / 2.0 - 0.02}] $y2
            rect via1 [expr {$g0 - $finger_l / 2.0 + 0.05}] [expr {$y1 + 0.05}] \
                [expr {$g1 + $finger_l / 2.0 - 0.05}] [expr {$y2 - 0.05}]
            set xa [expr {min($x_gate - 0.1, $g0 - $finger_l / 2.0)}]
            set xb [expr {max($x_gate + $gate_w + 0.1, $g1 + $finger_l / 2.0)}]
            rect m2 $xa [expr {$y1 - 0.02}] $xb [expr {$y2 + 0.02}]
            contact_in via2 0.08 $x_gate [expr {$y1 - 0.02}] [expr {$x_gate + $gate_w}] [expr {$y2 + 0.02}]
            lappend ::decap_gate_span($net) [expr {$y1 - 0.02}] [expr {$y2 + 0.02}]
        }
        set y [expr {$y + $decap_pitch}]
    }
    return $y
}

# Place the vbcg decap at the left, between the guard ring and its trunk
lassign [dict get $trunk vbcg] t1 t2
set y_left_top [decap_column vbcg $x_decap_left $y_decap0 $x_vss_left $t1 [expr {$t2 - $t1}]]
set trunk_span(vbcg) [concat $trunk_span(vbcg) $decap_gate_span(vbcg)]
rect m3 $x_vss_left -0.2 [expr {$x_vss_left + 1.5}] $y_left_top
stack_metals $x_vss_left -0.2 [expr {$x_vss_left + 1.5}] $y_band_top

# Place the load resistors above the rows
set n_res [expr {[llength $res_order] + 2}]
set res_pitch [expr {$res_w + $res_space}]
set x_res0 [expr {($x_main + $x_casc) / 2.0 - ($n_res - 1) * $res_pitch / 2.0}]
set y_bus_outn [list [expr {$y_top + 0.5}] [expr {$y_top + 1.7}]]
set y_bus_outp [list [expr {$y_top + 2.1}] [expr {$y_top + 3.3}]]
set head_in [expr {$res_l / 2.0 - 0.025}]
set head_out [expr {$res_l / 2.0 + 2.02}]
set y_res [expr {$y_top + 3.8 + $head_out}]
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
set y_vdd [list [expr {$y_res + $head_in}] [expr {$y_res + $head_out + 1.5}]]
rect m1 $x_vdd1 [lindex $y_vdd 0] $x_vdd2 [lindex $y_vdd 1]
foreach layer {m2 m3} {rect $layer $x_vdd1 [lindex $y_vdd 0] $x_vdd2 [lindex $y_vdd 1]}
contact_in via1 0.1 $x_vdd1 [lindex $y_vdd 0] $x_vdd2 [expr {[lindex $y_vdd 1] - 0.8}]
contact_in via2 0.1 $x_vdd1 [expr {[lindex $y_vdd 1] - 0.7}] $x_vdd2 [lindex $y_vdd 1]

# Output buses out to their trunks
foreach net {outp outn} {
    lassign [set y_bus_$net] y1 y2
    set x1 [expr {[lindex $res_x 1] - 0.6}]
    lassign [dict get $trunk $net] t1 t2
    rect m2 $x1 $y1 $t2 $y2
    contact_in via2 0.1 $t1 $y1 $t2 $y2
    to_trunk $net $y1 $y2
}

# Place C_eq beside the right trunks
box values 0 0 0 0
getcell lna_core_ceq child 0 0 parent ${x_ceq}um ${y_ceq}um
set x_top_plate [expr {$x_ceq - $ceq_hx + 1.0}]
lassign [dict get $trunk outn] t1 t2
rect m4 $t1 [expr {$y_ceq - 1.0}] $x_top_plate [expr {$y_ceq + 1.0}]
lappend trunk_span(outn) [expr {$y_ceq - 1.0}] [expr {$y_ceq + 1.0}]
rect m3 [expr {$x_ceq - 2.0}] -0.2 [expr {$x_ceq + 2.0}] [expr {$y_ceq - $ceq_hy + 0.1}]
stack_metals [expr {$x_ceq - 2.0}] -0.2 [expr {$x_ceq + 2.0}] $y_band_top

# Tie the substrate beside the cascode decaps
set x_tap [expr {$x_right_column - 0.55}]
rect psd [expr {$x_tap - $tap_half}] $y_right0 [expr {$x_tap + $tap_half}] [expr {$y_decap_top - 0.2}]
rect li [expr {$x_tap - 0.17}] [expr {$y_right0 + 0.1}] [expr {$x_tap + 0.17}] [expr {$y_decap_top - 0.3}]
rect psc [expr {$x_tap - 0.085}] [expr {$y_right0 + 0.2}] [expr {$x_tap + 0.085}] [expr {$y_decap_top - 0.4}]
rect mcon [expr {$x_tap - 0.085}] [expr {$y_right0 + 0.2}] [expr {$x_tap + 0.085}] [expr {$y_decap_top - 0.4}]
rect m1 [expr {$x_tap - 0.17}] -0.2 [expr {$x_tap + 0.17}] [expr {$y_decap_top - 0.3}]

# Place the cascode decaps above C_eq, join each one's gate lines on a strap, and jump over
# the other gate trunk on metal4
set y_right $y_right0
foreach net {vcascs vcascg} {
    set y_right [decap_column $net $x_right_column $y_right $x_vss_right $x_gate_strap 1.0]
    set span [lsort -real $decap_gate_span($net)]
    set y1 [lindex $span 0]
    set y2 [lindex $span end]
    rect m3 $x_gate_strap $y1 [expr {$x_gate_strap + 1.0}] $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $trunk $net] t1 t2
    rect m4 $t1 [expr {$ym - 1.0}] [expr {$x_gate_strap + 1.0}] [expr {$ym + 1.0}]
    contact_in via3 0.1 $t1 [expr {$ym - 1.0}] $t2 [expr {$ym + 1.0}]
    contact_in via3 0.1 $x_gate_strap [expr {$ym - 1.0}] [expr {$x_gate_strap + 1.0}] [expr {$ym + 1.0}]
    lappend trunk_span($net) [expr {$ym - 1.0}] [expr {$ym + 1.0}]
}
if {$y_right > $y_top - 2.0 || $y_left_top > $y_top - 2.0} {
    error "decaps reach the top dummy row: left to $y_left_top, right to $y_right, row at $y_top"
}
rect m3 $x_vss_right -0.2 [expr {$x_vss_right + 1.5}] $y_right
stack_metals $x_vss_right -0.2 [expr {$x_vss_right + 1.5}] $y_band_top

# Draw the trunks, vss down to the supply band
lappend trunk_span(vss) -0.2 $y_band_top
foreach net [dict keys $trunk] {
    lassign [dict get $trunk $net] t1 t2
    set span [lsort -real $trunk_span($net)]
    rect [expr {$net in $m4_trunks ? "m4" : "m3"}] $t1 [lindex $span 0] $t2 [lindex $span end]
}
lassign [dict get $trunk vss] t1 t2
stack_metals $t1 -0.2 $t2 $y_band_top m4

# Surround everything with the guard ring
set x_ring_right [expr {max($x_right_edge, [lindex $res_x end] + $res_w / 2.0) + $ring_margin}]
set x_ring_left [expr {min($x_vss_left, [lindex $res_x 0] - $res_w / 2.0) - $ring_margin}]
set y_ring_top [expr {max([lindex $y_vdd 1], $y_ceq + $ceq_hy) + $ring_margin}]
set y_ring_bottom -1.0
set ring [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
    sub_type psub viagb 90 viagt 90 viagl 90 viagr 90]]
box values 0 0 0 0
box position [snap5 [expr {($x_ring_left + $x_ring_right) / 2.0}]]um \
    [snap5 [expr {($y_ring_bottom + $y_ring_top) / 2.0}]]um
sky130::guard_ring [snap5 [expr {$x_ring_right - $x_ring_left}]] \
    [snap5 [expr {$y_ring_top - $y_ring_bottom}]] $ring
rect m1 $x_ring_left [expr {$y_ring_bottom - 0.115}] $x_ring_right $y_band_top
foreach layer {m2 m3} {rect $layer $x_ring_left -0.2 $x_ring_right $y_band_top}
contact_in via1 0.1 $x_ring_left -0.2 $x_ring_right 0.3
contact_in via2 0.1 $x_ring_left 0.35 $x_ring_right $y_band_top
rect m1 [expr {$x_ring_left - 0.115}] $y_ring_bottom [expr {$x_ring_left + 0.4}] $y_ring_top
rect m1 [expr {$x_ring_right - 0.4}] $y_ring_bottom [expr {$x_ring_right + 0.115}] $y_ring_top
set y_dummy_top [row_y [expr {$n_rows + 1}]]
rect m1 $x_ring_left [expr {$y_dummy_top - $w_row / 2.0 - 0.42}] $x_ring_right \
    [expr {$y_dummy_top + $w_row / 2.0 + 0.42}]

# Label the ports on their trunks
foreach net {x vss gcs vbcg vcascg vcascs outp outn} {
    lassign [dict get $trunk $net] t1 t2
    set span [lsort -real $trunk_span($net)]
    set y [expr {([lindex $span 0] + [lindex $span end]) / 2.0}]
    if {$net eq "vss"} {set y [expr {[row_y [expr {($n_rows + 1) / 2}]]}]}
    box values [snap5 $t1]um [snap5 [expr {$y - 0.2}]]um [snap5 $t2]um [snap5 [expr {$y + 0.2}]]um
    label $net c [expr {$net in $m4_trunks ? "met4" : "met3"}]
}
box values [snap5 $x_vdd1]um [snap5 [expr {[lindex $y_vdd 1] - 0.6}]]um \
    [snap5 $x_vdd2]um [snap5 [lindex $y_vdd 1]]um
label vdd c met3

# Record the contacted gate ends for the gate-resistance estimate
file mkdir $out_dir
set handle [open $out_dir/lna_core_gates.txt w]
foreach net {gcs vbcg vcascg vcascs} {puts $handle "$net 2"}
close $handle

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
gds write $out_dir/lna_core.gds
puts "lna_core: wrote $out_dir/lna_core.gds"
quit -noprompt
