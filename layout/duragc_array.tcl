# run from the project root, writes build/layout/duragc_array.gds
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/duragc_array.tcl

cellname rename (UNNAMED) duragc_array
load duragc_array
units internal
snap internal
drc off

# coordinates in um, on the 5 nm internal grid
proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vline {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }
proc pad {layer x y dx dy} { rect $layer [expr {$x - $dx / 2.0}] [expr {$y - $dy / 2.0}] [expr {$x + $dx / 2.0}] [expr {$y + $dy / 2.0}] }

proc via1 {x y} { pad m1 $x $y 0.32 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 0.26 }
proc via2 {x y} { pad m2 $x $y 0.28 0.38; pad m3 $x $y 0.34 0.34; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad m3 $x $y 0.38 0.32; pad m4 $x $y 0.34 0.34; pad via3 $x $y 0.32 0.32 }

# m2 up to m4, with the metal 3 pad large enough for its minimum area
proc stack24 {x y} { via2 $x $y; via3 $x $y; pad m3 $x $y 0.5 0.5 }

proc tap {kind x1 x2 y} {
    rect ${kind}diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}diffcont [expr {$x1 + 0.15}] [expr {$y - 0.22}] [expr {$x2 - 0.15}] [expr {$y - 0.05}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.3}] [expr {$x2 - 0.05}] [expr {$y + 0.3}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + 0.05}] [expr {$x2 - 0.2}] [expr {$y + 0.22}]
    rect m1 $x1 [expr {$y - 0.03}] $x2 [expr {$y + 0.3}]
}

proc label_at {name layer x y} {
    pad $layer $x $y 0.3 0.3
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc device {type params} {
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$params
    set cell [instance list celldef probe]
    select cell probe
    delete
    select clear
    return $cell
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# kit cells
set unitcap [device sky130_fd_pr__cap_mim_m3_1 {w 9.85 l 9.85}]
set nfet(A) [device sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 guard 0 topc 0 botc 1 full_metal 1}]
set nfet(B) [device sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 0.15 guard 0 topc 0 botc 1 full_metal 1}]
set pfet(A) [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 guard 0 topc 1 botc 0 full_metal 1}]
set pfet(B) [device sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 guard 0 topc 1 botc 0 full_metal 1}]
set nfet(Z) $nfet(A)
set pfet(Z) [device sky130_fd_pr__pfet_01v8 {w 2 l 0.35 guard 0 topc 1 botc 0 full_metal 1}]
set invn [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0 full_metal 1}]
set invp [device sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0 topc 0 botc 1 full_metal 1}]

# offsets from each generated device's origin to the edge of its diffusion
set nfet_bottom(A) -0.345
set nfet_bottom(B) -0.095
set pfet_top(A) 0.82
set pfet_top(B) 0.32
set nfet_bottom(Z) $nfet_bottom(A)
set pfet_top(Z) $pfet_top(A)
set invp_top 0.6
set invn_top 0.055

# band rows, gate pfets ending at y 0 and nfets starting at y 1.3
set YP 0.0
set YN 1.3
set ptap_top 3.0
set ntap_y -2.6
set YI -3.3
set YNI -5.4
set ptap_bottom -6.42
set sel_y -2.6
set selb_y -1.8
set top_y 7.6
proc rail_y {k} { return [expr {3.9 + 0.7 * $k}] }
proc clock_y {k} { return [expr {-7.3 - 0.7 * $k}] }
proc track_y {j} { return [expr {8.6 + 0.7 * $j}] }
set clocks {p1 p1b p1e p1eb p2 p2b}
set rail_of {busp 0 busn 1 vcm 2 outp 3 outn 3 fbp 4 fbn 4}
set band_left -2.2
set band_right 122.2

# array grid, interior rows and columns 0 to 5 with the dummy ring at -1 and 6
set PX 13.0
set PY 14.0
set trim 10.0
set balance 43.0
proc colx {c} { return [expr {27.5 + $::PX * $c}] }
proc rowy {r} { return [expr {52.2 + $::PY * $r}] }
proc gapy {g} { return [expr {[rowy $g] - 7.0}] }

# straps by x and net, with a transmission gate between neighbours
set straps {}
set gates {}
proc strap {x net} { lappend ::straps [list $x $net] }
proc tgate {x type gn gp} { lappend ::gates [list $x $type $gn $gp] }

foreach {x net} {0 fbp 1.5 outp 3 sump 4.5 outp 6 fbp 7.5 vcm} { strap $x $net }
foreach {x type gn gp} {0.75 A p2 p2b 2.25 A p1e p1eb 3.75 Z p1e p1eb 5.25 A p2 p2b 6.75 A p1 p1b} { tgate $x $type $gn $gp }

set inverters {}
for {set i 0} {$i < 16} {incr i} {
    set s [expr {9.0 + 6.0 * $i + ($i >= 8 ? 6.0 : 0.0)}]
    if {$i == 0} { set sel vdd; set selb vss } else { set sel "sel\[$i\]"; set selb "selb$i" }
    if {$i % 2 == 0} {
        set order [list busp "bp$i" vcm "bn$i" busn]
    } else {
        set order [list busn "bn$i" vcm "bp$i" busp]
    }
    foreach k {0 1 2 3 4} net $order { strap [expr {$s + 1.5 * $k}] $net }
    tgate [expr {$s + 0.75}] A $sel $selb
    tgate [expr {$s + 2.25}] B $selb $sel
    tgate [expr {$s + 3.75}] B $selb $sel
    tgate [expr {$s + 5.25}] A $sel $selb
    if {$i > 0} { lappend inverters [list $i [expr {$s + 2.7}]] }
}

# bus short in the middle, four gates in parallel
foreach {x net} {58.5 busn 60 busp 61.5 busn} { strap $x $net }
foreach x {57.75 59.25 60.75 62.25} { tgate $x A p2 p2b }

foreach {x net} {112.5 vcm 114 fbn 115.5 outn 117 sumn 118.5 outn 120 fbn} { strap $x $net }
foreach {x type gn gp} {113.25 A p1 p1b 114.75 A p2 p2b 116.25 Z p1e p1eb 117.75 A p1e p1eb 119.25 A p2 p2b} { tgate $x $type $gn $gp }

# wells and taps
rect nwell [expr {$band_left - 0.3}] -4.7 [expr {$band_right + 0.3}] 0.55
tap psub $band_left $band_right $ptap_top
tap nsub $band_left $band_right $ntap_y
tap psub $band_left $band_right $ptap_bottom
set vss_m1 [expr {$ptap_top + 0.135}]
set vdd_m1 [expr {$ntap_y + 0.135}]

# transmission gates
set count 0
foreach g $gates {
    lassign $g x type gn gp
    place $nfet($type) "mn$count" $x [expr {$YN - $nfet_bottom($type)}]
    place $pfet($type) "mp$count" $x [expr {$YP - $pfet_top($type)}]
    incr count

    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.2}] [expr {$YN + 0.1}] [expr {$x + $side * 0.91}] [expr {$YN + 0.4}]
        via1 [expr {$x + $side * 0.75}] [expr {$YN + 0.25}]
        rect m1 [expr {$x + $side * 0.3}] [expr {$YP - 0.65}] [expr {$x + $side * 0.91}] [expr {$YP - 0.35}]
        via1 [expr {$x + $side * 0.75}] [expr {$YP - 0.5}]
    }

    set xn [expr {$x - 0.2}]
    set yn [expr {$YN - 0.31}]
    rect m1 [expr {$x - 0.36}] [expr {$YN - 0.39}] [expr {$x + 0.145}] [expr {$YN - 0.16}]
    via1 $xn $yn
    set xp [expr {$x + 0.2}]
    set yp [expr {$YP + 0.33}]
    rect m1 [expr {$x - 0.155}] [expr {$YP + 0.205}] [expr {$x + 0.36}] [expr {$YP + 0.435}]
    via1 $xp $yp

    foreach {gx gy net} [list $xn $yn $gn $xp $yp $gp] {
        switch -glob -- $net {
            vdd { vline m2 $gx $gy $vdd_m1 0.14; via1 $gx $vdd_m1 }
            vss { vline m2 $gx $gy $vss_m1 0.14; via1 $gx $vss_m1 }
            selb* { vline m2 $gx $gy $selb_y 0.14; via2 $gx $selb_y }
            sel* { vline m2 $gx $gy $sel_y 0.14; via2 $gx $sel_y }
            default {
                set k [lsearch $clocks $net]
                vline m2 $gx $gy [clock_y $k] 0.14
                via2 $gx [clock_y $k]
            }
        }
    }
}

# select inverters, one per unit, with short select jumpers over the pair
foreach inv $inverters {
    lassign $inv i x
    place $invp "ip$i" $x [expr {$YI - $invp_top}]
    place $invn "in$i" $x [expr {$YNI - $invn_top}]
    rect m1 [expr {$x - 0.145}] [expr {$YNI + 0.16}] [expr {$x + 0.145}] [expr {$YI - 1.045}]
    rect m1 [expr {$x - 0.335}] $YI [expr {$x - 0.105}] $ntap_y
    rect m1 [expr {$x - 0.335}] [expr {$YNI - 0.42}] [expr {$x - 0.105}] [expr {$ptap_bottom + 0.2}]
    set gate_y [expr {($YI - 1.16 + $YNI + 0.275) / 2.0}]
    via1 [expr {$x - 0.25}] $gate_y
    vline m2 [expr {$x - 0.25}] $gate_y $sel_y 0.14
    via1 [expr {$x + 0.22}] [expr {$YI - 0.42}]
    via1 [expr {$x + 0.22}] [expr {$YNI - 0.21}]
    vline m2 [expr {$x + 0.22}] [expr {$YNI - 0.21}] -3.05 0.14
    hline m2 [expr {$x + 0.15}] [expr {$x + 0.92}] -3.05 0.14
    vline m2 [expr {$x + 0.85}] -3.12 $selb_y 0.14
    hline m3 [expr {$x - 2.3}] [expr {$x + 2.4}] $sel_y 0.3
    hline m3 [expr {$x - 1.8}] [expr {$x + 2.9}] $selb_y 0.3
    label_at "sel\[$i\]" m3 [expr {$x - 2.0}] $sel_y
}

foreach k {0 1 2 3 4 5} net $clocks {
    hline m3 0.0 120.0 [clock_y $k] 0.3
    label_at $net m3 0.3 [clock_y $k]
}

# straps, rails and jumpers
set rise_x [dict create]
foreach s $straps {
    lassign $s x net
    switch -glob -- $net {
        busp - busn - vcm - outp - outn {
            set y [rail_y [dict get $rail_of $net]]
            vline m2 $x [expr {$YP - 0.66}] [expr {$y + 0.19}] 0.2
            via2 $x $y
        }
        fbp - fbn {
            set y [rail_y [dict get $rail_of $net]]
            vline m2 $x [expr {$YP - 0.66}] [expr {$y + 0.19}] 0.2
            via2 $x $y
            # only the inner strap of each pair rises to the channel
            if {$x == 6 || $x == 114} {
                vline m2 $x $y $top_y 0.2
                stack24 $x $top_y
                dict set rise_x $net $x
            }
        }
        sump - sumn {
            vline m2 $x [expr {$YP - 0.66}] 2.3 0.2
            stack24 $x 2.3
        }
        default {
            vline m2 $x [expr {$YP - 0.66}] $top_y 0.2
            stack24 $x $top_y
            dict set rise_x $net $x
        }
    }
}
hline m3 8.5 111.5 [rail_y 0] 0.3
hline m3 8.5 111.5 [rail_y 1] 0.3
hline m3 7.3 112.7 [rail_y 2] 0.3
hline m3 1.3 4.7 [rail_y 3] 0.3
hline m3 115.3 118.7 [rail_y 3] 0.3
hline m3 -0.2 6.2 [rail_y 4] 0.3
hline m3 113.8 120.2 [rail_y 4] 0.3
label_at busp m3 30.0 [rail_y 0]
label_at busn m3 30.0 [rail_y 1]
label_at vcm m3 30.0 [rail_y 2]
label_at outp m3 3.0 [rail_y 3]
label_at outn m3 117.0 [rail_y 3]
label_at vdd m1 30.0 [expr {$ntap_y + 0.135}]
label_at vss m1 30.0 [expr {$ptap_top + 0.135}]

# p units and their mirrored n twins, code pairs in quads about the centre
set where [dict create fbp {2 2} bp0 {3 3} fbn {2 3} bn0 {3 2}]
set unit 1
foreach quad {{1 2} {2 1} {1 1} {0 2} {2 0} {0 1} {1 0} {0 0}} {
    lassign $quad r c
    if {($r + $c) % 2 == 0} {
        set first [list $r $c]; set second [list [expr {5 - $r}] [expr {5 - $c}]]
    } else {
        set first [list $r [expr {5 - $c}]]; set second [list [expr {5 - $r}] $c]
    }
    foreach spot [list $first $second] {
        if {$unit > 15} break
        lassign $spot r1 c1
        dict set where "bp$unit" [list $r1 $c1]
        dict set where "bn$unit" [list $r1 [expr {5 - $c1}]]
        incr unit
    }
}

set taken [dict create]
dict for {net spot} $where { dict set taken $spot $net }

# capacitor units, the dummy ring and the two spare interior spots
for {set r -1} {$r <= 6} {incr r} {
    for {set c -1} {$c <= 6} {incr c} {
        set x [colx $c]
        set y [rowy $r]
        if {[dict exists $taken [list $r $c]]} {
            set net [dict get $taken [list $r $c]]
            place $unitcap "c$net" $x $y
            continue
        }
        place $unitcap "dummy_${r}_$c" $x $y
        rect m4 [expr {$x + 3.9}] [expr {$y - 1.0}] [expr {$x + 5.5}] [expr {$y + 1.0}]
        if {$r == 5} { rect m3 [expr {$x - 5.0}] [expr {$y + 5.0}] [expr {$x + 5.0}] [expr {[rowy 6] - 5.0}] }
    }
}
rect m3 [expr {[colx -1] - 5.855}] [expr {[rowy -1] - 5.125}] [expr {[colx 6] + 5.855}] [expr {[rowy -1] + 5.125}]
rect m3 [expr {[colx -1] - 5.855}] [expr {[rowy 6] - 5.125}] [expr {[colx 6] + 5.855}] [expr {[rowy 6] + 5.125}]
rect m3 [expr {[colx -1] - 5.855}] [rowy -1] [expr {[colx -1] + 5.855}] [rowy 6]
rect m3 [expr {[colx 6] - 5.855}] [rowy -1] [expr {[colx 6] + 5.855}] [rowy 6]

# dummy ring to vss down both ends of the band
foreach {x edge} [list -1.5 [expr {[colx -1] - 5.8}] 121.5 [expr {[colx 6] + 5.8}]] {
    hline m3 $x $edge [rowy -1] 1.0
    via2 $x [rowy -1]
    vline m2 $x [rowy -1] [expr {$ptap_bottom + 0.135}] 0.3
    via1 $x $vss_m1
    via1 $x [expr {$ptap_bottom + 0.135}]
}

# summing strips on metal 4 in the row gaps, sump in even gaps and sumn in odd ones
for {set g 0} {$g <= 6} {incr g} {
    if {$g % 2 == 0} {
        hline m4 2.5 [expr {[colx 6] + 3.0}] [gapy $g] 1.0
    } else {
        hline m4 [expr {[colx -1] - 3.0}] 117.5 [gapy $g] 1.0
    }
}
vline m4 3.0 2.3 [expr {[gapy 6] + 0.5}] 1.0
vline m4 117.0 2.3 [expr {[rowy 6] + 9.125}] 1.0

# sumn has one strip fewer than sump. This plate over the ring's vss gives both nodes the same capacitance to vss.
rect m3 [expr {[colx -1] - 5.855}] [expr {[rowy 6] + 5.0}] [expr {[colx 6] + 5.855}] [expr {[rowy 6] + 9.625}]
rect m4 [expr {117.5 - $balance}] [expr {[rowy 6] + 5.625}] 117.5 [expr {[rowy 6] + 9.125}]
label_at sump m4 3.0 20.0
label_at sumn m4 117.0 20.0

# top plate stubs to the strips, bottom plates down to their own channel tracks
set track 0
foreach net [concat fbp fbn [lsort -dictionary [dict keys $where bp*]] [lsort -dictionary [dict keys $where bn*]]] {
    lassign [dict get $where $net] r c
    set x [colx $c]
    set y [rowy $r]
    set up [expr {(($r % 2 == 0) == [string match *p* $net]) ? 0 : 1}]
    if {$up} {
        rect m4 [expr {$x - 1.73}] [expr {$y + 4.6}] [expr {$x + 0.27}] [expr {$y + 6.6}]
    } else {
        rect m4 [expr {$x - 1.73}] [expr {$y - 6.6}] [expr {$x + 0.27}] [expr {$y - 4.6}]
    }

    set drop [expr {$x + 3.5 - 0.5 * $r}]
    set ty [track_y $track]
    via2 [expr {$x + 4.85}] [expr {$y - 4.5}]
    hline m2 [expr {$drop - 0.1}] [expr {$x + 4.85}] [expr {$y - 4.5}] 0.2
    vline m2 $drop $ty [expr {$y - 4.4}] 0.2
    via2 $drop $ty
    set rise [dict get $rise_x $net]
    set left [expr {min($drop, $rise) - 0.19}]
    hline m3 $left [expr {max(max($drop, $rise) + 0.19, $left + 0.9)}] $ty 0.3
    via3 $rise $ty
    vline m4 $rise $top_y $ty 0.4
    incr track
}

# Each feedback plate reaches under the other side's summing strip. In differential operation this cancels
# the coupling of the autozero gates, whose source and drain strips lie side by side.
foreach {net sign} {fbp 1 fbn -1} {
    lassign [dict get $where $net] r c
    set x [colx $c]
    set edge [expr {[rowy $r] + $sign * 5.0}]
    set reach [expr {[rowy $r] + $sign * 7.6}]
    rect m3 [expr {$x - 5.0}] $edge [expr {$x - 5.0 + $trim}] $reach
}

select top cell
file mkdir build/layout
gds write build/layout/duragc_array.gds
quit -noprompt
