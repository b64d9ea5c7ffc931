set out [lindex $argv end]
drc off

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the kit's via procs read the box in internal units
proc via {level x y {size 0.2}} {
    units internal
    box [um [expr {$x - $size / 2}]] [um [expr {$y - $size / 2}]] [um [expr {$x + $size / 2}]] [um [expr {$y + $size / 2}]]
    sg13g2::via${level}_draw
    units microns
}

proc device {name type x y params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    set cellname [lindex [lindex [lindex [what -list] 2] 0] 1]
    if {[catch {cellname list property $cellname FIXED_BBOX} fixed] || $fixed eq ""} {
        # without a guard ring the device has no fixed box, and its drawing is symmetric
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$x - ($x1 + $x2) / 2.0}]
        set dy [expr {$y - ($y1 + $y2) / 2.0}]
    } else {
        lassign $fixed x1 y1 x2 y2
        set dx [expr {$x - ($x2 - $x1) / 2.0}]
        set dy [expr {$y - ($y2 - $y1) / 2.0}]
    }
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

# routing layers: metal2 taps, metal3 lines and tracks, metal4 spines and trunks,
# metal5 and TopMetal1 for the capacitors only

# a metal2 tap from y to the track of net in band
proc tap {x y band net} {
    set track [dict get $::bands $band $net]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $track)}] [expr {$x + 0.1}] [expr {max($y, $track)}]
    via 2 $x $track
    dict lappend ::taps "$band $net" $x
}

# a via2 onto the metal3 line of net that runs over the row
proc line {x row net} {
    via 2 $x [dict get $::bands $row $net]
    dict lappend ::taps "$row $net" $x
}

# wide device in its own guard ring: source, drain and ring reach lines over the row,
# the gates a line over their top contacts, or a metal4 stub up to a band
proc wide {name type w l nf x y gate stripes ring row {band ""}} {
    device $name $type $x $y [list w $w l $l nf $nf guard 1]
    if {$type eq "sg13_lv_pmos" && $ring ni {vss vdd}} {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        dict lappend ::wells $ring [list $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        select clear
    }
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.51}]
    foreach net $stripes k [lrange {0 1 2 3 4} 0 $nf] {
        line [expr {$x + ($k - $nf / 2.0) * $pitch}] $row $net
    }
    # the ring is reached by one via on each side, which keeps metal2 off the input wells
    foreach side {-1 1} {
        set ry [dict get $::bands $row $ring]
        via 1 [expr {$x + $side * $half}] $ry
        rect m2 [expr {$x + $side * $half - 0.1}] [expr {$ry - 0.4}] [expr {$x + $side * $half + 0.1}] [expr {$ry + 0.4}]
        line [expr {$x + $side * $half}] $row $ring
    }
    set top [expr {$y + $w / 2.0 + 0.22}]
    set bottom [expr {$y - $w / 2.0 - 0.22}]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k - $nf / 2.0 + 0.5) * $pitch}]
        rect m2 [expr {$gx - 0.14}] [expr {$top - 0.145}] [expr {$gx + 0.14}] [expr {$top + 0.4}]
        rect m2 [expr {$gx - 0.14}] [expr {$bottom - 0.4}] [expr {$gx + 0.14}] [expr {$bottom + 0.145}]
        via 2 $gx $top
        lappend gates $gx
    }
    if {$band eq ""} {
        dict lappend ::taps "${row}_gate $gate" {*}$gates
    } else {
        set first [lindex $gates 0]
        rect m3 [expr {$first - 0.145}] [expr {$top - 0.1}] [expr {[lindex $gates end] + 0.145}] [expr {$top + 0.1}]
        via 3 $first $top
        set track [dict get $::bands $band $gate]
        rect m4 [expr {$first - 0.1}] [expr {$top - 0.145}] [expr {$first + 0.1}] [expr {$track + 0.145}]
        via 3 $first $track
        dict lappend ::taps "$band $gate" $first
    }
}

# narrow device with a tap ring of its own, clear of the metal1 that reaches its contacts
proc narrow {name type w l x y gate drain source ring below above} {
    device $name $type $x $y [list w $w l $l nf 1 guard 0 viagate 0 viasrc 0 viadrn 0]
    set reach [expr {($l + 0.38) / 2.0 + 0.4}]
    foreach net [list $drain $source] side {-1 1} {
        set contact [expr {$x + $side * ($l + 0.38) / 2.0}]
        set vx [expr {$x + $side * $reach}]
        rect m1 [expr {min($contact, $vx)}] [expr {$y - 0.105}] [expr {max($contact, $vx)}] [expr {$y + 0.105}]
        via 1 $vx $y
        tap $vx $y $below $net
    }
    set gy [expr {$y + $w / 2.0 + 0.27}]
    via 1 $x $gy
    rect m1 [expr {$x - 0.21}] [expr {$gy - 0.105}] [expr {$x + 0.21}] [expr {$gy + 0.11}]
    set unused [expr {$y - $w / 2.0 - 0.22}]
    rect m1 [expr {$x - 0.23}] [expr {$unused - 0.13}] [expr {$x + 0.23}] [expr {$unused + 0.08}]
    tap $x $gy $above $gate
    set rx [expr {$reach + 0.48}]
    set ry [expr {$w / 2.0 + 0.75}]
    set contact [expr {$type eq "sg13_lv_pmos" ? "nsc" : "psc"}]
    rect $contact [expr {$x - $rx - 0.15}] [expr {$y - $ry - 0.15}] [expr {$x - $rx + 0.15}] [expr {$y + $ry + 0.15}]
    rect $contact [expr {$x + $rx - 0.15}] [expr {$y - $ry - 0.15}] [expr {$x + $rx + 0.15}] [expr {$y + $ry + 0.15}]
    rect $contact [expr {$x - $rx - 0.15}] [expr {$y - $ry - 0.15}] [expr {$x + $rx + 0.15}] [expr {$y - $ry + 0.15}]
    rect $contact [expr {$x - $rx - 0.15}] [expr {$y + $ry - 0.15}] [expr {$x + $rx + 0.15}] [expr {$y + $ry + 0.15}]
    if {$type eq "sg13_lv_pmos"} {
        rect nwell [expr {$x - $rx - 0.45}] [expr {$y - $ry - 0.45}] [expr {$x + $rx + 0.45}] [expr {$y + $ry + 0.45}]
    }
    via 1 [expr {$x - $rx}] $y
    tap [expr {$x - $rx}] $y $below $ring
}

# lines and tracks from the collected vias to the spine of their net
proc tracks {} {
    set reach {}
    dict for {key xs} $::taps {
        lassign $key band net
        set y [dict get $::bands $band $net]
        if {[dict exists $::exits $band] && $net in [dict get $::exits $band]} {
            lappend xs $::edge
        }
        if {[dict exists $::spines $net]} {
            set spine [dict get $::spines $net]
            lappend xs $spine
            via 3 $spine $y
            dict lappend reach $net $y
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.1}]
    }
    set ::taps {}
    return $reach
}

proc spine {x y1 y2} {
    set low [expr {min($y1, $y2) - 0.145}]
    set high [expr {max(max($y1, $y2) + 0.145, $low + 0.8)}]
    rect m4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# wlr_ota
load ota -force
set taps {}
set wells {}
set ya 0.0
set yb -12.5
set yc -25.2
set bands [dict create \
    row_a [dict create da [expr {$ya + 3.0}] db [expr {$ya + 2.0}] tail [expr {$ya + 1.0}] inp [expr {$ya - 1.0}] vss [expr {$ya - 2.0}] inn [expr {$ya - 3.0}]] \
    row_a_gate [dict create vss [expr {$ya + 5.22}]] \
    ab [dict create pd -7.0 en -7.5] \
    row_b [dict create pg [expr {$yb + 1.5}] out $yb vdd [expr {$yb - 1.5}]] \
    row_b_gate [dict create pgate [expr {$yb + 3.22}]] \
    bc [dict create pgate -17.2 pg -17.7 vdd -18.2 da -18.7 db -19.2] \
    row_c [dict create out [expr {$yc + 1.8}] sa [expr {$yc + 1.2}] pg [expr {$yc + 0.6}] sb $yc \
        da [expr {$yc - 0.6}] db [expr {$yc - 1.2}] vss [expr {$yc - 1.8}]] \
    row_c_gate [dict create tail [expr {$yc + 5.22}]]]
set spines {vss 31.0 vdd 31.6 pd 32.2 en 32.8 tail 33.4 out 35.2 da 35.8 db 36.4 pgate 37.0 pg 37.6}

# the inputs and the output leave on their lines at the right edge, and the sos level takes them to the trunks
set edge 38.2
set exits {row_a {inp inn} row_b {out}}
set top 6.2
set bottom -31.3

# input pairs, each half of a device in its own well, ABBA between dummy wells
set pin {sg13_lv_pmos 10 0.4 2}
wide dummy_left {*}$pin 0 $ya vss {vss vss vss} vss row_a
wide ma1 {*}$pin 5.5 $ya vss {da tail da} inp row_a
wide mb1 {*}$pin 11 $ya vss {db tail db} inn row_a
wide mb2 {*}$pin 16.5 $ya vss {db tail db} inn row_a
wide ma2 {*}$pin 22 $ya vss {da tail da} inp row_a
wide dummy_right {*}$pin 27.5 $ya vss {vss vss vss} vss row_a

# output mirror and power-down switches
wide p1 sg13_lv_pmos 6 0.5 2 6 $yb pgate {pg vdd pg} vdd row_b
wide p2 sg13_lv_pmos 6 0.5 2 11 $yb pgate {out vdd out} vdd row_b
narrow psw sg13_lv_pmos 0.3 0.13 17 $yb pd pgate pg vdd bc ab
narrow pen sg13_lv_pmos 0.3 1 22 $yb en pgate vdd vdd bc ab

# cascodes outside, input mirrors inside, each mirror pair side by side
set nmir {sg13_lv_nmos 4.5 0.75 2}
wide n3c sg13_lv_nmos 10 1 1 1.5 $yc tail {out sa} vss row_c
wide n3 {*}$nmir 6 $yc da {sa vss sa} vss row_c bc
wide n1 {*}$nmir 10.5 $yc da {da vss da} vss row_c bc
wide n2 {*}$nmir 15 $yc db {db vss db} vss row_c bc
wide n4 {*}$nmir 19.5 $yc db {sb vss sb} vss row_c bc
wide n4c sg13_lv_nmos 10 1 1 24 $yc tail {pg sb} vss row_c

set reach [tracks]
dict for {net ys} $reach {
    set x [dict get $spines $net]
    if {$net in {vss vdd pd en}} {
        spine $x $top $bottom
    } elseif {$net eq "tail"} {
        spine $x [tcl::mathfunc::max {*}$ys] $bottom
    } else {
        spine $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
    }
}
set exits {}
save ota

# sos: the four amplifiers stacked, their ports on metal3 to the trunks
load sos -force
set pitch 38.8
set ports {
    xfi1 {inp vin_m inn v1 out v1 tail tail_fi1}
    xfb1 {inp v1 inn v2 out v1 tail tail_fb}
    xfb2 {inp v1 inn v2 out v1 tail tail_fb}
    xfi2 {inp v1 inn v2 out v2 tail tail_fi2}
}
set trunks {v1 40.0 tail_fi1 40.6 vin_m 41.2 tail_fi2 41.8 tail_fb 42.4 v2 43.0
            kick 43.6 mute 44.2 vin 44.8 mute_b 46.0 hold_mid 46.6 hold_top 47.2}
set reach {}
foreach name {xfi1 xfb1 xfb2 xfi2} k {0 1 2 3} {
    set y0 [expr {-$k * $pitch}]
    box 0 [um $y0] 0 [um $y0]
    getcell ota child 0 0
    identify $name
    dict for {port net} [dict get $ports $name] {
        if {$port eq "tail"} {
            set x [dict get $spines tail]
            set y [expr {$y0 + $bottom - 0.5}]
            spine $x [expr {$y0 + $bottom}] $y
            via 3 $x $y
        } else {
            set x $edge
            set y [expr {$y0 + [dict get $bands [expr {$port eq "out" ? "row_b" : "row_a"}] $port]}]
        }
        set trunk [dict get $trunks $net]
        via 3 $trunk $y
        rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$trunk + 0.145}] [expr {$y + 0.1}]
        dict lappend reach $net $y
    }
}

# inverters, input switch and hold divider below the amplifiers
set y1 [expr {-3 * $pitch + $bottom - 1.0}]
set bands [dict create \
    d1_above [dict create pd [expr {$y1 - 0.7}] kick [expr {$y1 - 1.2}] mute [expr {$y1 - 1.7}] mute_b [expr {$y1 - 2.2}]] \
    d1_below [dict create en [expr {$y1 - 8.5}] vss [expr {$y1 - 9.0}] vdd [expr {$y1 - 9.5}] kick_b [expr {$y1 - 10.0}] \
        mute_b [expr {$y1 - 10.5}] vin [expr {$y1 - 11.0}] vin_m [expr {$y1 - 11.5}] hold_top [expr {$y1 - 12.0}] \
        hold_mid [expr {$y1 - 12.5}] vss_gate [expr {$y1 - 13.2}] hold_mid_gate [expr {$y1 - 13.7}]] \
    d2_below [dict create hold_mid [expr {$y1 - 20.5}] hold_top [expr {$y1 - 21.0}] vss [expr {$y1 - 21.5}] vdd [expr {$y1 - 22.0}]]]
set yd1 [expr {$y1 - 5.0}]
set yd2 [expr {$y1 - 17.0}]
set spines [dict merge [dict filter $spines key vss vdd pd en] $trunks {kick_b 52.915 vss_gate 31.0 hold_mid_gate 46.6}]

narrow en_n sg13_lv_nmos 0.3 0.5 1.5 $yd1 pd en vss vss d1_below d1_above
narrow en_p sg13_lv_pmos 0.6 0.5 6.0 $yd1 pd en vdd vdd d1_below d1_above
narrow kick_n sg13_lv_nmos 0.3 1 10.5 $yd1 kick kick_b vss vss d1_below d1_above
narrow kick_p sg13_lv_pmos 0.6 1 15.0 $yd1 kick kick_b vdd vdd d1_below d1_above
narrow mute_n sg13_lv_nmos 0.3 1 19.5 $yd1 mute mute_b vss vss d1_below d1_above
narrow mute_p sg13_lv_pmos 0.6 1 24.0 $yd1 mute mute_b vdd vdd d1_below d1_above
narrow switch_n sg13_lv_nmos 1 0.3 28.5 $yd1 mute_b vin vin_m vss d1_below d1_above
narrow switch_p sg13_lv_pmos 2 0.3 32.5 $yd1 mute vin vin_m vdd d1_below d1_above
narrow hold_s sg13_lv_pmos 0.3 1 37.0 $yd1 mute_b hold_top vdd vdd d1_below d1_above
narrow hold_n sg13_lv_nmos 1 0.3 41.5 $yd1 mute hold_mid vin_m vss d1_below d1_above
narrow hold_p sg13_lv_pmos 2 0.3 45.5 $yd1 mute_b hold_mid vin_m vdd d1_below d1_above
narrow hold_d1 sg13_lv_pmos 0.15 20 12.0 $yd2 hold_mid_gate hold_mid hold_top vdd d2_below d1_below
narrow hold_d2 sg13_lv_pmos 0.15 20 37.5 $yd2 vss_gate vss hold_mid hold_mid d2_below d1_below

set alias {vss_gate vss hold_mid_gate hold_mid}
dict for {net ys} [tracks] {
    if {[dict exists $alias $net]} {set net [dict get $alias $net]}
    dict lappend reach $net {*}$ys
}

# shared lines of the amplifiers across the gaps and down to the inverters
set stack [expr {-3 * $pitch + $bottom}]
foreach net {vss vdd pd en} {
    set x [dict get $spines $net]
    for {set k 0} {$k < 3} {incr k} {
        spine $x [expr {-$k * $pitch + $bottom}] [expr {-($k + 1) * $pitch + $top}]
    }
    spine $x $stack [tcl::mathfunc::min {*}[dict get $reach $net]]
}

# capacitors in one column around C1 and the kick capacitor, top plates on TopMetal1
# to the trunks, bottom plates of C1 and C2 on a metal5 bus to vss; the last unit of C2
# is smaller and trims v2 to the capacitance of v1
set unit 3.57
set column 52.0
set bus 56.5
set column_units {v2 3.57 v2 3.57 v2 3.57 v2 3.57 v1 3.57 kick 1.23 v2 3.57 v2 3.57 v2 3.57 v2 3.57 v2 2.2}
set s 0
foreach {net size} $column_units {
    set y [expr {-3.0 - 6.0 * $s}]
    set plate [expr {$net eq "kick" ? "v1" : $net}]
    set trunk [dict get $trunks $plate]
    rect m6 [expr {$trunk - 0.82}] [expr {$y - 0.82}] [expr {$column + 0.82}] [expr {$y + 0.82}]
    if {$net eq "kick"} {
        # the kick capacitor is below the generator's smallest size, so it is drawn here
        set half [expr {$size / 2.0}]
        rect m5 [expr {$column - $half - 0.6}] [expr {$y - $half - 0.6}] [expr {$column + $half + 0.6}] [expr {$y + $half + 0.6}]
        rect mimcap [expr {$column - $half}] [expr {$y - $half}] [expr {$column + $half}] [expr {$y + $half}]
        rect mimcapcontact [expr {$column - $half + 0.04}] [expr {$y - $half + 0.04}] [expr {$column + $half - 0.04}] [expr {$y + $half - 0.04}]
        via 4 [dict get $spines kick_b] $y
        dict lappend reach kick_b $y
    } else {
        device c$s cap_cmim $column $y [list w $size l $size]
        rect m5 [expr {$column + $size / 2.0}] [expr {$y - 0.5}] [expr {$bus + 0.5}] [expr {$y + 0.5}]
    }
    via 5 $trunk $y 0.62
    via 4 $trunk $y
    dict lappend reach $plate $y
    incr s
}
set vss_y [dict get $bands d1_below vss]
set last [expr {-3.0 - 6.0 * ($s - 1)}]
rect m5 [expr {$bus - 0.5}] -3.5 [expr {$bus + 0.5}] [expr {$last - 0.5}]
via 4 $bus $last
spine $bus $last $vss_y
via 3 $bus $vss_y
rect m3 [dict get $spines vss] [expr {$vss_y - 0.1}] [expr {$bus + 0.145}] [expr {$vss_y + 0.1}]

# trunks, and every port labelled on metal4 at the lower end of its line
dict for {net ys} $reach {
    if {$net in {vss vdd pd en}} continue
    spine [dict get $spines $net] [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
}
foreach net {vin vin_m v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss} {
    set x [dict get $spines $net]
    set y [tcl::mathfunc::min {*}[dict get $reach $net]]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m4
    port make
}

# input wells against the substrate, which the extraction leaves out: one stand-in a well
# from the kit's well junction model, biased by its node, for the level above sos
set wellnets [dict create vin_m {0 0 0} v1 {0 0 0} v2 {0 0 0}]
set stand_in [open $out/sos_wells.spice w]
puts $stand_in "* input wells of sos against the substrate, written by layout/sos.tcl from the drawn wells"
puts $stand_in "* the kit's well-to-substrate junction ddnwpsub stands in, one instance a well"
puts $stand_in ".subckt sos_wells vin_m v1 v2 vss"
foreach name {xfi1 xfb1 xfb2 xfi2} {
    foreach port {inp inn} {
        set net [dict get $ports $name $port]
        foreach well [dict get $wells $port] {
            lassign $well device width height
            puts $stand_in [format "xwell_%s_%s %s vss ddnwpsub w=%.3fu l=%.3fu" $name $device $net $width $height]
            lassign [dict get $wellnets $net] count area perimeter
            dict set wellnets $net [list [incr count] [expr {$area + $width * $height}] [expr {$perimeter + 2 * ($width + $height)}]]
        }
    }
}
puts $stand_in ".ends sos_wells"
close $stand_in
dict for {net totals} $wellnets {
    puts [format "wells %s: count %d, area %.1f um2, perimeter %.1f um" $net {*}$totals]
}

select top cell
save sos
gds write $out/sos.gds
quit -noprompt
