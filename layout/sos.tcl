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

# lines and tracks from the collected vias to the spines of their net
proc tracks {} {
    set reach {}
    dict for {key xs} $::taps {
        lassign $key band net
        set y [dict get $::bands $band $net]
        if {[dict exists $::exits $band] && $net in [dict get $::exits $band]} {
            lappend xs $::edge
        }
        if {[dict exists $::spines $net]} {
            foreach spine [dict get $::spines $net] {
                lappend xs $spine
                via 3 $spine $y
            }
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
    row_b [dict create vdd [expr {$yb + 1.5}] pg $yb out [expr {$yb - 1.5}]] \
    row_b_gate [dict create pgate [expr {$yb + 3.22}]] \
    bc [dict create pgate -17.2 pg -17.7 vdd -18.2 da -18.7 db -19.2] \
    row_c [dict create out [expr {$yc + 1.8}] sa [expr {$yc + 1.2}] pg [expr {$yc + 0.6}] sb $yc \
        da [expr {$yc - 0.6}] db [expr {$yc - 1.2}] vss [expr {$yc - 1.8}]] \
    row_c_gate [dict create tail [expr {$yc + 5.22}]]]

# ports leave on their lines at the left edge, internal spines run over the right end of the rows
set spines {tail -1.1 out -0.5 vss 25.0 vdd 25.6 pd 26.2 en 26.8 da 27.4 db 28.0 pgate 28.6 pg 29.2}
set edge -2.2
set exits {row_a {inp inn} row_b {out} row_c_gate {tail}}
set top 6.2
set bottom -31.3
set right 29.6

# input pairs, each half of a device in its own well, BAAB between dummy wells;
# the two wells of inp lie 1 um apart, which NW.b allows for one net
set pin {sg13_lv_pmos 10 0.4 2}
wide dummy_left {*}$pin 0 $ya vss {vss vss vss} vss row_a
wide mb1 {*}$pin 5.5 $ya vss {db tail db} inn row_a
wide ma1 {*}$pin 11 $ya vss {da tail da} inp row_a
wide ma2 {*}$pin 15.5 $ya vss {da tail da} inp row_a
wide mb2 {*}$pin 21 $ya vss {db tail db} inn row_a
wide dummy_right {*}$pin 26.5 $ya vss {vss vss vss} vss row_a

# output mirror and power-down switches, drains on the middle stripe
wide p2 sg13_lv_pmos 6 0.5 2 6 $yb pgate {vdd out vdd} vdd row_b
wide p1 sg13_lv_pmos 6 0.5 2 11 $yb pgate {vdd pg vdd} vdd row_b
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
    } else {
        spine $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
    }
}
set exits {}
save ota

# sos: FI1 and FI2 below, FB1 and FB2 flipped above them so that the input rows face each
# other; the left column is mirrored, and every port meets its trunk in the channel between
load sos -force
set mirror $right
set gap 14.2
set exit_left [expr {$mirror - $edge}]
set trunks {vin_m 32.3 tail_fi1 32.9 v1 33.5 kick_b 35.6}

# capacitor column in the channel: C2 units around C1, the kick capacitor beside C1
set unit 2.6
set plate [expr {$unit + 1.2}]
set column [expr {37.1 + $plate / 2.0}]
set v2 [expr {37.1 + $plate + 0.85}]
dict set trunks v2 $v2
dict set trunks tail_fi2 [expr {$v2 + 0.6}]
dict set trunks tail_fb $column
set exit_right [expr {$v2 + 1.1}]
set origin [expr {$exit_right - $edge}]

set ports {
    xfi1 {inp vin_m inn v1 out v1 tail tail_fi1}
    xfi2 {inp v1 inn v2 out v2 tail tail_fi2}
    xfb1 {inp v1 inn v2 out v1 tail tail_fb}
    xfb2 {inp v1 inn v2 out v1 tail tail_fb}
}
set places [dict create \
    xfi1 [list h $mirror 0 1 $exit_left] \
    xfi2 [list {} $origin 0 1 $exit_right] \
    xfb1 [list 180 $mirror $gap -1 $exit_left] \
    xfb2 [list v $origin $gap -1 $exit_right]]
set exit_y [dict create inp [dict get $bands row_a inp] inn [dict get $bands row_a inn] \
    out [dict get $bands row_b out] tail [dict get $bands row_c_gate tail]]

set reach {}
dict for {name place} $places {
    lassign $place orient x0 y0 sy exit
    box [um $x0] [um $y0] [um $x0] [um $y0]
    getcell ota child 0 0 {*}$orient
    identify $name
    dict for {port net} [dict get $ports $name] {
        set y [expr {$y0 + $sy * [dict get $exit_y $port]}]
        set trunk [dict get $trunks $net]
        via 3 $trunk $y
        rect m3 [expr {min($exit, $trunk) - 0.145}] [expr {$y - 0.1}] [expr {max($exit, $trunk) + 0.145}] [expr {$y + 0.1}]
        dict lappend reach $net $y
    }
}

# shared spines of each column, joined across the gap between the rows
set shared {}
foreach net {vss vdd pd en} {
    set local [dict get $spines $net]
    set xs [list [expr {$mirror - $local}] [expr {$origin + $local}]]
    foreach x $xs {
        spine $x $top [expr {$gap - $top}]
    }
    dict set shared $net $xs
}

# units, each top plate on TopMetal1 to its trunk; the pitch leaves the 1.64 um of
# TopMetal1 that the MIM contacts of neighbours need, and their metal5 plates merge
set centre 7.1
set pitch [expr {$unit + 1.25}]
set stack [concat [lrepeat 6 v2] v1 [lrepeat 6 v2]]
set middle [expr {([llength $stack] - 1) / 2.0}]
foreach net $stack k [lsearch -all $stack *] {
    set y [expr {$centre + ($middle - $k) * $pitch}]
    device c$k cap_cmim $column $y [list w $unit l $unit]
    set trunk [dict get $trunks $net]
    rect m6 [expr {min($trunk, $column) - 0.82}] [expr {$y - 0.82}] [expr {max($trunk, $column) + 0.82}] [expr {$y + 0.82}]
    via 5 $trunk $y 0.62
    via 4 $trunk $y
    dict lappend reach $net $y
}

# bottom plates on one metal5 strip, taken down to vss on metal4
set high [expr {$centre + $middle * $pitch + $plate / 2.0}]
set low [expr {$centre - $middle * $pitch - $plate / 2.0}]
rect m5 [expr {$column - $plate / 2.0}] [expr {$low - 0.8}] [expr {$column + $plate / 2.0}] $high
via 4 $column [expr {$low - 0.45}]

# the kick capacitor is below the generator's smallest size, so it is drawn here,
# and its bottom plate leaves on metal5 below it
set kick [dict get $trunks kick_b]
set half [expr {1.23 / 2.0}]
rect m5 [expr {$kick - $half - 0.6}] [expr {$centre - $half - 0.6}] [expr {$kick + $half + 0.6}] [expr {$centre + $half + 0.6}]
rect m5 [expr {$kick - 0.3}] [expr {$centre - $half - 1.6}] [expr {$kick + 0.3}] $centre
rect mimcap [expr {$kick - $half}] [expr {$centre - $half}] [expr {$kick + $half}] [expr {$centre + $half}]
rect mimcapcontact [expr {$kick - $half + 0.04}] [expr {$centre - $half + 0.04}] [expr {$kick + $half - 0.04}] [expr {$centre + $half - 0.04}]
via 4 $kick [expr {$centre - $half - 1.25}]
dict lappend reach kick_b [expr {$centre - $half - 1.25}]

# inverters, input switch and hold divider below the amplifiers
set y1 [expr {$bottom - 1.0}]
set bands [dict create \
    d1_above [dict create pd [expr {$y1 - 0.7}] kick [expr {$y1 - 1.2}] mute [expr {$y1 - 1.7}] mute_b [expr {$y1 - 2.2}]] \
    d1_below [dict create en [expr {$y1 - 8.5}] vss [expr {$y1 - 9.0}] vdd [expr {$y1 - 9.5}] kick_b [expr {$y1 - 10.0}] \
        mute_b [expr {$y1 - 10.5}] vin [expr {$y1 - 11.0}] vin_m [expr {$y1 - 11.5}] hold_top [expr {$y1 - 12.0}] \
        hold_mid [expr {$y1 - 12.5}] vss_gate [expr {$y1 - 13.2}] hold_mid_gate [expr {$y1 - 13.7}]] \
    d2_below [dict create hold_mid [expr {$y1 - 20.5}] hold_top [expr {$y1 - 21.0}] vss [expr {$y1 - 21.5}] vdd [expr {$y1 - 22.0}]]]
set yd1 [expr {$y1 - 5.0}]
set yd2 [expr {$y1 - 17.0}]
set spines [dict merge $shared [dict filter $trunks key vin_m kick_b] \
    {kick 43.6 mute 44.2 vin 44.8 mute_b 46.0 hold_mid 46.6 hold_top 47.2 hold_mid_gate 46.6}]
dict lappend spines vss $column
dict set spines vss_gate $column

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
set below {}
dict for {net ys} [tracks] {
    if {[dict exists $alias $net]} {set net [dict get $alias $net]}
    dict lappend below $net {*}$ys
}

# shared spines down to the lines of the inverters, the bottom plates' strip to vss
dict for {net xs} $shared {
    foreach x $xs {
        spine $x $bottom [tcl::mathfunc::min {*}[dict get $below $net]]
    }
}
spine $column [expr {$low - 0.45}] [tcl::mathfunc::min {*}[dict get $below vss]]

# trunks, and every port labelled on metal4 at the lower end of its trunk or spine
dict for {net ys} $below {
    if {$net in {vss vdd pd en}} continue
    dict lappend reach $net {*}$ys
}
dict set trunks vss [lindex [dict get $shared vss] 0]
foreach net {vdd pd} {
    dict set trunks $net [lindex [dict get $shared $net] 0]
    dict set reach $net [dict get $below $net]
}
dict set reach vss [dict get $below vss]
dict for {net x} [dict filter $spines key kick mute vin mute_b hold_mid hold_top] {
    dict set trunks $net $x
}
dict for {net ys} $reach {
    if {$net in {vss vdd pd}} continue
    spine [dict get $trunks $net] [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
}
foreach net {vin vin_m v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd vss} {
    set x [dict get $trunks $net]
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
