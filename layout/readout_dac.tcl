drc off
snap internal
units microns
cellname rename (UNNAMED) readout_dac
load readout_dac -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a via centred on x y; pads of both metals end 0.05 past the cut on the
# left and right (the endcap rule) unless the wires there already do
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {type x y {size 0.2} {pads 1}} {
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint $type
    if {$pads && [info exists ::via_metals($type)]} {
        foreach metal $::via_metals($type) {
            rect $metal [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# unit array: 8 x 8 units inside a ring of dummies, 10 x 10 sites
set pitch_x 6.2
set pitch_y 4.0
set plate 1.6

# bit of each unit, top row first, column 0 on the left (h is the half-LSB unit).
# Point-symmetric about the centre. The units next to the dummy ring couple a
# little less to the top plate, so each bit has half as many unit sides on the
# ring as it has units (a corner counts twice).
set table {
    {5 4 3 5 5 2 4 5}
    {4 5 4 5 3 4 5 4}
    {5 5 3 5 5 2 5 5}
    {1 4 5 0 5 5 4 3}
    {3 4 5 5 h 5 4 1}
    {5 5 2 5 5 3 5 5}
    {4 5 4 3 5 4 5 4}
    {5 4 2 5 5 3 4 5}
}

proc site_x {i} { return [expr {$i * $::pitch_x}] }
proc site_y {j} { return [expr {$j * $::pitch_y}] }

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_0_0 w 2.0 l 2.0 doports 0
set unit [instance list celldef unit_0_0]
delete

set units {}
for {set i 0} {$i < 10} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        set x [site_x $i]
        set y [site_y $j]
        box values [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x - $plate}] [expr {$y - $plate}]
        getcell $unit
        identify unit_${i}_${j}
    }
}
select clear

# bus order below the array, top first
set buses {5 4 3 2 1 0 h}
proc bus_y {bit} {
    set k [lsearch $::buses $bit]
    return [expr {-2.6 - 0.6 * $k}]
}

# bottom plates: a metal5 tab from each unit into the channel on its right,
# all tabs as long as the widest channel needs so that every unit is alike,
# one metal4 wire a bit in that channel, down to the metal3 buses.
# Nothing of the top plate is drawn over a channel, and metal5 on vss covers
# the channel between the tabs: unshielded, the wires added 0.003 fF/um of
# top-plate coupling, which made the short-wired low bits 1.5 % heavier.
foreach bit $buses { set span($bit) {} }
for {set a 0} {$a < 8} {incr a} {
    set i [expr {$a + 1}]
    set x [site_x $i]
    set slots {}
    set top_row [dict create]
    for {set b 7} {$b >= 0} {incr b -1} {
        set bit [lindex $table [expr {7 - $b}] $a]
        if {[lsearch $slots $bit] < 0} {
            lappend slots $bit
            dict set top_row $bit [site_y [expr {$b + 1}]]
        }
    }
    for {set b 0} {$b < 8} {incr b} {
        set bit [lindex $table [expr {7 - $b}] $a]
        set y [site_y [expr {$b + 1}]]
        set wire_x [expr {$x + $plate + 0.82 + 0.42 * [lsearch $slots $bit]}]
        rect metal5 [expr {$x + $plate - 0.1}] [expr {$y - 0.25}] [expr {$x + $plate + 0.82 + 0.42 * 3 + 0.15}] [expr {$y + 0.25}]
        via via4 $wire_x $y 0.2 0
    }
    set k 0
    foreach bit $slots {
        set wire_x [expr {$x + $plate + 0.82 + 0.42 * $k}]
        rect metal4 [expr {$wire_x - 0.1}] [expr {[bus_y $bit] - 0.15}] [expr {$wire_x + 0.1}] [expr {[dict get $top_row $bit] + 0.15}]
        via via3 $wire_x [bus_y $bit] 0.2 0
        lappend span($bit) $wire_x
        incr k
    }
}

# channel shield, tied to the ring at both ends by its own metal4 wire
for {set a 0} {$a < 8} {incr a} {
    set x [site_x [expr {$a + 1}]]
    set shield_x [expr {$x + $plate + 0.4}]
    rect metal4 [expr {$shield_x - 0.1}] -0.15 [expr {$shield_x + 0.1}] [expr {[site_y 9] + 0.15}]
    for {set j 0} {$j < 9} {incr j} {
        set low [expr {$j == 0 ? [site_y 0] : [site_y $j] + 0.49}]
        set high [expr {$j == 8 ? [site_y 9] : [site_y [expr {$j + 1}]] - 0.49}]
        rect metal5 [expr {$x + $plate + 0.24}] $low [expr {$x + $pitch_x - $plate - 0.24}] $high
        via via4 $shield_x [expr {($low + $high) / 2.0}] 0.2 0
    }
}

# dummy ring: both plates on vss, so the units see the same neighbours at the edge
set last [site_x 9]
set top_y [site_y 9]
for {set i 0} {$i < 9} {incr i} {
    foreach j {0 9} {
        set y [site_y $j]
        rect metal5 [expr {[site_x $i] + 1.0}] [expr {$y - 0.5}] [expr {[site_x [expr {$i + 1}]] - 1.0}] [expr {$y + 0.5}]
    }
}
for {set j 0} {$j < 9} {incr j} {
    foreach i {0 9} {
        set x [site_x $i]
        rect metal5 [expr {$x - 0.5}] [expr {[site_y $j] + 1.0}] [expr {$x + 0.5}] [expr {[site_y [expr {$j + 1}]] - 1.0}]
    }
}
rect metal6 -0.82 -0.82 [expr {$last + 0.82}] 0.82
rect metal6 -0.82 [expr {$top_y - 0.82}] [expr {$last + 0.82}] [expr {$top_y + 0.82}]
rect metal6 -0.82 -0.82 0.82 [expr {$top_y + 0.82}]
rect metal6 [expr {$last - 0.82}] -0.82 [expr {$last + 0.82}] [expr {$top_y + 0.82}]
via via5 [expr {$pitch_x / 2.0}] 0 0.62

# top plate: a topmetal1 pad and a topvia2 on each unit, and topmetal2 over
# each column from below the ring up to the bus above it. Every unit then has
# the same top-plate metal around it; a topmetal1 strap along the column
# stopped at the edge rows and left their units 1 % lighter.
set column_top [expr {$top_y + 3.0}]
for {set i 1} {$i < 9} {incr i} {
    set x [site_x $i]
    for {set j 1} {$j < 9} {incr j} {
        set y [site_y $j]
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        via via6 $x $y 1.9
    }
    rect metal7 [expr {$x - 1.0}] [expr {[site_y 0] - $plate}] [expr {$x + 1.0}] [expr {$column_top + 2.0}]
}
rect metal7 [expr {[site_x 1] - 1.0}] $column_top [expr {[site_x 8] + 1.0}] [expr {$column_top + 2.0}]
pin top metal7 [expr {[site_x 1] - 1.0}] $column_top [expr {[site_x 8] + 1.0}] [expr {$column_top + 2.0}]

# bottom-plate drivers
# order of the inverters from the left, with their nmos and pmos widths;
# half_select drives the half-LSB unit from dummy_n, half_invert makes dummy_n
# name, nmos and pmos width of each finger, fingers; the widths settle the
# extracted load of each bottom plate (units and wiring) within 1.9 ns at ss_cold
set drivers {
    {5 2.2 4.4 3}
    {4 2.1 4.2 2}
    {3 1.2 2.4 2}
    {2 1.2 2.4 1}
    {1 0.8 1.6 1}
    {0 0.5 1.0 1}
    {half_select 0.5 1.0 1}
    {half_invert 0.3 0.45 1}
}
set nmos_y -24.0
set pmos_y -14.0
set ntap_y1 -8.6
set ntap_y2 -7.6
set ptap_y1 -29.5
set ptap_y2 -28.5
set rail_y [dict create vrefp -6.75 vrefn -30.2 vcm -30.8]
set between_y -20.4

proc half_height {w} { return [expr {$w / 2.0 < 0.15 ? 0.15 : $w / 2.0}] }

# source and drain of a single-finger device, reached from the outer side
proc terminal {x y direction} {
    set inner [expr {$x - 0.22 * $direction}]
    set outer [expr {$x + 0.22 * $direction}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.11}] [expr {max($inner, $outer)}] [expr {$y + 0.11}]
    via via1 $x $y
}

set slot 0
set first_x [site_x 1]
set last_x $first_x
foreach driver $drivers {
    lassign $driver name wn wp fingers
    set x [expr {[site_x 1] + $pitch_x * $slot}]
    set last_x $x
    incr slot

    set x0 $x
    for {set f 0} {$f < $fingers} {incr f} {
    set x [expr {$x0 + 1.8 * $f}]
        box values $x $nmos_y $x $nmos_y
        magic::gencell sg13g2::sg13_lv_nmos n_${name}_$f w $wn l 0.13 nf 1 m 1 doports 0 viasrc 0 viadrn 0 viagate 0
        select cell n_${name}_$f
        move to [expr {$x - [lindex [box size] 0] / 2.0}] [expr {$nmos_y - [lindex [box size] 1] / 2.0}]
        box values $x $pmos_y $x $pmos_y
        magic::gencell sg13g2::sg13_lv_pmos p_${name}_$f w $wp l 0.13 nf 1 m 1 doports 0 viasrc 0 viadrn 0 viagate 0
        select cell p_${name}_$f
        move to [expr {$x - [lindex [box size] 0] / 2.0}] [expr {$pmos_y - [lindex [box size] 1] / 2.0}]
        select clear

        # gates joined between the rows
        set gate_low [expr {$nmos_y + [half_height $wn] + 0.14}]
        set gate_high [expr {$pmos_y - [half_height $wp] - 0.14}]
        rect metal1 [expr {$x - 0.13}] $gate_low [expr {$x + 0.13}] $gate_high

        # drains on the right, sources on the left
        set drain_x [expr {$x + 0.34}]
        set source_x [expr {$x - 0.34}]
        terminal $drain_x $nmos_y 1
        terminal $drain_x $pmos_y 1
        terminal $source_x $nmos_y -1
        terminal $source_x $pmos_y -1
        set nvia_y $nmos_y
        set pvia_y $pmos_y

        # the unused gate contacts, grown to the least metal1 area
        set low [expr {$nmos_y - [half_height $wn] - 0.14}]
        rect metal1 [expr {$x - 0.13}] [expr {$low - 0.36}] [expr {$x + 0.13}] $low
        set high [expr {$pmos_y + [half_height $wp] + 0.14}]
        rect metal1 [expr {$x - 0.13}] $high [expr {$x + 0.13}] [expr {$high + 0.36}]

        if {$f > 0} {
            rect metal2 [expr {$drain_x - 0.1}] [expr {$nvia_y - 0.1}] [expr {$drain_x + 0.1}] [expr {$pvia_y + 0.1}]
            set ry [dict get $rail_y vrefn]
            rect metal2 [expr {$source_x - 0.1}] [expr {$ry - 0.15}] [expr {$source_x + 0.1}] [expr {$nvia_y + 0.1}]
            via via2 $source_x $ry
            set ry [dict get $rail_y vrefp]
            rect metal2 [expr {$source_x - 0.1}] [expr {$pvia_y - 0.1}] [expr {$source_x + 0.1}] [expr {$ry + 0.15}]
            via via2 $source_x $ry
        }
    }

    # fingers side by side: gates and drains joined between the rows
    if {$fingers > 1} {
        rect metal1 [expr {$x0 - 0.13}] [expr {$between_y - 0.13}] [expr {$x + 0.13}] [expr {$between_y + 0.13}]
        rect metal2 [expr {$x0 + 0.24}] [expr {$between_y + 0.7}] [expr {$drain_x + 0.1}] [expr {$between_y + 0.9}]
    }
    set x $x0
    set drain_x [expr {$x + 0.34}]
    set source_x [expr {$x - 0.34}]

    switch $name {
        half_invert {
            set nsource vss
            set psource vdd
            pin dummy metal1 [expr {$x - 0.13}] [expr {$between_y + 0.5}] [expr {$x + 0.13}] [expr {$between_y + 0.76}]
        }
        half_select {
            set nsource vcm
            set psource vrefp
            set bit h
        }
        default {
            set nsource vrefn
            set psource vrefp
            set bit $name
            pin dac$name metal1 [expr {$x - 0.13}] [expr {$between_y - 0.13}] [expr {$x + 0.13}] [expr {$between_y + 0.13}]
        }
    }

    # output up to its bus, or for half_invert across to the gate of half_select
    if {$name eq "half_invert"} {
        rect metal2 [expr {$drain_x - 0.1}] [expr {$nvia_y - 0.1}] [expr {$drain_x + 0.1}] [expr {$pvia_y + 0.1}]
        set select_x [expr {$x - $pitch_x}]
        via via2 $drain_x $between_y
        rect metal3 [expr {$select_x - 0.8}] [expr {$between_y - 0.15}] [expr {$drain_x + 0.15}] [expr {$between_y + 0.15}]
        rect metal1 [expr {$select_x - 0.9}] [expr {$between_y - 0.13}] [expr {$select_x + 0.13}] [expr {$between_y + 0.13}]
        via via1 [expr {$select_x - 0.7}] $between_y
        via via2 [expr {$select_x - 0.7}] $between_y
        rect metal2 [expr {$select_x - 0.9}] [expr {$between_y - 0.2}] [expr {$select_x - 0.5}] [expr {$between_y + 0.2}]
    } else {
        rect metal2 [expr {$drain_x - 0.1}] [expr {$nvia_y - 0.1}] [expr {$drain_x + 0.1}] [expr {[bus_y $bit] + 0.15}]
        via via2 $drain_x [bus_y $bit]
        lappend span($bit) $drain_x
    }

    # sources to their rails
    if {$nsource eq "vss"} {
        rect metal2 [expr {$source_x - 0.1}] [expr {$ptap_y1 + 0.3}] [expr {$source_x + 0.1}] [expr {$nvia_y + 0.1}]
        via via1 $source_x [expr {$ptap_y1 + 0.5}]
    } else {
        set ry [dict get $rail_y $nsource]
        rect metal2 [expr {$source_x - 0.1}] [expr {$ry - 0.15}] [expr {$source_x + 0.1}] [expr {$nvia_y + 0.1}]
        via via2 $source_x $ry
    }
    if {$psource eq "vdd"} {
        rect metal2 [expr {$source_x - 0.1}] [expr {$pvia_y - 0.1}] [expr {$source_x + 0.1}] [expr {$ntap_y1 + 0.7}]
        via via1 $source_x [expr {$ntap_y1 + 0.5}]
    } else {
        set ry [dict get $rail_y $psource]
        rect metal2 [expr {$source_x - 0.1}] [expr {$pvia_y - 0.1}] [expr {$source_x + 0.1}] [expr {$ry + 0.15}]
        via via2 $source_x $ry
    }
}

# buses
foreach bit $buses {
    set xs [lsort -real $span($bit)]
    set y [bus_y $bit]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# rails
set rail_left [expr {$first_x - 0.6}]
set rail_right [expr {$last_x + 0.6}]
dict for {net y} $rail_y {
    rect metal3 $rail_left [expr {$y - 0.15}] $rail_right [expr {$y + 0.15}]
    pin $net metal3 $rail_left [expr {$y - 0.15}] [expr {$rail_left + 0.3}] [expr {$y + 0.15}]
}

# nwell with its tap on vdd, substrate tap on vss
rect nwell [expr {$first_x - 1.5}] -18.9 [expr {$last_x + 1.5}] -7.2
rect nsd [expr {$first_x - 1.0}] $ntap_y1 [expr {$last_x + 1.0}] $ntap_y2
rect nsc [expr {$first_x - 0.8}] [expr {$ntap_y1 + 0.2}] [expr {$last_x + 0.8}] [expr {$ntap_y2 - 0.2}]
rect metal1 [expr {$first_x - 0.8}] [expr {$ntap_y1 + 0.2}] [expr {$last_x + 0.8}] [expr {$ntap_y2 - 0.2}]
pin vdd metal1 [expr {$first_x - 0.8}] [expr {$ntap_y1 + 0.2}] [expr {$first_x - 0.5}] [expr {$ntap_y2 - 0.2}]
rect psd -1.6 $ptap_y1 [expr {$last_x + 1.0}] $ptap_y2
rect psc -1.4 [expr {$ptap_y1 + 0.2}] [expr {$last_x + 0.8}] [expr {$ptap_y2 - 0.2}]
rect metal1 -1.4 [expr {$ptap_y1 + 0.2}] [expr {$last_x + 0.8}] [expr {$ptap_y2 - 0.2}]
pin vss metal1 -1.4 [expr {$ptap_y1 + 0.2}] -1.1 [expr {$ptap_y2 - 0.2}]

# vss up to the dummy ring
rect metal2 -1.1 [expr {$ptap_y1 + 0.2}] -0.9 -0.8
via via1 -1.0 [expr {$ptap_y1 + 0.5}]
via via2 -1.0 -1.0
via via3 -1.0 -1.0
via via4 -1.0 -1.0
rect metal3 -1.2 -1.2 -0.8 -0.8
rect metal4 -1.2 -1.2 -0.8 -0.8

select top cell
file mkdir build/layout
cellname filepath readout_dac build/layout
gds write build/layout/readout_dac.gds
quit -noprompt
