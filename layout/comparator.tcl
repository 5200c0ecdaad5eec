drc off
snap internal
units microns
cellname rename (UNNAMED) comparator
load comparator -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a via centred on x y with pads of both metals
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {type x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $type
    foreach metal $::via_metals($type) {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Every device is a single finger with its gate contact on top. Sources and
# drains go down in metal2 to the channel below their row, gates go up to the
# channel above; each channel holds one metal3 track a net, and a net in more
# than one channel, or a port, runs on its own metal4 spine on the right.

# rows from the bottom: kind, then name, width, length, source, gate, drain.
# Fingers of one device carry its name and a number; d is a dummy on vss.
set rows {
    {pmos
        tap 1 0 vdd vdd vdd
        gap 12.7 0 - - -
        clear 4 0.13 amp_p clear_n amp_n
        tap 1 0 vdd vdd vdd
    }
    {nmos
        tap 1 0 vss vss vss
        d_pair_1 10 0.25 vss vss vss
        m1_1 10 0.25 tail inp drain_p
        m2_1 10 0.25 tail inn drain_n
        m2_2 10 0.25 tail inn drain_n
        m1_2 10 0.25 tail inp drain_p
        m1_3 10 0.25 tail inp drain_p
        m2_3 10 0.25 tail inn drain_n
        m2_4 10 0.25 tail inn drain_n
        m1_4 10 0.25 tail inp drain_p
        d_pair_2 10 0.25 vss vss vss
        equalizer 4 0.13 drain_p clear drain_n
        m3_1 3 0.25 drain_p cascode amp_n
        m4_1 3 0.25 drain_n cascode amp_p
        m4_2 3 0.25 drain_n cascode amp_p
        m3_2 3 0.25 drain_p cascode amp_n
        m3_3 3 0.25 drain_p cascode amp_n
        m4_3 3 0.25 drain_n cascode amp_p
        m4_4 3 0.25 drain_n cascode amp_p
        m3_4 3 0.25 drain_p cascode amp_n
        tap 1 0 vss vss vss
    }
    {nmos
        tap 1 0 vss vss vss
        m5_1 5 1 vss ibias tail
        m5_2 5 1 vss ibias tail
        m5_3 5 1 vss ibias tail
        m5_4 5 1 vss ibias tail
        m6_1 5 1 vss ibias ibias
        m6_2 5 1 vss ibias ibias
        m5_5 5 1 vss ibias tail
        m5_6 5 1 vss ibias tail
        m5_7 5 1 vss ibias tail
        m5_8 5 1 vss ibias tail
        m10 1 1 vss ibias bias_p
        m7 0.2 2 tail cascode cascode
        tap 1 0 vss vss vss
    }
    {nmos
        tap 1 0 vss vss vss
        inverter1 1 0.13 vss autozero az_b
        inverter2 2 0.13 vss az_b az_late
        inverter3 2 0.13 vss az_late az_late_b
        inverter4 2 0.13 vss az_late_b az_last
        clear_inverter 1 0.13 vss clear_n clear
        column_1 4.5 0.35 inn az_late inp
        column_2 4.5 0.35 inn az_late inp
        dummy 4.5 0.35 inp az_late_b inp
        hold_p 1 0.35 inn autozero hold_p
        short 1 0.35 hold_n autozero hold_p
        hold_n 1 0.35 inn autozero hold_n
        tap 1 0 vss vss vss
    }
    {pmos
        tap 1 0 vdd vdd vdd
        m8 1 2 vdd bias_p cascode
        m9 1 2 vdd bias_p bias_p
        inverter1 2 0.13 vdd autozero az_b
        inverter2 4 0.13 vdd az_b az_late
        inverter3 4 0.13 vdd az_late az_late_b
        inverter4 4 0.13 vdd az_late_b az_last
        clear_inverter 2 0.13 vdd clear_n clear
        column_1 4.5 0.13 inn az_late_b inp
        column_2 4.5 0.13 inn az_late_b inp
        column_3 4.5 0.13 inn az_late_b inp
        column_4 4.5 0.13 inn az_late_b inp
        dummy_1 4.5 0.13 inp az_last inp
        dummy_2 4.5 0.13 inp az_last inp
        hold_p 2 0.13 inn az_b hold_p
        short 2 0.13 hold_n az_b hold_p
        hold_n 2 0.13 inn az_b hold_n
        tap 1 0 vdd vdd vdd
    }
    {nmos
        tap 1 0 vss vss vss
        latch_m21 1 0.13 vss set_n set
        latch_m3 4 0.25 l_drain_p reset_n set_n
        d_latch_1 4 0.5 vss vss vss
        latch_m1_1 4 0.5 l_tail hold_p l_drain_p
        latch_m2_1 4 0.5 l_tail hold_n l_drain_n
        latch_tail_1 2 0.13 vss latch l_tail
        latch_tail_2 2 0.13 l_tail latch vss
        latch_m1_2 4 0.5 l_drain_p hold_p l_tail
        latch_m2_2 4 0.5 l_drain_n hold_n l_tail
        d_latch_2 4 0.5 vss vss vss
        latch_m4 4 0.25 reset_n set_n l_drain_n
        latch_m23 1 0.13 reset reset_n vss
        tap 1 0 vss vss vss
    }
    {pmos
        tap 1 0 vdd vdd vdd
        latch_m20 2 0.13 vdd set_n set
        latch_m7 1 0.13 vdd latch set_n
        latch_m5 2 0.25 vdd reset_n set_n
        latch_m9 1 0.13 vdd latch l_drain_p
        latch_m10 1 0.13 l_drain_n latch vdd
        latch_m6 2 0.25 reset_n set_n vdd
        latch_m8 1 0.13 reset_n latch vdd
        latch_m22 2 0.13 reset reset_n vdd
        tap 1 0 vdd vdd vdd
    }
    {nmos
        tap 1 0 vss vss vss
        latch_m25 1 0.13 vss set set_b
        latch_m15 2 0.13 vss decision_n stack_p
        latch_m14 2 0.13 stack_p set_b decision
        latch_m18 2 0.13 decision_n reset_b stack_n
        latch_m19 2 0.13 stack_n decision vss
        latch_m27 1 0.13 reset_b reset vss
        tap 1 0 vss vss vss
    }
    {pmos
        tap 1 0 vdd vdd vdd
        latch_m24 2 0.13 vdd set set_b
        latch_m12 2 0.13 vdd set_b decision
        latch_m13 2 0.13 vdd decision_n decision
        latch_m17 2 0.13 decision_n decision vdd
        latch_m16 2 0.13 decision_n reset_b vdd
        latch_m26 2 0.13 reset_b reset vdd
        tap 1 0 vdd vdd vdd
    }
}

set ports {inp inn autozero latch clear_n ibias decision vdd vss}

# the two loads and below them the storage capacitors lie under the rows
set row_base 0.0
set track_pitch 0.8
set gap 0.5

# sources and drains sit l/2 + 0.19 from the gate centre (0.22 on a 0.2 um finger),
# the diffusion is centred 0.095 below the origin, the gate pad spans 0.075 to 0.365 above it
proc contact_offset {w l} { return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}] }
proc half_width {w l} { return [expr {$l / 2.0 + ($w < 0.3 ? 0.37 : 0.34)}] }

# x of each finger, and the nets of each channel: channel k lies below row k
set channel_count [expr {[llength $rows] + 1}]
for {set k 0} {$k < $channel_count} {incr k} {
    set low($k) {}
    set high($k) {}
}
set right 0.0
set r 0
foreach row $rows {
    set kind [lindex $row 0]
    set x 0.0
    set previous 0.0
    set placed($r) {}
    foreach {name w l s g d} [lrange $row 1 end] {
        if {$name eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        if {$name eq "tap"} {
            set hw 0.5
        } else {
            set hw [half_width $w $l]
        }
        set x [expr {$x + $previous + $hw + $gap}]
        set previous $hw
        lappend placed($r) [list $name $w $l $s $g $d $x]
        foreach net [list $s $d] {
            if {[lsearch $high($r) $net] < 0} { lappend high($r) $net }
        }
        if {$name ne "tap" && [lsearch $low([expr {$r + 1}]) $g] < 0} {
            lappend low([expr {$r + 1}]) $g
        }
    }
    set right [expr {max($right, $x + $previous)}]
    incr r
}
# each net's reach in every channel
proc reach {k net x} {
    global span
    if {![info exists span($k,$net)]} { set span($k,$net) [list $x $x] }
    lassign $span($k,$net) a b
    set span($k,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# The latch rows are mirror images about the block's centre, and so are the
# tracks and spines of each pair of its nets: an imbalance of 1 fF between its
# drain nodes gave the extracted latch 12 mV of offset. The input pair is
# interdigitated as ABAB about the tail, which the mirror maps onto BABA.
# The SR latch has rows of its own above, because the decision keeps its
# level into the next comparison: on a track beside hold_n it coupled 1 fF
# onto that floating node and moved the next trip point by 2 mV.
set centre [expr {$right / 2.0}]
set mirrored {5 6 7 8}
array set partner {set_n reset_n reset_n set_n set reset reset set set_b reset_b reset_b set_b
    stack_p stack_n stack_n stack_p decision decision_n decision_n decision
    l_drain_p l_drain_n l_drain_n l_drain_p hold_p hold_n hold_n hold_p}
foreach r $mirrored {
    set shift [expr {$centre - ([lindex $placed($r) 0 end] + [lindex $placed($r) end end]) / 2.0}]
    set moved {}
    foreach finger $placed($r) {
        lset finger end [expr {[lindex $finger end] + $shift}]
        lappend moved $finger
    }
    set placed($r) $moved
}

# The loads' terminals rise into channel 0, each output beside its spine.
# A load is a plain bar, so load_p takes vdd on its right end.
set load_length 14
set load_end [expr {$load_length / 2.0 + 0.24}]
lappend low(0) vdd amp_n amp_p
foreach {net x} [list vdd [expr {$centre - $load_end}] amp_n [expr {$centre + $load_end}] \
        amp_p [expr {$centre - 1.0 - $load_end}] vdd [expr {$centre - 1.0 + $load_end}]] {
    reach 0 $net,low $x
}

# where each drop meets its track
set r 0
foreach row $rows {
    foreach finger $placed($r) {
        lassign $finger name w l s g d x
        if {$name eq "tap"} {
            reach $r $s,high $x
            continue
        }
        set offset [contact_offset $w $l]
        reach $r $s,high [expr {$x - $offset}]
        reach $r $d,high [expr {$x + $offset}]
        reach [expr {$r + 1}] $g,low $x
    }
    incr r
}

# The pair drains cross the centre line and so take neighbouring track
# levels, and l_drain_p came out 2.9 fF heavier than l_drain_n, which gave
# the latch 12 mV of offset. The l_drain_n track below the latch runs on
# past its last drop to make up the difference.
set trim 7.0
lassign $span(5,l_drain_n,high) a b
reach 5 l_drain_n,high [expr {$a - $trim}]

# spines of the storage capacitor plates, fixed by the capacitors below the loads
foreach {net x} [list amp_p [expr {$centre - 7.25}] hold_p [expr {$centre - 14.65}] amp_n [expr {$centre + 7.25}] hold_n [expr {$centre + 14.65}]] {
    set spine($net) $x
}

# vdd and vss run on a spine at each side of the block, so that their tracks
# are mirror images about the centre like the latch
set edge 20.0
foreach r [array names placed] {
    foreach finger $placed($r) {
        set edge [expr {max($edge, abs([lindex $finger end] - $centre) + 1.0)}]
    }
}
set spine(vdd) [expr {$centre - $edge - 1.0}]
set extra(vdd) [expr {$centre + $edge + 1.0}]
set spine(vss) [expr {$centre - $edge - 1.8}]
set extra(vss) [expr {$centre + $edge + 1.8}]

# Every net on more than one track, and every port, gets a metal4 spine near
# the middle of its reach, at most eight steps of 0.8 um to either side.
set window 6.4
foreach key [array names span] {
    lassign [split $key ,] k net part
    lappend on($net) [list $k $part]
}
foreach net [array names on] {
    if {[llength $on($net)] < 2 && [lsearch $ports $net] < 0} continue
    set a 1e9
    set b -1e9
    foreach place $on($net) {
        lassign $place k part
        lassign $span($k,$net,$part) west east
        set a [expr {min($a, $west)}]
        set b [expr {max($b, $east)}]
    }
    set middle($net) [expr {($a + $b) / 2.0}]
}

# The column line's spine runs between two spines of inn, which keep the
# switching lines of the auto-zero chain off it.
set spine(inp) $middle(inp)
set spine(inn) [expr {$middle(inp) + 0.8}]
set extra(inn) [expr {$middle(inp) - 0.8}]

# Tracks: gate nets in the lower half of a channel, drain and source nets in
# the upper half, so that no rising drop meets a falling one; a net in both
# halves gets a track in each, joined on its spine. Tracks whose reach, with
# the room their spine may take, is apart share a level.
proc order {k} {
    set tracks {}
    set level 0
    foreach part {low high} {
        set items {}
        foreach net [set ::${part}($k)] {
            lassign $::span($k,$net,$part) a b
            if {[info exists ::spine($net)]} {
                set a [expr {min($a, $::spine($net))}]
                set b [expr {max($b, $::spine($net))}]
                if {[info exists ::extra($net)]} {
                    set a [expr {min($a, $::extra($net))}]
                    set b [expr {max($b, $::extra($net))}]
                }
            } elseif {[info exists ::middle($net)]} {
                set a [expr {min($a, $::middle($net) - $::window)}]
                set b [expr {max($b, $::middle($net) + $::window)}]
            }
            lappend items [list $net [expr {$a - 0.6}] [expr {$b + 0.6}]]
        }
        # levels as lists of taken reaches; a net and its mirror partner share one
        set levels {}
        set given [dict create]
        foreach item [lsort -real -index 1 $items] {
            lassign $item net a b
            if {[dict exists $given $net]} continue
            set want [list [list $a $b]]
            set pair {}
            if {[info exists ::partner($net)]} {
                foreach other $items {
                    if {[lindex $other 0] eq $::partner($net)} {
                        lassign $other - c d
                        if {$d < $a - 0.5 || $c > $b + 0.5} {
                            set pair $::partner($net)
                            lappend want [list $c $d]
                        }
                    }
                }
            }
            for {set i 0} {1} {incr i} {
                if {$i == [llength $levels]} { lappend levels {} }
                set free 1
                foreach taken [lindex $levels $i] {
                    foreach reach $want {
                        if {[lindex $reach 0] < [lindex $taken 1] + 0.5 && [lindex $taken 0] < [lindex $reach 1] + 0.5} { set free 0 }
                    }
                }
                if {$free} break
            }
            lset levels $i [concat [lindex $levels $i] $want]
            foreach one [concat $net $pair] {
                dict set given $one 1
                lappend tracks [list $one $part [expr {$level + $i}]]
            }
        }
        incr level [llength $levels]
    }
    return $tracks
}

# heights: each row is as tall as its widest finger plus the gate pad
set y $row_base
set load_y [expr {$y - 1.0}]
for {set k 0} {$k < $channel_count} {incr k} {
    set tracks($k) [order $k]
    set y [expr {$y + 0.8}]
    set n 0
    foreach track $tracks($k) {
        lassign $track net part level
        set track_y($k,$net,$part) [expr {$y + $track_pitch * $level}]
        set n [expr {max($n, $level + 1)}]
    }
    set y [expr {$y + $track_pitch * max($n - 1, 0) + 0.8}]
    if {$k < [llength $rows]} {
        set tallest 1.0
        foreach finger $placed($k) {
            set tallest [expr {max($tallest, [lindex $finger 1])}]
        }
        set row_bottom($k) $y
        set y [expr {$y + $tallest + 0.9}]
        set row_top($k) $y
        set y [expr {$y + 0.3}]
    }
}
set top_y $y

# a metal2 drop from y0 to the track of net in channel k
proc drop {k net part x y0} {
    set y1 $::track_y($k,$net,$part)
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
    via via2 $x $y1
    reach $k $net,$part $x
}

# one generated cell for each kind and size, placed by its origin
proc place {kind w l name x y} {
    set key $kind,$w,$l
    if {![info exists ::made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind made w $w l $l nf 1 m 1 doports 0 botc 0 viagate 0 \
            polycov [expr {$w < 0.3 ? 30 : 100}]
        set ::made($key) [instance list celldef made]
        select cell made
        delete
    }
    box values $x $y $x $y
    getcell $::made($key) child 0 0
    identify $name
    select clear
}

# fingers
set r 0
foreach row $rows {
    set kind [lindex $row 0]
    foreach finger $placed($r) {
        lassign $finger name w l s g d x
        set bottom $row_bottom($r)
        if {$name eq "tap"} {
            # substrate or well tap, one micron wide, a column beside the row
            set diffusion [expr {$kind eq "nmos" ? "psd" : "nsd"}]
            set cut [expr {$kind eq "nmos" ? "psc" : "nsc"}]
            set top [expr {$row_top($r) - 0.9}]
            rect $diffusion [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
            rect $cut [expr {$x - 0.3}] [expr {$bottom + 0.2}] [expr {$x + 0.3}] [expr {$top - 0.2}]
            rect metal1 [expr {$x - 0.3}] [expr {$bottom + 0.2}] [expr {$x + 0.3}] [expr {$top - 0.2}]
            via via1 $x [expr {$bottom + 0.4}]
            drop $r $s high $x [expr {$bottom + 0.4}]
            continue
        }
        set origin_y [expr {$bottom + $w / 2.0 + 0.095}]
        place $kind $w $l ${name}_$r $x $origin_y
        set offset [contact_offset $w $l]
        set contact_bottom [expr {$bottom + min(0.25, $w / 2.0)}]
        drop $r $s high [expr {$x - $offset}] $contact_bottom
        drop $r $d high [expr {$x + $offset}] $contact_bottom

        # gate via 0.4 above the contact, clear of the drain and source vias
        set gate_y [expr {$bottom + $w + 0.22}]
        rect metal1 [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] [expr {$gate_y + 0.55}]
        via via1 $x [expr {$gate_y + 0.4}]
        drop [expr {$r + 1}] $g low $x [expr {$gate_y + 0.4}]

        # the contacts of a 0.2 um finger are short of metal1 area
        if {$w < 0.3} {
            foreach side {-1 1} {
                set c [expr {$x + $side * $offset}]
                rect metal1 [expr {$c - 0.15}] [expr {$bottom - 0.15}] [expr {$c + 0.15}] [expr {$bottom + 0.25}]
            }
        }
    }
    incr r
}

# loads: two rppd bars below channel 0, load_p offset by 1 um so that the four
# terminals rise at their own x
puts "rows [format %.2f $right] um wide, top at [format %.2f $top_y] um"
for {set k 0} {$k < $channel_count} {incr k} { puts "channel $k: [llength $tracks($k)] tracks, " }
box values 0 0 0 0
magic::gencell sg13g2::rppd made w 0.5 l $load_length bar 0 guard 0 doports 0
set load [instance list celldef made]
select cell made
delete
foreach {name left right y shift} {load_n vdd amp_n -1.2 0.0 load_p amp_p vdd -3.4 -1.0} {
    set x [expr {$centre + $shift}]
    box values $x $y $x $y
    getcell $load 90 child 0 0
    identify $name
    select clear
    drop 0 $left low [expr {$x - $load_end}] $y
    drop 0 $right low [expr {$x + $load_end}] $y
}

# storage capacitors below the loads, mirrored about the centre, next to the
# preamp outputs; each bottom plate is reached from its spine under the plate,
# each top plate by a topmetal1 tab on its outer side
set cap_y -12.0
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim made w 11.5 l 11.5 doports 0
set store [instance list celldef made]
select cell made
delete
foreach {name bottom top side} {store_p amp_p hold_p -1 store_n amp_n hold_n 1} {
    set x [expr {$centre + 7.25 * $side}]
    box values $x $cap_y $x $cap_y
    getcell $store child 0 0
    identify $name
    select clear
    rect metal6 [expr {$x - 5.75}] [expr {$cap_y - 5.75}] [expr {$x + 5.75}] [expr {$cap_y + 5.75}]
    set tab_x [expr {$x + 7.4 * $side}]
    rect metal6 [expr {min($x, $tab_x + 0.7 * $side)}] [expr {$cap_y - 0.9}] [expr {max($x, $tab_x + 0.7 * $side)}] [expr {$cap_y + 0.9}]
    rect via5 [expr {$tab_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$cap_y + 0.31}]
    rect metal5 [expr {$tab_x - 0.45}] [expr {$cap_y - 0.45}] [expr {$tab_x + 0.45}] [expr {$cap_y + 1.45}]
    rect via4 [expr {$tab_x - 0.1}] [expr {$cap_y + 1.0}] [expr {$tab_x + 0.1}] [expr {$cap_y + 1.2}]
    set spine($top) $tab_x
    set spine_end($top) [expr {$cap_y + 0.95}]
    rect via4 [expr {$x - 0.1}] [expr {$cap_y + 4.8}] [expr {$x + 0.1}] [expr {$cap_y + 5.0}]
    set spine($bottom) $x
    set spine_end($bottom) [expr {$cap_y + 4.75}]
}

# spines, each moved sideways until it clears every spine beside it in
# height; spines right of the rows gave the latch nodes 50 fF of wiring each
set nets {}
for {set k 0} {$k < $channel_count} {incr k} {
    foreach track $tracks($k) {
        set net [lindex $track 0]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
}
proc height {net} {
    set low 1e9
    set high -1e9
    foreach place $::on($net) {
        lassign $place k part
        set y $::track_y($k,$net,$part)
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {[info exists ::spine_end($net)]} { set low $::spine_end($net) }
    return [list [expr {$low - 0.5}] [expr {$high + 0.5}]]
}
set taken {}
foreach net [array names spine] {
    lappend taken [concat $spine($net) [height $net]]
    if {[info exists extra($net)]} { lappend taken [concat $extra($net) [height $net]] }
}
# the latch clock and tail first, so that they stand on the centre line
foreach net [concat latch l_tail $nets] {
    if {[info exists spine($net)] || ![info exists middle($net)]} continue
    lassign [height $net] reach_low reach_high
    set pair {}
    if {[info exists partner($net)] && [info exists middle($partner($net))]} { set pair $partner($net) }
    set clear 0
    for {set step 0} {$step < 17} {incr step} {
        set x [expr {$middle($net) + 0.8 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set spots [list $x]
        if {$pair ne ""} {
            set mirror [expr {2 * $centre - $x}]
            if {abs($mirror - $x) < 0.8} continue
            lappend spots $mirror
        }
        set clear 1
        foreach spot $spots {
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($spot - $ox) < 0.8 && $reach_low < $ohigh && $olow < $reach_high} { set clear 0 }
            }
        }
        if {$clear} break
    }
    if {!$clear} { error "no room for the spine of $net" }
    set spine($net) $x
    lappend taken [list $x $reach_low $reach_high]
    if {$pair ne ""} {
        set spine($pair) [lindex $spots 1]
        lappend taken [concat $spine($pair) [height $pair]]
    }
}

# tracks, run on to their spine
foreach net $nets {
    set low_y 1e9
    set high_y -1e9
    foreach place $on($net) {
        lassign $place k part
        lassign $span($k,$net,$part) a b
        set y $track_y($k,$net,$part)
        if {[info exists spine($net)]} {
            set a [expr {min($a, $spine($net))}]
            set b [expr {max($b, $spine($net))}]
            via via3 $spine($net) $y
            if {[info exists extra($net)]} {
                set a [expr {min($a, $extra($net))}]
                set b [expr {max($b, $extra($net))}]
                via via3 $extra($net) $y
            }
        }
        # a lone via pad is short of the least metal3 area
        if {$b - $a < 0.5} {
            set a [expr {$a - 0.25}]
            set b [expr {$b + 0.25}]
        }
        rect metal3 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}]
        set low_y [expr {min($low_y, $y)}]
        set high_y [expr {max($high_y, $y)}]
    }
    if {[info exists spine($net)]} {
        if {[info exists spine_end($net)]} { set low_y $spine_end($net) }
        # a port on a single track still needs the least metal4 area
        if {$high_y - $low_y < 0.4} { set high_y [expr {$low_y + 0.4}] }
        set x $spine($net)
        rect metal4 [expr {$x - 0.15}] [expr {$low_y - 0.15}] [expr {$x + 0.15}] [expr {$high_y + 0.15}]
        if {[info exists extra($net)]} {
            rect metal4 [expr {$extra($net) - 0.15}] [expr {$low_y - 0.15}] [expr {$extra($net) + 0.15}] [expr {$high_y + 0.15}]
        }
        if {[lsearch $ports $net] >= 0} {
            pin $net metal4 [expr {$x - 0.15}] [expr {$high_y - 0.15}] [expr {$x + 0.15}] [expr {$high_y + 0.15}]
        }
    }
}

# n-well over every pmos row
set r 0
foreach row $rows {
    if {[lindex $row 0] eq "pmos"} {
        set last_x [lindex $placed($r) end end]
        rect nwell -0.6 [expr {$row_bottom($r) - 0.6}] [expr {$last_x + 1.1}] [expr {$row_top($r) - 0.1}]
    }
    incr r
}

select top cell
file mkdir build/layout
cellname filepath comparator build/layout
gds write build/layout/comparator.gds
quit -noprompt
