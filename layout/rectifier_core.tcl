# Rectifier core layout

# Device sizes, as in the schematic
set m1_w 450
set m1_l 0.48
set m1_nf 45
set m2_w 90
set m2_l 0.25
set m2_nf 9
set cr_side 39
set cbn_side 18
set cbp_side 28
set ra_l 7200
set rb_l 1400
set rc_l 7200
set rg_l 1800
set section_l 10
set sections 20

# Drawing choices
set segment_l 100
set dummies 2
set clearance 1.5
set rail_w 1.0
set plate_strap 1.0

# CR as equal MIM units; the kit model takes (W + 0.15)(L + 0.15) of area
set cr_units 2
set mim_edge 0.15

set out [expr {[info exists out] ? $out : "build"}]

# Units and rules
proc snap_um {value} {return [expr {round($value * 200) / 200.0}]}
proc um {value} {return "[snap_um $value]um"}
proc rule {kind args} {return [magic::i2u [tech drc $kind {*}$args]]}

# Read a rule that Magic's query cannot answer (lengths in nm, areas in nm2)
proc tech_rule {pattern {scale 1e-3}} {
    set file [open [tech filename]]
    set text [read $file]
    close $file
    if {![regexp "$pattern\\s+(\\d+)" $text -> value]} {
        error "no rule matches $pattern"
    }
    return [expr {$value * $scale}]
}

# Read a generator's own parameter, else its default, else the kit ruleset
proc generator_value {device key} {
    if {[regexp "\\m$key\\s+(\[0-9.\]+)" [info body sky130::sky130_fd_pr__${device}_draw] -> value]} {
        return $value
    }
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    if {[dict exists $defaults $key]} {
        return [dict get $defaults $key]
    }
    return [dict get $sky130::ruleset $key]
}

# Geometry helpers
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via {kind x y {width 0} {height 0}} {
    set width [expr {max($width, [rule width $kind])}]
    set height [expr {max($height, [rule width $kind])}]
    box values [um [expr {$x - $width / 2}]] [um [expr {$y - $height / 2}]] \
        [um [expr {$x + $width / 2}]] [um [expr {$y + $height / 2}]]
    sky130::${kind}_draw
}

proc grow {bounds amount} {
    lassign $bounds x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

proc centre {bounds} {
    lassign $bounds x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

proc bounds {name} {
    select cell $name
    set result {}
    foreach value [box values] {lappend result [magic::i2u $value]}
    select clear
    return $result
}

proc move_by {name dx dy} {
    select cell $name
    move e [um $dx]
    move n [um $dy]
    select clear
    return [bounds $name]
}

# Place a generated device, then move its bounding box to x0 y0
proc place {name device x0 y0 args} {
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [bounds $name] bx0 by0
    return [move_by $name [expr {$x0 - $bx0}] [expr {$y0 - $by0}]]
}

# Stack vias between two metals, with pads of legal area in between
proc stack {x y from to} {
    global island
    set layers {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        via [lindex $vias $i] $x $y
        if {$i > $from - 1} {
            rect [lindex $layers $i] [expr {$x - $island / 2}] [expr {$y - $island / 2}] \
                [expr {$x + $island / 2}] [expr {$y + $island / 2}]
        }
    }
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Resistor arrays
proc res_array {name x0 y0 length count strap_layer args} {
    global res_array
    set bounds [place $name res_high_po_0p35 $x0 $y0 l $length nx $count viagl 100 viagr 100 {*}$args]
    lassign [centre $bounds] cx cy
    set res_array($name) [dict create cx $cx cy $cy count $count length $length strap_layer $strap_layer]
    return $bounds
}

proc column_x {name k} {
    global res_array res_pitch
    dict with res_array($name) {
        return [expr {$cx + ($k - ($count - 1) / 2.0) * $res_pitch}]
    }
}

# Tracks in the contact heads: m2 hops near the body, m1 neighbours further out
proc track_y {name side track} {
    global res_array head
    dict with res_array($name) {
        set offset [expr {$length / 2.0 + ($track eq "near" ? 0.25 : 0.75) * $head}]
        return [expr {$cy + ($side eq "top" ? $offset : -$offset)}]
    }
}

proc join_heads {name side k1 k2 {track ""}} {
    global strap res_array
    set x1 [column_x $name $k1]
    set x2 [column_x $name $k2]
    if {$track eq "far" || ($track eq "" && abs($k1 - $k2) == 1)} {
        set y [track_y $name $side far]
        rect [dict get $res_array($name) strap_layer] $x1 [expr {$y - $strap / 2}] $x2 [expr {$y + $strap / 2}]
    } else {
        set y [track_y $name $side near]
        via via1 $x1 $y
        via via1 $x2 $y
        rect metal2 $x1 [expr {$y - $strap / 2}] $x2 [expr {$y + $strap / 2}]
    }
}

# Join segments in series, entering the first one at its start side
proc chain {name list {start bottom}} {
    set other [expr {$start eq "bottom" ? "top" : "bottom"}]
    for {set i 0} {$i < [llength $list] - 1} {incr i} {
        join_heads $name [expr {$i % 2 ? $start : $other}] [lindex $list $i] [lindex $list [expr {$i + 1}]]
    }
}

proc head_wire {name side k y} {
    global strap res_array
    set x [column_x $name $k]
    if {[dict get $res_array($name) strap_layer] eq "li"} {
        via mcon $x [track_y $name $side near]
    }
    rect metal1 [expr {$x - $strap / 2}] [track_y $name $side near] [expr {$x + $strap / 2}] $y
}

proc kind_columns {kind {order increasing}} {
    global columns
    set result [lsearch -all $columns $kind]
    return [expr {$order eq "increasing" ? $result : [lreverse $result]}]
}

proc count_up {n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {lappend result $i}
    return $result
}

# Tap rings, given by their contact centre lines
proc tap_ring {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::guard_ring_draw nsc nsd
    }
}

proc ring_metal {x0 y0 x1 y1 side} {
    global contact
    set end [expr {2 * $contact}]
    set half [expr {$contact / 2}]
    switch $side {
        left   {set box [list [expr {$x0 - $half}] [expr {$y0 + $end}] [expr {$x0 + $half}] [expr {$y1 - $end}]]}
        right  {set box [list [expr {$x1 - $half}] [expr {$y0 + $end}] [expr {$x1 + $half}] [expr {$y1 - $end}]]}
        bottom {set box [list [expr {$x0 + $end}] [expr {$y0 - $half}] [expr {$x1 - $end}] [expr {$y0 + $half}]]}
        top    {set box [list [expr {$x0 + $end}] [expr {$y1 - $half}] [expr {$x1 - $end}] [expr {$y1 + $half}]]}
    }
    lassign $box bx0 by0 bx1 by1
    box values [um $bx0] [um $by0] [um $bx1] [um $by1]
    sky130::mcon_draw
}

proc nwell_frame {x0 y0 x1 y1 inside outside} {
    rect nwell [expr {$x0 - $outside}] [expr {$y0 - $outside}] [expr {$x0 + $inside}] [expr {$y1 + $outside}]
    rect nwell [expr {$x1 - $inside}] [expr {$y0 - $outside}] [expr {$x1 + $outside}] [expr {$y1 + $outside}]
    rect nwell [expr {$x0 - $outside}] [expr {$y0 - $outside}] [expr {$x1 + $outside}] [expr {$y0 + $inside}]
    rect nwell [expr {$x0 - $outside}] [expr {$y1 - $inside}] [expr {$x1 + $outside}] [expr {$y1 + $outside}]
}

# Source and drain bars: via1 strips on every other column, joined on m2
proc sd_bar {cx cy pitch nf finger parity half} {
    global m2_wide_space strap
    set inner [expr {($m2_wide_space + $strap) / 2}]
    set outer [expr {$finger / 2.0 - $strap}]
    if {$half eq "upper"} {
        set y0 [expr {$cy + $inner}]
        set y1 [expr {$cy + $outer}]
    } else {
        set y0 [expr {$cy - $outer}]
        set y1 [expr {$cy - $inner}]
    }
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        box values [um [expr {$x - $strap / 2}]] [um $y0] [um [expr {$x + $strap / 2}]] [um $y1]
        sky130::via1_draw
    }
    set xl [expr {$cx + ($parity - $nf / 2.0) * $pitch - $strap / 2}]
    set xr [expr {$cx + (($nf - ($nf - $parity) % 2) - $nf / 2.0) * $pitch + $strap / 2}]
    rect metal2 $xl $y0 $xr $y1
    return [list $y0 $y1]
}

proc gate_bar {cy finger offset side x_from x_to} {
    global strap
    set y [expr {$cy + ($side eq "top" ? 1 : -1) * ($finger / 2.0 + $offset)}]
    rect metal1 $x_from [expr {$y - $strap / 2}] $x_to [expr {$y + $strap / 2}]
    return $y
}

# Start the cell
puts "layout: drawing rectifier_core"
load rectifier_core -force
box values 0 0 0 0

# Rules from the tech file and the generators
set contact [dict get $sky130::ruleset contact_size]
set ring_inset [expr {[dict get $sky130::ruleset sub_surround] + $contact / 2}]
set strap [rule width via1]
set m4_space [rule spacing metal4 metal4]
set nwell_width [rule width nwell]
set nwell_space [rule spacing nwell nwell]
set tap_to_nwell [rule spacing psd nwell]
set dnwell_inside [tech_rule {templayer dnwell_shrink dnwell\s+shrink}]
set dnwell_outside [tech_rule {nwell_missing dnwell\s+grow}]
set dnwell_to_nwell [tech_rule {spacing allnwell dnwell}]
set m2_wide_space [tech_rule {widespacing allm2 \d+ allm2,obsm2,m2fill}]
set capm_to_m3 [tech_rule {spacing \*metal3 \*mimcap}]
set island [expr {sqrt([tech_rule {area allm3,obsm3} 1e-6])}]
set res_pitch [expr {[generator_value res_high_po_0p35 w] + [generator_value res_high_po_0p35 res_spacing]}]
set head [generator_value res_high_po_0p35 res_to_endcont]
set cap_surround [generator_value cap_mim_m3_1 cap_surround]
set cap_end_spacing [generator_value cap_mim_m3_1 end_spacing]

# Main array columns, left to right: dummies, RGN, RA and RC interleaved as
# A C C A units, RB, the last RA segment, RGP, dummies. The last RA segment
# sits after RB, so that tapn and tapp each meet their neighbours on short straps.
set columns [lrepeat $dummies D]
lappend columns {*}[lrepeat [expr {$rg_l / $segment_l}] N]
for {set u 0} {$u < $ra_l / $segment_l / 2} {incr u} {lappend columns A C C A}
set columns [lreplace $columns end end]
lappend columns {*}[lrepeat [expr {$rb_l / $segment_l}] B] A
lappend columns {*}[lrepeat [expr {$rg_l / $segment_l}] P]
lappend columns {*}[lrepeat $dummies D]
set array_n [llength $columns]
if {[llength [kind_columns C]] * $segment_l != $rc_l} {
    error "RC must equal RA in the interleaved array"
}

# CR is an array of equal units with the schematic's capacitance
set cr_unit [expr {($cr_side + $mim_edge) / $cr_units - $mim_edge}]

# Band, left to right: gate_n feed sections, CBN under M2, CR, CBP under M1,
# gate_p feed sections. The sections are joined on li with no vias, since
# every section node carries RF and its wiring capacitance adds feed loss.
puts "layout: placing devices"
set band_y [expr {$rail_w + $clearance}]
set bounds [res_array sections_n [expr {$dummies * $res_pitch}] 0 $section_l $sections li vias 0]
set sn_ring_left [expr {[lindex $bounds 0] + $ring_inset}]
set sn_ring_right [expr {[lindex $bounds 2] - $ring_inset}]

# CBN and M2. Source and drain metal covers only the half of each finger
# where its via bar lands, which keeps strip-to-strip capacitance off mid.
lassign [place cbn cap_mim_m3_1 [expr {$sn_ring_right + $clearance}] $band_y w $cbn_side l $cbn_side] nx0 ny0 nx1 ny1
set m2_finger [expr {$m2_w / $m2_nf}]
set m2_bounds [place m2 nfet_01v8_lvt 0 0 w $m2_finger l $m2_l nf $m2_nf viagr 100 viadrn -50 viasrc +50]
set dnw_margin [expr {$dnwell_inside + $tap_to_nwell}]
set m2_block [expr {$dnw_margin + $dnwell_outside + $tap_to_nwell + $contact}]
set m2_cx [expr {($nx0 + $nx1) / 2}]
set m2_cy [expr {$ny1 + $clearance + $m2_block + ([lindex $m2_bounds 3] - [lindex $m2_bounds 1]) / 2}]
set m2_bounds [move_by m2 [expr {$m2_cx - [lindex [centre $m2_bounds] 0]}] [expr {$m2_cy - [lindex [centre $m2_bounds] 1]}]]
set dnw [grow $m2_bounds $dnw_margin]

# CR
lassign [place cr cap_mim_m3_1 [expr {$nx1 + $clearance}] $band_y w $cr_unit l $cr_unit nx $cr_units ny $cr_units] rx0 ry0 rx1 ry1

# M1 and CBP
set m1_finger [expr {$m1_w / $m1_nf}]
set m1_bounds [place m1 pfet_01v8_lvt 0 0 w $m1_finger l $m1_l nf $m1_nf viagl 100 viadrn -50 viasrc +50]
set m1_block [expr {$nwell_space + $nwell_width}]
set m1_cx [expr {$rx1 + $clearance + $m1_block + ([lindex $m1_bounds 2] - [lindex $m1_bounds 0]) / 2}]
set cbp_bounds [place cbp cap_mim_m3_1 0 $band_y w $cbp_side l $cbp_side]
lassign [move_by cbp [expr {$m1_cx - [lindex [centre $cbp_bounds] 0]}] 0] px0 py0 px1 py1
set m1_cy [expr {$py1 + $clearance + $m1_block + ([lindex $m1_bounds 3] - [lindex $m1_bounds 1]) / 2}]
set m1_bounds [move_by m1 [expr {$m1_cx - [lindex [centre $m1_bounds] 0]}] [expr {$m1_cy - [lindex [centre $m1_bounds] 1]}]]
set collector [grow $m1_bounds $m1_block]

# Keep the collector ring clear of the deep n-well
set well_gap [expr {[lindex $collector 0] - [lindex $dnw 2]}]
if {$well_gap < $dnwell_to_nwell} {
    error "collector ring is $well_gap um from the deep n-well"
}

# gate_p feed sections under the right end of the array
set bounds [res_array sections_p [expr {($array_n - $dummies - $sections) * $res_pitch}] 0 $section_l $sections li vias 0]
set sp_ring_left [expr {[lindex $bounds 0] + $ring_inset}]
set sp_ring_right [expr {[lindex $bounds 2] - $ring_inset}]
if {[lindex $bounds 0] < [lindex $collector 2] + $clearance} {
    error "band is wider than the resistor array"
}

# Band top, routing channel, then the main array
set cr_strap_y [expr {$ry1 + $m4_space}]
set band_top [expr {max($cr_strap_y + $plate_strap, [lindex $collector 3], [lindex $dnw 3] + $m2_block - $dnw_margin)}]
foreach name {sections_n sections_p} {
    move_by $name 0 [expr {$band_top - [lindex [bounds $name] 3]}]
    dict set res_array($name) cy [lindex [centre [bounds $name]] 1]
}
set gate_route_y [expr {$band_top + $clearance}]
set tap_route_y [expr {$gate_route_y + $clearance}]
puts "layout: placing the resistor array, $array_n segments of $segment_l um"
lassign [res_array main 0 [expr {$tap_route_y + $clearance}] $segment_l $array_n metal1] ax0 ay0 ax1 ay1
set ring_left [expr {$ax0 + $ring_inset}]
set ring_right [expr {$ax1 - $ring_inset}]

# Divider and feed chains
puts "layout: wiring"
chain main [kind_columns A]
chain main [kind_columns C decreasing]
chain main [kind_columns B]
chain main [kind_columns N decreasing]
chain main [kind_columns P]
set tapp [lindex [kind_columns C decreasing] 0]
set tapn [lindex [kind_columns A] end]
set rc_end [lindex [kind_columns C decreasing] end]
join_heads main bottom $tapp [lindex [kind_columns B] 0]
join_heads main bottom $tapp [lindex [kind_columns P] 0]
join_heads main bottom [lindex [kind_columns B] end] $tapn

# Tie the dummies and the RC end to the array ring
foreach side {top bottom} {
    set y [track_y main $side far]
    rect metal1 $ring_left [expr {$y - $strap / 2}] [column_x main [expr {$dummies - 1}]] [expr {$y + $strap / 2}]
    rect metal1 [column_x main [expr {$array_n - $dummies}]] [expr {$y - $strap / 2}] $ring_right [expr {$y + $strap / 2}]
}
set y [track_y main bottom near]
via via1 $ring_left $y
via via1 [column_x main $rc_end] $y
rect metal2 $ring_left [expr {$y - $strap / 2}] [column_x main $rc_end] [expr {$y + $strap / 2}]

# Carry tapn to the first RGN segment under the array
set tapn_feed [lindex [kind_columns N decreasing] 0]
foreach k [list $tapn $tapn_feed] {
    head_wire main bottom $k $tap_route_y
    via via1 [column_x main $k] $tap_route_y
}
rect metal2 [column_x main $tapn_feed] [expr {$tap_route_y - $strap / 2}] \
    [column_x main $tapn] [expr {$tap_route_y + $strap / 2}]

# Feed sections, entered from the array above
chain sections_n [count_up $sections] top
chain sections_p [lreverse [count_up $sections]] top
foreach {name k entry} [list sections_n [lindex [kind_columns N decreasing] end] 0 \
        sections_p [lindex [kind_columns P] end] [expr {$sections - 1}]] {
    head_wire $name top $entry [track_y main bottom near]
}

# vbias enters at the first RA segment
set vbias_k [lindex [kind_columns A] 0]
head_wire main bottom $vbias_k $gate_route_y

# M1: sources to mid on the left, drains to vss on the right
set pitch [expr {$m1_l + 2 * [generator_value pfet_01v8_lvt gate_to_diffcont]}]
set mid_right_x [expr {$rx1 + $clearance / 2}]
set mid_left_x [expr {$rx0 - $clearance / 2}]
lassign [grow $m1_bounds [expr {-$ring_inset}]] bx0 by0 bx1 by1
lassign [sd_bar $m1_cx $m1_cy $pitch $m1_nf $m1_finger 0 upper] y0 y1
set m1_source_y [expr {($y0 + $y1) / 2}]
rect metal2 $mid_right_x $y0 $bx1 $y1
via via1 $bx0 $m1_source_y 0 [expr {$y1 - $y0}]
lassign [sd_bar $m1_cx $m1_cy $pitch $m1_nf $m1_finger 1 lower] y0 y1
set m1_drain_y [expr {($y0 + $y1) / 2}]
rect metal2 $bx0 $y0 $sp_ring_left $y1
via via1 $sp_ring_left $m1_drain_y

# M1 substrate ring and n-well collector ring, both at vss
set ring [grow $m1_bounds [expr {$tap_to_nwell + $contact / 2}]]
tap_ring p {*}$ring
ring_metal {*}$ring right
via via1 [lindex $ring 2] $m1_drain_y
set ring [grow $m1_bounds [expr {$nwell_space + $nwell_width / 2}]]
nwell_frame {*}$ring [expr {$nwell_width / 2}] [expr {$nwell_width / 2}]
tap_ring n {*}$ring
ring_metal {*}$ring right
via via1 [lindex $ring 2] $m1_drain_y

# M1 gates: the top bar meets the feed, the bottom bar meets CBP
set offset [generator_value pfet_01v8_lvt gate_to_polycont]
set first [expr {$m1_cx + (0.5 - $m1_nf / 2.0) * $pitch}]
set last [expr {$m1_cx + ($m1_nf / 2.0 - 0.5) * $pitch}]
set top_y [gate_bar $m1_cy $m1_finger $offset top $first $last]
set bottom_y [gate_bar $m1_cy $m1_finger $offset bottom $first $last]
set cbp_stack_y [expr {$py1 - $cap_surround + $capm_to_m3 + $island / 2}]
rect metal1 [expr {$m1_cx - $strap / 2}] $top_y [expr {$m1_cx + $strap / 2}] $gate_route_y
rect metal1 [expr {$m1_cx - $strap / 2}] $cbp_stack_y [expr {$m1_cx + $strap / 2}] $bottom_y
via via1 $m1_cx $gate_route_y
set x [column_x sections_p 0]
head_wire sections_p top 0 $gate_route_y
via via1 $x $gate_route_y
rect metal2 $m1_cx [expr {$gate_route_y - $strap / 2}] $x [expr {$gate_route_y + $strap / 2}]
set gate_p_pin [list [expr {($m1_cx + $x) / 2}] $gate_route_y]

# M2: sources to mid on the right, drains to vbat on the left
set pitch [expr {$m2_l + 2 * [generator_value nfet_01v8_lvt gate_to_diffcont]}]
lassign [grow $m2_bounds [expr {-$ring_inset}]] bx0 by0 bx1 by1
set dnw_ring [grow $dnw [expr {($dnwell_outside - $dnwell_inside) / 2}]]
lassign [sd_bar $m2_cx $m2_cy $pitch $m2_nf $m2_finger 0 upper] y0 y1
set m2_source_y [expr {($y0 + $y1) / 2}]
rect metal2 $bx0 $y0 $mid_left_x $y1
via via1 $bx1 $m2_source_y 0 [expr {$y1 - $y0}]
lassign [sd_bar $m2_cx $m2_cy $pitch $m2_nf $m2_finger 1 lower] y0 y1
set m2_drain_y [expr {($y0 + $y1) / 2}]
rect metal2 [lindex $dnw_ring 0] $y0 $bx1 $y1
via via1 [lindex $dnw_ring 0] $m2_drain_y 0 [expr {$y1 - $y0}]

# Deep n-well at vbat under M2's p-well, inside a substrate ring
rect dnwell {*}$dnw
nwell_frame {*}$dnw $dnwell_inside $dnwell_outside
tap_ring n {*}$dnw_ring
ring_metal {*}$dnw_ring left
set ring [grow $dnw [expr {$dnwell_outside + $tap_to_nwell + $contact / 2}]]
tap_ring p {*}$ring
ring_metal {*}$ring left
rect metal1 $sn_ring_right [expr {$m2_cy - $strap / 2}] [lindex $ring 0] [expr {$m2_cy + $strap / 2}]

# M2 gates: contacts alternate, so both bars meet over the ring's left side
set offset [generator_value nfet_01v8_lvt gate_to_polycont]
set last [expr {$m2_cx + ($m2_nf / 2.0 - 0.5) * $pitch}]
set join_x [expr {$bx0 - $strap / 2}]
set top_y [gate_bar $m2_cy $m2_finger $offset top $join_x $last]
set bottom_y [gate_bar $m2_cy $m2_finger $offset bottom $join_x $last]
rect metal1 $join_x $bottom_y [expr {$bx0 + $strap / 2}] $top_y
set cbn_stack_y [expr {$ny1 - $cap_surround + $capm_to_m3 + $island / 2}]
rect metal1 [expr {$m2_cx - $strap / 2}] $top_y [expr {$m2_cx + $strap / 2}] $gate_route_y
rect metal1 [expr {$m2_cx - $strap / 2}] $cbn_stack_y [expr {$m2_cx + $strap / 2}] $bottom_y
via via1 $m2_cx $gate_route_y
set x [column_x sections_n [expr {$sections - 1}]]
head_wire sections_n top [expr {$sections - 1}] $gate_route_y
via via1 $x $gate_route_y
rect metal2 $x [expr {$gate_route_y - $strap / 2}] $m2_cx [expr {$gate_route_y + $strap / 2}]
set gate_n_pin [list [expr {($m2_cx + $x) / 2}] $gate_route_y]

# Gate capacitors: top plates up to the gates, bottom plates down to the grf rail
foreach {name gate_x stack_y side} [list cbp $m1_cx $cbp_stack_y $cbp_side cbn $m2_cx $cbn_stack_y $cbn_side] {
    lassign [bounds $name] cx0 cy0 cx1 cy1
    set plate_x [expr {$cx0 + $cap_surround + $side / 2.0}]
    set plate_y [expr {$cy0 + $cap_surround + $side / 2.0}]
    rect metal4 [expr {$gate_x - $plate_strap / 2}] $plate_y [expr {$gate_x + $plate_strap / 2}] [expr {$stack_y + $plate_strap / 2}]
    stack $gate_x $stack_y 1 4
    rect metal3 [expr {$plate_x - $plate_strap}] 0 [expr {$plate_x + $plate_strap}] [expr {$cy0 + $plate_strap}]
    box values [um [expr {$plate_x - $plate_strap}]] [um [expr {$rail_w / 4}]] \
        [um [expr {$plate_x + $plate_strap}]] [um [expr {3 * $rail_w / 4}]]
    sky130::via2_draw
}
rect metal2 $nx0 0 $px1 $rail_w

# CR: bottom plates joined between the columns and taken down as rf,
# top plates joined above on m4 and taken to both sources as mid
set unit_w [expr {($rx1 - $rx0 - ($cr_units - 1) * $cap_end_spacing) / $cr_units}]
set gap_x0 [expr {$rx0 + $unit_w}]
set gap_x1 [expr {$gap_x0 + $cap_end_spacing}]
rect metal3 $gap_x0 0 $gap_x1 $ry1
for {set c 0} {$c < $cr_units} {incr c} {
    set x [expr {$rx0 + $cap_surround + $cr_unit / 2 + $c * ($unit_w + $cap_end_spacing)}]
    rect metal4 [expr {$x - $plate_strap / 2}] [expr {$ry1 - $plate_strap / 2}] \
        [expr {$x + $plate_strap / 2}] [expr {$cr_strap_y + $plate_strap}]
}
rect metal4 $mid_left_x $cr_strap_y $mid_right_x [expr {$cr_strap_y + $plate_strap}]
set y [expr {$cr_strap_y + $plate_strap / 2}]
foreach {x source_y} [list $mid_left_x $m2_source_y $mid_right_x $m1_source_y] {
    stack $x $y 2 4
    rect metal2 [expr {$x - $strap / 2}] $source_y [expr {$x + $strap / 2}] $y
}

# Join the array ring to both section rings on vss
set sn_y [dict get $res_array(sections_n) cy]
foreach {ring_x section_x} [list $ring_left $sn_ring_left $ring_right $sp_ring_right] {
    rect metal1 [expr {$ring_x - $strap / 2}] $sn_y [expr {$ring_x + $strap / 2}] [expr {$ay0 + $clearance}]
    rect metal1 $ring_x [expr {$sn_y - $strap / 2}] $section_x [expr {$sn_y + $strap / 2}]
}

# Pins
pin rf metal3 [expr {($gap_x0 + $gap_x1) / 2}] [expr {$rail_w / 2}]
pin grf metal2 $m2_cx [expr {$rail_w / 2}]
pin gate_p metal2 {*}$gate_p_pin
pin gate_n metal2 {*}$gate_n_pin
pin mid metal2 $mid_right_x [expr {($m1_source_y + $y) / 2}]
pin vbat metal2 [lindex $dnw_ring 0] $m2_drain_y
pin vbias metal1 [column_x main $vbias_k] [expr {$gate_route_y + $clearance / 2}]
pin vss metal1 $ring_left [expr {$ay0 + $clearance}]

# Write the GDS before the DRC run, which leaves Magic on its DRC output
# style, where the resistor implant is not drawn
select top cell
cif ostyle gdsii
gds write $out/rectifier_core.gds
puts "layout: wrote $out/rectifier_core.gds, core [snap_um [expr {$ax1 - $ax0}]] x [snap_um $ay1] um"
puts "layout: deep n-well [snap_um $well_gap] um from the collector ring, CR of $cr_units x $cr_units units of [snap_um $cr_unit] um"
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC errors $errors"
if {$errors > 0} {
    foreach {message boxes} [drc listall why] {
        puts "layout: [llength $boxes] x $message"
    }
    exit 1
}
quit -noprompt
