# ptat_trim_stage layout

# device sizes (um)
set finger_w 0.5
set mirror_l 25
set switch_l 2
set half_diode_w 0.56
set half_output_w 0.625
set tail_w 2
set tail_l 20
set cascode_l 2
set tail_fingers 6
set kick_w 1
set kick_l 4
set pair_w 15
set pair_l 13
set inverter_l 0.5
set inverter_pw 1
set inverter_nw 0.5
set row_fingers 20

# wiring pitches (um)
set track_w 0.3
set track_pitch 0.7
set bus_w 0.4
set bus_pitch 1.0
set row_gap 0.6
set tap_period 24

set cell ptat_trim_stage
set out build/layout/$cell.gds

proc g {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# give every net a bus left of the rows
set nets {vss vdd dvdd pbias pcas kick vin fb vout mirror tail common
    sdf sd4 sd3 sd2 sd1 sd0 sdh sof so4 so3 so2 so1 so0 soh
    trim4 trim3 trim2 trim1 trim0 half trimb4 trimb3 trimb2 trimb1 trimb0 halfb}
set ports {vdd vss dvdd pbias pcas vin vout fb trim4 trim3 trim2 trim1 trim0 half kick}
set index 0
foreach net $nets {
    set bus_x($net) [expr {1.0 + $index * $bus_pitch}]
    set bus_lo($net) 1e9
    set bus_hi($net) -1e9
    incr index
}
set row_x [expr {$bus_x(halfb) + 4.0}]

load ${cell}_work -quiet
set instances 0
set row_y 0.0
set tap_rows {}
set last_tap -1e9
set right_edge 0.0

# The offsets below follow the kit generator's hv devices, which it does not report.
# A contact column is 0.38 um wide, the first one is centred 0.15 um in, and the gate strap
# lies 0.22 um above the diffusion. Check them again after a kit update.
proc pitch {l} { return [expr {$l + 0.38}] }
proc device_width {kind l nf} {
    set well [expr {$kind eq "pmos" ? 0.62 : 0.0}]
    return [expr {$nf * [pitch $l] + 0.3 + 2 * $well}]
}
proc row_width {devices gap} {
    set width 0.0
    foreach device $devices {
        lassign $device kind w l nf
        set width [expr {$width + [device_width $kind $l $nf] + $gap}]
    }
    return [expr {$width - $gap}]
}

# join one terminal to its track with an M2 drop
proc drop {x top net} {
    global track_y track_hi
    set y $track_y($net)
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    if {$x > $track_hi($net)} { set track_hi($net) $x }
}

# place one row of devices above its own tracks
# each device is {kind w l nf drain source gate}, bulk is the n-well net of a PMOS row
proc row {devices {center ""} {bulk ""}} {
    global row_y row_x row_gap track_w track_pitch track_y track_hi bus_x bus_lo bus_hi
    global instances right_edge min_tracks
    set kind [lindex $devices 0 0]
    set gap [expr {$kind eq "pmos" ? 0.0 : $row_gap}]
    set well [expr {$kind eq "pmos" ? 0.62 : 0.0}]
    set offset [expr {$kind eq "pmos" ? 1.9 : 0.25}]

    # collect the nets of the row
    set row_nets {}
    foreach device $devices {
        foreach net [lrange $device 4 6] {
            if {[lsearch -exact $row_nets $net] < 0} { lappend row_nets $net }
        }
    }
    if {$bulk ne "" && [lsearch -exact $row_nets $bulk] < 0} { lappend row_nets $bulk }
    set count [expr {max([llength $row_nets], $min_tracks)}]
    set origin_y [expr {$row_y + $offset + 0.3 + ($count - 1) * $track_pitch}]
    set index 0
    foreach net $row_nets {
        set track_y($net) [expr {$origin_y - $offset - 0.3 - $index * $track_pitch}]
        set track_hi($net) -1e9
        incr index
    }

    # place the devices, centred on the array axis when asked
    set width [row_width $devices $gap]
    set x [expr {$center eq "" ? $row_x : $center - $width / 2.0}]
    set start $x
    set height 0.0
    foreach device $devices {
        lassign $device kind w l nf drain source gate
        incr instances
        box [g $x] [g $origin_y] [g $x] [g $origin_y]
        magic::gencell sg13g2::sg13_hv_$kind dev$instances w $w l $l nf $nf guard 0 \
            topc 1 botc 0 viagate 0 conn_gates 1 doports 0
        set stub_y [expr {$origin_y + $well + 0.18 + $w / 2.0}]
        set gate_y [expr {$origin_y + $well + 0.18 + $w + 0.22}]
        for {set column 0} {$column <= $nf} {incr column} {
            set stub_x [expr {$x + $well + 0.15 + $column * [pitch $l]}]
            drop $stub_x $stub_y [expr {$column % 2 == 0 ? $drain : $source}]
        }
        set gate_x [expr {$x + $well + 0.15 + [pitch $l] / 2.0}]
        rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.11}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.11}]
        rect via1 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
        drop $gate_x [expr {$gate_y + 0.15}] $gate
        set x [expr {$x + [device_width $kind $l $nf] + $gap}]
        set height [expr {max($height, $w + 0.55 + 2 * $well)}]
    }
    set end [expr {$x - $gap}]
    if {$end > $right_edge} { set right_edge $end }

    # tie the n-well of a PMOS row to its bulk net
    if {$bulk ne ""} {
        rect nwell [expr {$start - 2.2}] [expr {$origin_y - 1.9}] $end [expr {$origin_y + $height}]
        rect hvnsd [expr {$start - 1.55}] [expr {$origin_y - 1.25}] [expr {$end - 0.65}] [expr {$origin_y - 0.25}]
        rect hvnsc [expr {$start - 1.35}] [expr {$origin_y - 1.05}] [expr {$end - 0.85}] [expr {$origin_y - 0.45}]
        set tie_x [expr {$start - 1.2}]
        rect via1 [expr {$tie_x - 0.1}] [expr {$origin_y - 0.9}] [expr {$tie_x + 0.1}] [expr {$origin_y - 0.7}]
        drop $tie_x [expr {$origin_y - 0.65}] $bulk
    }

    # run each track to its bus
    foreach net $row_nets {
        set y $track_y($net)
        rect m3 [expr {$bus_x($net) - 0.2}] $y [expr {$track_hi($net) + 0.2}] [expr {$y + $track_w}]
        rect via3 [expr {$bus_x($net) - 0.1}] [expr {$y + 0.05}] [expr {$bus_x($net) + 0.1}] [expr {$y + 0.25}]
        if {$y < $bus_lo($net)} { set bus_lo($net) $y }
        if {$y + $track_w > $bus_hi($net)} { set bus_hi($net) [expr {$y + $track_w}] }
    }
    set row_y [expr {$origin_y + $height + $row_gap}]
    tap_if_due
}

# substrate tie rows, painted once the right edge is known
proc tap_row {} {
    global row_y tap_rows last_tap row_gap
    set y [expr {$row_y + 0.4}]
    lappend tap_rows $y
    set last_tap $y
    set row_y [expr {$y + 1.0 + $row_gap}]
}
proc tap_if_due {} {
    global row_y last_tap tap_period auto_taps
    if {$auto_taps && $row_y - $last_tap > $tap_period} { tap_row }
}
set auto_taps 1
set min_tracks 1

# DVDD inverters, three to a row
proc inverse {net} { return [regsub {([0-9]*)$} $net {b\1}] }
set inputs {{trim4 trim3 trim2} {trim1 trim0 half}}
tap_row
foreach group $inputs {
    set devices {}
    foreach input $group { lappend devices [list nmos $inverter_nw $inverter_l 1 [inverse $input] vss $input] }
    row $devices
}
tap_row
foreach group $inputs {
    set devices {}
    foreach input $group { lappend devices [list pmos $inverter_pw $inverter_l 1 [inverse $input] dvdd $input] }
    row $devices "" dvdd
}

# tail with the precharge device, cascode and pair
row [list [list pmos $tail_w $tail_l $tail_fingers tail vdd pbias] [list pmos $kick_w $kick_l 1 mirror vdd kick]] "" vdd
row [list [list pmos $tail_w $cascode_l $tail_fingers common tail pcas]] "" vdd
set dummy [list pmos $pair_w $pair_l 1 common common common]
row [list $dummy [list pmos $pair_w $pair_l 1 mirror common vin] [list pmos $pair_w $pair_l 1 vout common fb] \
    [list pmos $pair_w $pair_l 1 vout common fb] [list pmos $pair_w $pair_l 1 mirror common vin] $dummy] "" common
tap_row

# series switches, one multi-finger device per segment piece
proc switch_device {segment fingers} {
    global switch_l finger_w half_diode_w half_output_w
    set node s[string tolower $segment]
    switch -glob $segment {
        DF - OF { set gate vdd }
        DH { set gate halfb }
        OH { set gate half }
        D? { set gate trim[string index $segment 1] }
        O? { set gate trimb[string index $segment 1] }
    }
    set w [expr {$segment eq "DH" ? $half_diode_w : ($segment eq "OH" ? $half_output_w : $finger_w)}]
    return [list nmos $w $switch_l $fingers $node vss $gate]
}
foreach pieces {{DF 176} {DF 176} {DF 175} {DF 175} {OF 195} {OF 195}} {
    row [list [switch_device {*}$pieces]]
}
row [list [switch_device D4 144] [switch_device O4 80]]
row [list [switch_device D3 72] [switch_device O3 40] [switch_device D2 36] [switch_device O2 20]]
row [list [switch_device D1 18] [switch_device O1 10] [switch_device D0 9] [switch_device O0 5]]
row [list [switch_device DH 4] [switch_device OH 2]]
tap_row

# mirror array, symmetric about its centre row
proc mirror_row {segment fingers center} {
    global mirror_l finger_w half_diode_w half_output_w row_y row_gap moment_y weight
    set node s[string tolower $segment]
    set drain [expr {[string index $segment 0] eq "D" ? "mirror" : "vout"}]
    set w [expr {$segment eq "DH" ? $half_diode_w : ($segment eq "OH" ? $half_output_w : $finger_w)}]
    set dummy [list nmos $w $mirror_l 1 vss vss vss]
    row [list $dummy [list nmos $w $mirror_l $fingers $drain $node mirror] $dummy] $center
    set y [expr {$row_y - $row_gap - ($w + 0.55) / 2.0}]
    if {![info exists weight($segment)]} { set weight($segment) 0; set moment_y($segment) 0.0 }
    incr weight($segment) $fingers
    set moment_y($segment) [expr {$moment_y($segment) + $fingers * $y}]
}
set binary {{O0 3} {DH 2} {OH 1} {D1 9} {O1 5} {D2 18} {O2 10} {D3 18} {O3 20} {D3 18}
    {D4 18} {O4 20} {D4 18} {D4 18} {O4 20} {D4 18}}

# fixed rows outside, output rows spread among the diode rows
set fixed {}
set diode_rows 0
set output_rows 0
for {set index 0} {$index < 28} {incr index} {
    if {int(($index + 1) * 10 / 28) > int($index * 10 / 28)} {
        lappend fixed [list OF [expr {$row_fingers - $output_rows % 2}]]
        incr output_rows
    } else {
        lappend fixed [list DF [expr {$row_fingers - $diode_rows % 2}]]
        incr diode_rows
    }
}
set upper [concat $binary $fixed]
set lower [lreplace $upper 0 0 {O0 2}]
set widest [list nmos $finger_w $mirror_l $row_fingers]
set end [list nmos $finger_w $mirror_l 1]
set array_width [row_width [list $end $widest $end] $row_gap]
set center [expr {$row_x + $array_width / 2.0}]

# keep the tie rows symmetric too, one every four rows from the centre
# Every array row gets the output rows' four tracks, so that the pitch is the same on both sides.
set auto_taps 0
set min_tracks 4
for {set index [expr {[llength $lower] - 1}]} {$index >= 0} {incr index -1} {
    mirror_row {*}[lindex $lower $index] $center
    if {$index % 4 == 0} { tap_row }
}
mirror_row D0 9 $center
set middle [expr {$moment_y(D0) / 9.0}]
set index 0
foreach pieces $upper {
    if {$index % 4 == 0} { tap_row }
    mirror_row {*}$pieces $center
    incr index
}
tap_row

# report how far each segment centroid lies from the centre row
foreach segment [lsort [array names weight]] {
    set offset [expr {$moment_y($segment) / $weight($segment) - $middle}]
    puts [format "ptat_trim_stage: %s %d fingers, centroid %+.3f um from the centre row" $segment $weight($segment) $offset]
}

# paint the tie rows and join them to vss
foreach y $tap_rows {
    rect hvpsd [expr {$row_x - 0.5}] $y [expr {$right_edge + 0.5}] [expr {$y + 1.0}]
    rect hvpsc [expr {$row_x - 0.3}] [expr {$y + 0.2}] [expr {$right_edge + 0.3}] [expr {$y + 0.8}]
    rect m1 [expr {$bus_x(vss) - 0.2}] [expr {$y + 0.2}] [expr {$row_x}] [expr {$y + 0.8}]
    set x $bus_x(vss)
    rect via1 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    rect m2 [expr {$x - 0.15}] [expr {$y + 0.25}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.25}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    rect via3 [expr {$x - 0.1}] [expr {$y + 0.4}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    if {$y < $bus_lo(vss)} { set bus_lo(vss) $y }
    if {$y + 1.0 > $bus_hi(vss)} { set bus_hi(vss) [expr {$y + 1.0}] }
}

# paint the buses and label the ports
foreach net $nets {
    set x $bus_x($net)
    rect m4 [expr {$x - $bus_w / 2}] [expr {$bus_lo($net) - 0.2}] [expr {$x + $bus_w / 2}] [expr {$bus_hi($net) + 0.2}]
    if {[lsearch -exact $ports $net] >= 0} {
        box [g [expr {$x - 0.1}]] [g $bus_lo($net)] [g [expr {$x + 0.1}]] [g [expr {$bus_lo($net) + 0.2}]]
        label $net c metal4
    }
}

# flatten and write the GDS
puts "ptat_trim_stage: $instances devices placed, [llength $tap_rows] tie rows"
select top cell
flatten $cell
load $cell
file mkdir build/layout
gds write $out
puts "ptat_trim_stage: wrote $out"
quit -noprompt
