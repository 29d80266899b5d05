# ptat_stage layout

# Device sizes
set pair_w 15
set pair_l 13
set pair_nf 6
set tail_w 2
set tail_l 20
set tail_nf 6
set cascode_w 2
set cascode_l 2
set cascode_nf 6
set kick_w 1
set kick_l 4
set unit_w 4
set unit_l 25
set mim_side 36.5

# Mirror rows, bottom up, D for a diode unit under M11 and O for an output unit under M12
# The short middle row is set half a pitch in, so its centre unit sits on the common centroid.
set mirror_rows {{O D D O D D} {D O D O D} {D D O D D O}}
set row_count [llength $mirror_rows]
set row_units 6

# Placement, which follows the sizes
set unit_pitch [expr {$unit_l + 1.18}]
set row_pitch [expr {$unit_w + 8}]
set row_base 6
set row_right [expr {($row_units + 1) * $unit_pitch + $unit_l + 0.68}]
set block_top [expr {$row_base + ($row_count - 1) * $row_pitch + $unit_w + 5.3}]
set pair_width [expr {$pair_nf * ($pair_l + 0.38) + 1.54}]
set pair_y [expr {$block_top + 6.7}]
set pair_top [expr {$pair_y + $pair_w + 1.24}]
set tail_y [expr {$pair_top + 10.76}]
set cascode_x [expr {$tail_nf * ($tail_l + 0.38) + 4.54}]
set cascode_right [expr {$cascode_x + $cascode_nf * ($cascode_l + 0.38) + 1.54}]
set pair_x [expr {($cascode_right - $pair_width) / 2.0}]
set kick_x [expr {$cascode_right + 3}]
set kick_right [expr {$kick_x + $kick_l + 0.38 + 1.54}]
set mirror_spine -3
set vss_spine -5.5
set vout_spine [expr {$row_right + 3.52}]
set common_spine [expr {$pair_x + $pair_width + 2.2}]
set mim_x [expr {$vout_spine + 5.9}]
set mim_centre [expr {($mim_side + 1.2) / 2.0}]

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a contact with both metals around it
proc via {cut lower upper x y {size 0.3} {margin 0.1}} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $margin}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }

# Tap strip with its own metal1
proc tap {kind x0 y0 x1 y1} {
    rect $kind $x0 $y0 $x1 $y1
    rect ${kind}c [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
}

# Column centre of a finger device, from the kit generator's pitch
proc column {x0 length index} {
    return [expr {$x0 + 0.77 + $index * ($length + 0.38)}]
}

drc off
file mkdir build/layout
cellname rename (UNNAMED) ptat_stage_draw

# NMOS mirror rows with a dummy at each end
puts "ptat_stage: mirror rows"
for {set row -1} {$row < $row_count} {incr row} {
    set y [expr {$row_base + $row * $row_pitch}]
    set top [expr {$y + $unit_w}]
    tap ptap 0 [expr {$top + 1.3}] $row_right [expr {$top + 2.3}]
    rect metal1 $vss_spine [expr {$top + 1.3}] 0 [expr {$top + 2.3}]
    rect metal3 [expr {$mirror_spine - 0.5}] [expr {$top + 4.6}] [expr {$row_right - 1}] [expr {$top + 5.3}]
    via3 $mirror_spine [expr {$top + 4.95}]
    if {$row >= 0} {
        rect metal3 0 [expr {$top + 3.0}] [expr {$vout_spine + 0.5}] [expr {$top + 3.7}]
        via3 $vout_spine [expr {$top + 3.35}]
    }
}
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {$row_base + $row * $row_pitch}]
    set top [expr {$y + $unit_w}]
    set kinds [concat X [lindex $mirror_rows $row] X]
    set offset [expr {($row_units + 2 - [llength $kinds]) / 2.0}]
    for {set slot 0} {$slot < [llength $kinds]} {incr slot} {
        set x [expr {($slot + $offset) * $unit_pitch}]
        set kind [lindex $kinds $slot]
        place sg13_hv_nmos xn${row}_$slot $x $y w $unit_w l $unit_l nf 1 topc 0 botc 1 guard 0
        set drain_x [expr {$x + 0.15}]
        set source_x [expr {$x + $unit_l + 0.53}]

        # tie sources to the tap strip above
        rect metal1 [expr {$source_x - 0.15}] [expr {$top + 0.2}] [expr {$source_x + 0.15}] [expr {$top + 1.5}]
        if {$kind eq "X"} {
            rect metal1 [expr {$drain_x - 0.15}] [expr {$top + 0.2}] [expr {$drain_x + 0.15}] [expr {$top + 1.5}]
            rect metal1 $x [expr {$y + 0.045}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            continue
        }

        # take each drain up to its own track
        set track [expr {$kind eq "D" ? $top + 4.95 : $top + 3.35}]
        rect metal2 [expr {$drain_x - 0.1}] [expr {$top + 0.2}] [expr {$drain_x + 0.1}] $track
        via2 $drain_x $track
    }

    # join the gates and drop them to the mirror track below
    set first_x [expr {($offset + 1) * $unit_pitch}]
    set last_x [expr {($offset + [llength $kinds] - 2) * $unit_pitch}]
    rect metal2 [expr {$first_x + 0.45}] [expr {$y - 0.6}] [expr {$last_x + $unit_l + 0.23}] [expr {$y + 0.1}]

    # Drop a quarter unit in, because at mid-unit the drop of the shifted row meets a drain below.
    set drop_x [expr {$first_x + $unit_l / 4.0 + 0.34}]
    set drop_y [expr {$top - $row_pitch + 4.95}]
    rect metal2 [expr {$drop_x - 0.35}] [expr {$drop_y - 0.35}] [expr {$drop_x + 0.35}] [expr {$y + 0.1}]
    via2 $drop_x $drop_y
}

# Input pair, dummy, A, B, B, A, dummy, in a well of its own on common
puts "ptat_stage: input pair"
place sg13_hv_pmos xpair $pair_x $pair_y w $pair_w l $pair_l nf $pair_nf guard 0
set pair_right [expr {$pair_x + $pair_width}]
rect nwell [expr {$pair_x - 3.5}] [expr {$pair_y - 3.0}] [expr {$pair_right + 3.5}] [expr {$pair_top + 2.96}]
tap ntap [expr {$pair_x - 2.5}] [expr {$pair_y - 2.3}] $pair_right [expr {$pair_y - 1.3}]
tap ntap [expr {$pair_x - 2.5}] [expr {$pair_top + 1.26}] $pair_right [expr {$pair_top + 2.26}]
set columns {}
for {set index 0} {$index <= $pair_nf} {incr index} {
    lappend columns [column $pair_x $pair_l $index]
}
set mirror_y [expr {$pair_y + 0.62 + $pair_w / 6.0}]
set vout_y [expr {$pair_y + 0.62 + $pair_w / 2.0}]
set common_y [expr {$pair_y + 0.62 + $pair_w * 5.0 / 6.0}]
set kick_drain [column $kick_x $kick_l 1]
rect metal3 [expr {$mirror_spine - 0.5}] [expr {$mirror_y - 0.35}] [expr {$kick_drain + 0.5}] [expr {$mirror_y + 0.35}]
via3 $mirror_spine $mirror_y
rect metal4 [expr {$mirror_spine - 0.5}] [expr {$row_base - $row_pitch + $unit_w + 4.6}] [expr {$mirror_spine + 0.5}] [expr {$mirror_y + 0.35}]
foreach index {0 1 5 6} {
    via2 [lindex $columns $index] $mirror_y
}
rect metal3 [expr {[lindex $columns 3] - 0.35}] [expr {$vout_y - 0.35}] [expr {$vout_spine + 0.5}] [expr {$vout_y + 0.35}]
via2 [lindex $columns 3] $vout_y
via3 $vout_spine $vout_y
rect metal4 [expr {$vout_spine - 0.5}] [expr {$row_base + $unit_w + 3.0}] [expr {$vout_spine + 0.5}] [expr {$vout_y + 0.35}]
rect metal3 [expr {$pair_x - 2.8}] [expr {$common_y - 0.35}] [expr {$common_spine + 0.5}] [expr {$common_y + 0.35}]
foreach index {2 4} {
    via2 [lindex $columns $index] $common_y
}

# tie the well taps to common
set tie_x [expr {$pair_x - 2.2}]
rect metal2 [expr {$tie_x - 0.3}] [expr {$pair_y - 2.3}] [expr {$tie_x + 0.3}] [expr {$pair_top + 2.26}]
via via1 metal1 metal2 $tie_x [expr {$pair_y - 1.8}]
via via1 metal1 metal2 $tie_x [expr {$pair_top + 1.76}]
via2 $tie_x $common_y

# vin on the outer fingers from the top, fb on the inner ones from the bottom
set vin_y [expr {$pair_top + 4.0}]
set fb_y [expr {$pair_y - 4.25}]
foreach index {1 4} {
    set x [expr {([lindex $columns $index] + [lindex $columns [expr {$index + 1}]]) / 2.0}]
    rect metal2 [expr {$x - 0.3}] [expr {$pair_top - 0.5}] [expr {$x + 0.3}] [expr {$vin_y + 0.35}]
    via2 $x $vin_y
}
rect metal3 [expr {$pair_x - 1}] [expr {$vin_y - 0.35}] [expr {$pair_right + 0.5}] [expr {$vin_y + 0.35}]
foreach index {2 3} {
    set x [expr {([lindex $columns $index] + [lindex $columns [expr {$index + 1}]]) / 2.0}]
    rect metal2 [expr {$x - 0.3}] [expr {$fb_y - 0.35}] [expr {$x + 0.3}] [expr {$pair_y + 0.5}]
    via2 $x $fb_y
}
rect metal3 [expr {$pair_x - 1}] [expr {$fb_y - 0.35}] [expr {$pair_right + 0.5}] [expr {$fb_y + 0.35}]

# short the dummy gates to their outer columns
set first [lindex $columns 0]
set last [lindex $columns end]
rect metal2 [expr {$first - 0.1}] [expr {$pair_y + 0.255}] [expr {$first + 0.8}] [expr {$pair_y + 0.9}]
rect metal2 [expr {$last - 0.8}] [expr {$pair_y + 0.255}] [expr {$last + 0.1}] [expr {$pair_y + 0.9}]

# Tail MT1, cascode MT2 and precharge MK in the vdd well
puts "ptat_stage: tail, cascode and precharge"
place sg13_hv_pmos xtail 0 $tail_y w $tail_w l $tail_l nf $tail_nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0
place sg13_hv_pmos xcascode $cascode_x $tail_y w $cascode_w l $cascode_l nf $cascode_nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0
place sg13_hv_pmos xkick $kick_x $tail_y w $kick_w l $kick_l nf 1 topc 1 botc 0 viagate 0 guard 0
rect nwell -1 [expr {$tail_y - 2.5}] [expr {$kick_right + 1}] [expr {$tail_y + $tail_w + 1.24}]
tap ntap 0 [expr {$tail_y - 1.8}] $kick_right [expr {$tail_y - 0.8}]
set tail_track [expr {$tail_y - 2.95}]
set common_track [expr {$tail_y - 4.55}]
rect metal3 0.4 [expr {$tail_track - 0.35}] [expr {$cascode_right - 0.4}] [expr {$tail_track + 0.35}]
rect metal3 [expr {$common_spine - 0.5}] [expr {$common_track - 0.35}] [expr {$cascode_right - 0.4}] [expr {$common_track + 0.35}]

# sources of MT1 down to the vdd tap, drains to the tail track
for {set index 0} {$index <= $tail_nf} {incr index} {
    set x [column 0 $tail_l $index]
    if {$index % 2} {
        rect metal1 [expr {$x - 0.15}] [expr {$tail_y - 1.0}] [expr {$x + 0.15}] [expr {$tail_y + 0.8}]
    } else {
        rect metal2 [expr {$x - 0.1}] $tail_track [expr {$x + 0.1}] [expr {$tail_y + 0.8}]
        via2 $x $tail_track
    }
}

# MT2 sources to the tail track, drains to the common track
for {set index 0} {$index <= $cascode_nf} {incr index} {
    set x [column $cascode_x $cascode_l $index]
    set track [expr {$index % 2 ? $tail_track : $common_track}]
    rect metal2 [expr {$x - 0.1}] $track [expr {$x + 0.1}] [expr {$tail_y + 0.8}]
    via2 $x $track
}
rect metal4 [expr {$common_spine - 0.5}] [expr {$common_y - 0.35}] [expr {$common_spine + 0.5}] [expr {$common_track + 0.35}]
via3 $common_spine $common_track
via3 $common_spine $common_y

# MK source to the vdd tap, drain down to the mirror track of the pair
set kick_source [column $kick_x $kick_l 0]
rect metal1 [expr {$kick_source - 0.15}] [expr {$tail_y - 1.0}] [expr {$kick_source + 0.15}] [expr {$tail_y + 0.8}]
rect metal2 [expr {$kick_drain - 0.1}] $tail_track [expr {$kick_drain + 0.1}] [expr {$tail_y + 0.8}]
via2 $kick_drain $tail_track
rect metal3 [expr {$kick_drain - 0.4}] $common_track [expr {$kick_drain + 0.4}] $tail_track
via3 $kick_drain $common_track
rect metal4 [expr {$kick_drain - 0.5}] [expr {$mirror_y - 0.35}] [expr {$kick_drain + 0.5}] [expr {$common_track + 0.35}]
via3 $kick_drain $mirror_y

# Output capacitor, top plate on vout, bottom plate on vss
puts "ptat_stage: output capacitor"
place cap_cmim xcap $mim_x 0 w $mim_side l $mim_side wmax 40 lmax 40
rect metal6 [expr {$vout_spine - 1.5}] [expr {$mim_centre - 1.0}] [expr {$mim_x + 2.0}] [expr {$mim_centre + 1.0}]
rect metal5 [expr {$vout_spine - 1.5}] [expr {$mim_centre - 1.5}] [expr {$vout_spine + 2.0}] [expr {$mim_centre + 1.5}]
via via5 metal5 metal6 [expr {$vout_spine + 1.2}] $mim_centre 1.0 0.5
via via4 metal4 metal5 $vout_spine $mim_centre 0.4 0.1
rect metal5 [expr {$mim_x + 2}] -3 [expr {$mim_x + 6}] 0.6
rect metal4 [expr {$vss_spine - 0.5}] -3 [expr {$mim_x + 6}] -2
rect metal1 [expr {$vss_spine - 0.5}] -3 [expr {$vss_spine + 0.5}] [expr {$block_top - 3.0}]
via via4 metal4 metal5 [expr {$mim_x + 4}] -2.5 0.4 0.05

# step the vss spine up from metal4 to metal1
via via3 metal3 metal4 [expr {$vss_spine}] -2.5 0.3 0.1
rect metal3 [expr {$vss_spine - 0.4}] -2.9 [expr {$vss_spine + 0.4}] -1.0
via via2 metal2 metal3 [expr {$vss_spine}] -1.4 0.3 0.1
rect metal2 [expr {$vss_spine - 0.4}] -1.8 [expr {$vss_spine + 0.4}] 0.4
via via1 metal1 metal2 [expr {$vss_spine}] 0.0 0.3 0.1

# Flatten, label the ports and write the GDS
flatten -nolabels ptat_stage
load ptat_stage
cellname delete ptat_stage_draw
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label vdd metal1 10 [expr {$tail_y - 1.3}]
port_label vss metal1 $vss_spine 20
port_label pbias metal1 10 [expr {$tail_y + $tail_w + 0.84}]
port_label pcas metal1 [expr {$cascode_x + 5}] [expr {$tail_y + $cascode_w + 0.84}]
port_label kick metal1 [expr {$kick_x + 3}] [expr {$tail_y + $kick_w + 0.84}]
port_label vin metal3 [expr {$pair_x + 2}] $vin_y
port_label fb metal3 [expr {$pair_x + 2}] $fb_y
port_label vout metal4 $vout_spine 50
gds write build/layout/ptat_stage.gds
puts "ptat_stage: wrote build/layout/ptat_stage.gds"
quit -noprompt
