drc off
snap internal
cellname rename (UNNAMED) core
load core

set verticals {}

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {n x y} {
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the inner pads of a stack are grown to the metals' minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# a vertical that would touch another on its layer stops the script
proc vertical {layer x y1 y2} {
    global verticals
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach v $verticals {
        lassign $v l vx vlo vhi
        if {$l eq $layer && abs($vx - $x) < 0.62 && $lo < $vhi + 0.62 && $hi > $vlo - 0.62} {
            error "$layer vertical at x $x meets the one at x $vx"
        }
    }
    lappend verticals [list $layer $x $lo $hi]
    vw $layer $x $lo $hi
}

proc pin {text layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $text c $layer
    port make
}

# kit device with its fixed box's lower left at (x, y); returns origin and fixed box
proc place {kind name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    set ab [instance list abutment]
    set fb [cellname property [instance list celldef] FIXED_BBOX]
    if {$fb eq ""} {
        set hx [expr {([lindex $ab 2] - [lindex $ab 0]) / 2.0}]
        set hy [expr {([lindex $ab 3] - [lindex $ab 1]) / 2.0}]
        set fb [list [expr {-$hx}] [expr {-$hy}] $hx $hy]
    }
    select clear
    return [list [expr {[lindex $ab 0] - [lindex $fb 0]}] [expr {[lindex $ab 1] - [lindex $fb 1]}] {*}$fb]
}

# tracks, rails and the pins met on each; a level shifter's nodes are ordered so that each of x and xb lies
# beside nets that move against its own disturbance
proc track {net} {
    global tracks ybase pitch
    return [expr {$ybase + [dict get $tracks $net] * $pitch}]
}

proc onto {net x} {
    global pins
    dict lappend pins $net $x
}

# one transistor of the row, ring on (x, 0); gate, drain and a signal source rise to their tracks
proc mos {name kind w l nf x g d s} {
    global rails gap lastring
    if {![dict exists $rails $s]} { set x [expr {$x + 0.8}] }
    set p [place $kind $name $x 0 w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 \
        viagate 0 gtc 0 full_metal 0]
    lassign $p ox oy fx1 fy1 fx2 fy2
    set rx1 [expr {$ox + $fx1}]
    set rx2 [expr {$ox + $fx2}]
    set ry1 [expr {$oy + $fy1}]
    set ry2 [expr {$oy + $fy2}]
    set lastring [list $rx1 $ry1 $rx2 $ry2]
    set step [expr {$l + 0.38}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$ox + ($i - $nf / 2.0) * $step}] }

    # small metal1 pieces of the smallest devices grown to the minimum area
    if {$l < 0.3} {
        set yb [expr {$oy - $w / 2.0 - 0.22}]
        rect metal1 [expr {$ox - 0.4}] [expr {$yb - 0.08}] [expr {$ox + 0.4}] [expr {$yb + 0.08}]
    }
    if {$w < 0.5} {
        set x0 [lindex $strips 0]
        set x1 [lindex $strips end]
        rect metal1 [expr {$x0 - 0.15}] [expr {$oy - 0.105}] [expr {$x0 + 0.3}] [expr {$oy + 0.105}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$oy - 0.105}] [expr {$x1 + 0.15}] [expr {$oy + 0.105}]
    }

    # gate out through the open top of the ring
    set gx [expr {$ox + (0.5 - $nf / 2.0) * $step}]
    set gy [expr {$oy + $w / 2.0 + 0.22}]
    set top [expr {$ry2 + 0.5}]
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$top + 0.15}]
    stack $gx $top 1 4
    vertical metal4 $gx $top [track $g]
    via 3 $gx [track $g]
    onto $g $gx

    # drain strips strapped on metal3
    set xd [expr {$rx2 + 0.6}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        via 2 [lindex $strips $i] $oy
        if {$w <= 0.5} { vw metal2 [lindex $strips $i] [expr {$oy - 0.1}] [expr {$oy + 0.1}] }
    }
    hw metal3 $oy [lindex $strips 0] $xd
    via 3 $xd $oy
    vertical metal4 $xd $oy [track $d]
    via 3 $xd [track $d]
    onto $d $xd

    # source strips down to a rail, or to a bus that rises
    set bottom [expr {$oy - $w / 2.0 + 0.1}]
    if {[dict exists $rails $s]} {
        set ys [dict get $rails $s]
        for {set i 1} {$i <= $nf} {incr i 2} {
            vw metal2 [lindex $strips $i] $bottom $ys
            via 2 [lindex $strips $i] $ys
        }
    } else {
        set ys [expr {$ry1 - 1.0}]
        set xs [expr {$rx1 - 0.6}]
        for {set i 1} {$i <= $nf} {incr i 2} { vw metal2 [lindex $strips $i] $bottom $ys }
        hw metal2 $ys $xs [lindex $strips [expr {$nf - 1 + $nf % 2}]]
        stack $xs $ys 2 4
        vertical metal4 $xs $ys [track $s]
        via 3 $xs [track $s]
        onto $s $xs
    }

    # ring: a pmos well follows its source, an nmos ring is vssa
    set tapx [lindex $strips 1]
    if {[string match *pmos $kind] || $s eq "vssa"} {
        rect metal1 [expr {$tapx - 0.15}] [expr {$ry1 - 0.6}] [expr {$tapx + 0.15}] $ry1
        via 1 $tapx [expr {$ry1 - 0.45}]
    } else {
        set tapx [lindex $strips 0]
        set yv [dict get $rails vssa]
        rect metal1 [expr {$tapx - 0.15}] [expr {$yv - 0.15}] [expr {$tapx + 0.15}] $ry1
        stack $tapx $yv 1 3
    }
    return [expr {$rx2 + $gap}]
}

proc via5 {x y} {
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# a gate driver's Miller capacitor in the row, next to its driver: the bottom plate (metal5) is the
# driver's inner gate, the top plate its bypass gate, each brought up to its track on metal4; the
# capacitor sits in the row because long parallel tracks between the drivers coupled one inner gate
# into the next
proc miller {name x top bottom} {
    global gap
    set size 6
    set span [expr {$size + 1.2}]
    place cap_cmim $name $x 0.0 w $size l $size wmax 31 lmax 31
    set xc [expr {$x + $span / 2.0}]
    set xb [expr {$xc - 1.5}]
    rect metal5 [expr {$xb - 0.8}] [expr {$span - 0.4}] [expr {$xb + 0.8}] [expr {$span + 1.2}]
    via 4 $xb [expr {$span + 1.2}]
    vertical metal4 $xb [expr {$span + 1.2}] [track $bottom]
    via 3 $xb [track $bottom]
    onto $bottom $xb
    set xt [expr {$xc + 1.5}]
    set yt [expr {$span + 3.0}]
    vw metal6 $xt [expr {$span / 2.0}] $yt 2.0
    via5 $xt $yt
    via 4 $xt $yt
    vertical metal4 $xt $yt [track $top]
    via 3 $xt [track $top]
    onto $top $xt
    return [expr {$x + $span + $gap}]
}

# floorplan
set gap 1.6
set pitch 0.6
set rails [dict create vdrv -2.0 vddd -3.2 vssa -4.4]
set nets {d xb code db x inb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b mg mgb
    fi fib fid fr frb frd cl clb cld vcl cl_out out rf in t1 t2 t3 t4 t5 vssa gf g4 g3 g2}
set tracks [dict create]
set i 0
foreach net $nets { dict set tracks $net $i; incr i }
set ybase 13.0
set pins [dict create]

# filter switches and their drivers
set x 0.0
set x [mos mp3 sg13_hv_pmos 4 0.5 1 $x fr frb vdrv]
set x [mos mn3 sg13_hv_nmos 2 0.6 1 $x fr frb vssa]
set x [mos mp4 sg13_hv_pmos 8 0.5 2 $x frb frd vdrv]
set x [mos mn4 sg13_hv_nmos 8 0.6 1 $x frb frd vssa]
set x [mos mr sg13_hv_nmos 10 0.6 4 $x frd out vssa]
set x [mos mw sg13_hv_nmos 7.5 0.6 4 $x fid out rf]
set x [mos mp2 sg13_hv_pmos 8 0.5 1 $x fib fid vdrv]
set x [mos mn2 sg13_hv_nmos 4 0.6 1 $x fib fid vssa]
set x [mos mp1 sg13_hv_pmos 2 0.5 1 $x fi fib vdrv]
set x [mos mn1 sg13_hv_nmos 1 0.6 1 $x fi fib vssa]

# trim bypass pairs, the pmos well on the follower side
set nodes {in t1 t2 t3 t4 t5}
foreach bit {0 1 2 3 4} nfn {8 4 2 1 1} wn {8 8 8 8 4} nfp {32 16 8 4 2} {
    set a [lindex $nodes $bit]
    set b [lindex $nodes [expr {$bit + 1}]]
    set x [mos mt$bit sg13_hv_nmos $wn 0.6 $nfn $x c$bit $b $a]
    set x [mos mtp$bit sg13_hv_pmos 7.875 0.5 $nfp $x c${bit}b $b $a]
}

# level shifters, each followed by the slew-limited drivers of its two bypass gates
for {set bit 0} {$bit < 5} {incr bit} {
    foreach net {code inb x xb d db} { dict set tracks ls${bit}_$net [dict get $tracks $net] }
    dict set tracks mg$bit [dict get $tracks mg]
    dict set tracks mg${bit}b [dict get $tracks mgb]
    set in ls${bit}_code
    set inb ls${bit}_inb
    set xn ls${bit}_x
    set xbn ls${bit}_xb
    set codepin($bit) [expr {$x - 0.8}]
    onto $in $codepin($bit)
    set x [mos mi2_$bit sg13_lv_nmos 0.3 1 1 $x $in $inb vssa]
    set x [mos mi1_$bit sg13_lv_pmos 0.3 0.5 1 $x $in $inb vddd]
    set x [mos mc_$bit sg13_hv_nmos 4 1 1 $x $inb vssa vssa]
    set x [mos mn1_$bit sg13_hv_nmos 3 0.6 2 $x $in $xn vssa]
    set x [mos mn2_$bit sg13_hv_nmos 3 0.6 2 $x $inb $xbn vssa]
    set x [mos mn5_$bit sg13_hv_nmos 1 0.6 1 $x $xbn $xn vssa]
    set x [mos mn6_$bit sg13_hv_nmos 1 0.6 1 $x $xn $xbn vssa]
    set well $x
    set x [mos mp1_$bit sg13_hv_pmos 0.3 1.5 1 $x $xbn $xn vdrv]
    set x [mos mp2_$bit sg13_hv_pmos 0.3 1.5 1 $x $xn $xbn vdrv]
    set x [mos mp3_$bit sg13_hv_pmos 4 0.5 1 $x $xn ls${bit}_d vdrv]

    # the three vdrv wells closer than NW.b are joined
    rect nwell [expr {$well - 0.77}] -0.77 [expr {$x - $gap + 0.77}] [expr {[lindex $lastring 3] + 0.77}]
    set x [mos mn3_$bit sg13_hv_nmos 2 0.6 1 $x $xn ls${bit}_d vssa]
    set x [mos mp4_$bit sg13_hv_pmos 4 0.5 1 $x $xbn ls${bit}_db vdrv]
    set x [mos mn4_$bit sg13_hv_nmos 2 0.6 1 $x $xbn ls${bit}_db vssa]
    foreach side {{} b} {
        set x [mos mgp1_$bit$side sg13_hv_pmos 0.5 1 1 $x ls${bit}_d$side mg$bit$side vdrv]
        set x [mos mgn1_$bit$side sg13_hv_nmos 0.3 2 1 $x ls${bit}_d$side mg$bit$side vssa]
        set x [mos mgp2_$bit$side sg13_hv_pmos 6 0.5 2 $x mg$bit$side c$bit$side vdrv]
        set x [mos mgn2_$bit$side sg13_hv_nmos 6 0.6 1 $x mg$bit$side c$bit$side vssa]
        set x [miller cm$bit$side $x c$bit$side mg$bit$side]
    }
}

# clamp switch and its driver
set x [mos mcn1 sg13_hv_nmos 1 0.6 1 $x cl clb vssa]
set x [mos mcp1 sg13_hv_pmos 2 0.5 1 $x cl clb vdrv]
set x [mos mcn2 sg13_hv_nmos 6 0.6 1 $x clb cld vssa]
set x [mos mcp2 sg13_hv_pmos 6 0.5 2 $x clb cld vdrv]
set x [mos ms sg13_hv_nmos 10 0.6 4 $x cld vcl cl_out]
set rowend $x
set ytop [track g2]

# a row of cap_cmim units: top plates joined on TopMetal1 and brought down to the top net,
# bottom plates joined on metal5
proc caps {prefix n size x0 y0 top bottom} {
    set span [expr {$size + 1.2}]
    set step [expr {$span + 1.0}]
    set yb [expr {$y0 - 1.2}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i * $step}]
        place cap_cmim $prefix$i $x $y0 w $size l $size wmax 31 lmax 31
        set xc [expr {$x + $span / 2.0}]
        rect metal5 [expr {$xc - 2.0}] $yb [expr {$xc + 2.0}] $y0
    }
    rect metal5 $x0 [expr {$yb - 0.5}] [expr {$x0 + ($n - 1) * $step + $span}] [expr {$yb + 0.5}]
    set yc [expr {$y0 + $span / 2.0}]
    hw metal6 $yc [expr {$x0 + $span / 2.0}] [expr {$x0 + ($n - 1) * $step + $span / 2.0}] 2.0
    set xt [expr {$x0 + $span / 2.0 + 4.0}]
    vw metal6 $xt $yc [expr {$yb - 3.0}] 2.0
    via5 $xt [expr {$yb - 3.0}]
    via 4 $xt [expr {$yb - 3.0}]
    vertical metal4 $xt [expr {$yb - 3.0}] [track $top]
    via 3 $xt [track $top]
    onto $top $xt
    return [list [expr {$x0 + $span / 2.0 - 4.0}] $yb]
}

# filter capacitor Cf, two units on vssa
set ycap [expr {$ytop + 6.0}]
lassign [caps cf 2 25.8 0.0 $ycap out vssa] xcf ycf
via 4 $xcf $ycf
vertical metal4 $xcf $ycf [track vssa]
via 3 $xcf [track vssa]
onto vssa $xcf

# rppd string: 59 units and two dummies in one row, every binary group common-centroid
# about bit 0's unit in the centre, the groups interleaved along the row
set xs0 59.5
set unit 2.6
set length 3.8
set half [expr {$length / 2 + 0.28}]
set yr [expr {$ytop + 1.2 + $half}]
set ybar [expr {$yr - $half}]
set ytbar [expr {$yr + $half}]
set topline [dict create b1 0 b2 1 b3 2 b4 3 f 4]
set count 61
set centre 30
# the outermost odd places go to bit 4, so the fixed part keeps 28 units
for {set k 0} {$k < $count} {incr k} {
    set xc($k) [expr {$xs0 + 1.0 + $k * $unit}]
    place rppd r$k [expr {$xc($k) - 1.0}] [expr {$yr - $length / 2 - 0.43}] w 2 l $length bar 0 guard 0
    set d [expr {abs($k - $centre)}]
    if {$d == 0} { set group b0
    } elseif {$d == $centre} { set group dummy
    } elseif {$d == $centre - 1} { set group b4
    } elseif {$d % 2 == 1} { set group f
    } elseif {$d % 4 == 2} { set group b4
    } elseif {$d % 8 == 4} { set group b3
    } elseif {$d % 16 == 8} { set group b2
    } else { set group b1 }
    lappend members($group) $k
}

proc down {k net} {
    global xc ybar
    vertical metal2 $xc($k) $ybar [track $net]
    via 2 $xc($k) [track $net]
    onto $net $xc($k)
}

# each group runs from its right end to its left, so rf ends next to the window switch
set ends {}
foreach group {b1 b2 b3 b4 f} inner {{} g2 g3 g4 gf} {
    set m [lsort -integer -decreasing $members($group)]
    for {set j 0} {$j < [llength $m] - 1} {incr j} {
        set k1 [lindex $m $j]
        set k2 [lindex $m [expr {$j + 1}]]
        if {$j % 2 == 0} {
            set yt [expr {$ytbar + 1.2 + [dict get $topline $group] * $pitch}]
            set yend $ytbar
        } else {
            set yt [track $inner]
            set yend $ybar
        }
        foreach k [list $k1 $k2] {
            vertical metal2 $xc($k) $yend $yt
            via 2 $xc($k) $yt
        }
        hw metal3 $yt $xc($k1) $xc($k2)
    }
    dict set ends $group [list [lindex $m 0] [lindex $m end]]
}
down $centre t1
down [lindex [dict get $ends b1] 0] t1
down [lindex [dict get $ends b1] 1] t2
down [lindex [dict get $ends b2] 0] t2
down [lindex [dict get $ends b2] 1] t3
down [lindex [dict get $ends b3] 0] t3
down [lindex [dict get $ends b3] 1] t4
down [lindex [dict get $ends b4] 0] t4
down [lindex [dict get $ends b4] 1] t5
down [lindex [dict get $ends f] 0] t5
down [lindex [dict get $ends f] 1] rf

# bit 0's top end is the filter input
set xin [expr {$xc($centre) + 0.5}]
stack $xin $ytbar 2 4
vertical metal4 $xin $ytbar [track in]
via 3 $xin [track in]
onto in $xin

# dummies shorted to vssa
foreach k [list 0 [expr {$count - 1}]] {
    vw metal2 $xc($k) $ybar $ytbar
    down $k vssa
}

# clamp capacitor Ccl, four units; its bottom plate is the clamp input
set xccl [expr {$xc([expr {$count - 1}]) + 4.0}]
lassign [caps ccl 4 30.2 $xccl $ycap cl_out cl_in] xcl ycl
pin cl_in metal5 $xcl $ycl

# supply rails and their ties
set xr0 -3.0
set xr1 [expr {max($rowend, $xccl + 4 * 32.4)}]
dict for {net y} $rails { hw metal3 $y $xr0 $xr1 0.8 }
set xv [expr {$xr0 + 0.6}]
vertical metal4 $xv [dict get $rails vssa] [track vssa]
via 3 $xv [dict get $rails vssa]
via 3 $xv [track vssa]
onto vssa $xv

# channel tracks
dict for {net xs} $pins {
    set x1 [tcl::mathfunc::min {*}$xs]
    hw metal3 [track $net] $x1 [tcl::mathfunc::max [expr {$x1 + 0.6}] {*}$xs]
}

# ports
pin lpf_in metal3 $xin [track in]
pin lpf_out metal3 [lindex [dict get $pins out] 0] [track out]
pin cl_out metal3 [lindex [dict get $pins cl_out] 0] [track cl_out]
foreach net {fi fr cl vcl} { pin $net metal3 [lindex [dict get $pins $net] 0] [track $net] }
for {set bit 0} {$bit < 5} {incr bit} { pin code$bit metal3 $codepin($bit) [track ls${bit}_code] }
foreach net {vdrv vddd vssa} { pin $net metal3 [expr {$xr0 + 0.2}] [dict get $rails $net] }

select top cell
gds write core_magic.gds
puts "core: [box values]"
quit -noprompt
