# Gain-loop core (peakdet, storage, limgm) drawn from the xschem netlists in build/xschem/units (one instance per unit).
# Every device comes from the kit's generators with the size its netlist gives. The devices
# stand in rows. A terminal leaves its device on a vertical Metal2 strap (gates and resistor
# tops upwards, everything else downwards) to a Metal3 track of its own net in the channel
# beside the row, and every net that has more than one track, or is a port, joins them on a
# Metal4 spine to the right of the rows, where its port label sits.

set root [pwd]
file mkdir build/layout
cd build/layout

set gap 1.0
set pitch 0.6
set spine_pitch 0.8
set margin 1.2
set row_width 140
set blocked {}
set quiet {}

# Numbers and netlists

proc snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc micron {value} {
    if {[string index $value end] eq "u"} {
        return [string range $value 0 end-1]
    }
    return [expr {$value * 1e6}]
}

proc read_netlist {cell} {
    global devices ports
    set devices [dict create]
    set fp [open $::root/build/xschem/units/$cell.spice]
    foreach line [split [read $fp] \n] {
        if {[string match ".subckt *" $line]} {
            set ports [lrange $line 2 end]
            continue
        }
        if {![string match {X*} $line]} continue
        set nets {}
        set params [dict create]
        set model ""
        foreach word [lrange $line 1 end] {
            if {[string match "*=*" $word]} {
                lassign [split $word =] key value
                dict set params $key $value
            } elseif {[string match "sg13_*" $word] || $word in {rppd rhigh cap_cmim}} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        dict set devices [lindex $line 0] [list $model $nets $params]
    }
    close $fp
}

# Geometry of a generated cell, read back from its own file: labels and the placement box

proc cell_geometry {def} {
    global geometry
    if {[info exists geometry($def)]} {return $geometry($def)}
    load $def
    save $def
    set fp [open $def.mag]
    set scale 0.01
    set section ""
    set labels {}
    set fixed {}
    set xmin 1e9
    set ymin 1e9
    foreach line [split [read $fp] \n] {
        set word [lindex $line 0]
        if {$word eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {$word eq "<<"} {
            set section [lindex $line 1]
        } elseif {$word eq "rect" && $section ne "checkpaint"} {
            set xmin [expr {min($xmin, [lindex $line 1] * $scale)}]
            set ymin [expr {min($ymin, [lindex $line 2] * $scale)}]
        } elseif {$word eq "rlabel"} {
            lappend labels [lindex $line end] \
                [list [expr {[lindex $line 2] * $scale}] [expr {[lindex $line 3] * $scale}]]
        } elseif {[string match "string FIXED_BBOX*" $line]} {
            foreach v [lrange $line 2 end] {lappend fixed [expr {$v * $scale}]}
        }
    }
    close $fp
    if {$fixed eq {}} {set fixed [list $xmin $ymin]}
    set geometry($def) [list $labels [lrange $fixed 0 1]]
    return $geometry($def)
}

# Paint helpers, in um

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strap {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
}

# Metal2 up to Metal5 at one point
proc stack {x y} {
    foreach layer {metal2 metal3 metal4 metal5} {square $layer $x $y 0.2}
    foreach via {via2 via3 via4} {square $via $x $y 0.1}
}

# Devices. Each returns its terminals as {net x y up}, all on Metal2, up = 1 for a strap
# to the channel above.

# A Metal1 tab from the guard ring's lower left corner up to a Metal2 pad
proc bulk_tab {net labels fixed ox oy} {
    set bx [expr {$ox + [lindex $fixed 0]}]
    set by [expr {$oy + [lindex [dict get $labels B] 1]}]
    rect metal1 [expr {$bx - 0.15}] [expr {$by - 0.55}] [expr {$bx + 0.15}] $by
    square via1 $bx [expr {$by - 0.3}] 0.1
    square metal2 $bx [expr {$by - 0.3}] 0.2
    return [list $net $bx [expr {$by - 0.3}] 0]
}

proc place_mos {name model nets params x y} {
    set w [micron [dict get $params w]]
    set l [micron [dict get $params l]]
    set nf [dict get $params ng]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w [snap [expr {$w / $nf}]] l $l nf $nf guard 1
    return [mos_terminals $name $nets $nf $x $y]
}

proc mos_terminals {name nets nf x y} {
    global top
    lassign [cell_geometry [instance list celldef $name]] labels fixed
    load $top
    lassign $nets drain gate source bulk
    set ox [expr {$x - [lindex $fixed 0]}]
    set oy [expr {$y - [lindex $fixed 1]}]
    if {$nf == 1} {
        set first [dict get $labels D]
        set next [dict get $labels S]
    } else {
        set first [dict get $labels D0]
        set next [dict get $labels S1]
    }
    set step [expr {[lindex $next 0] - [lindex $first 0]}]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        # with an even finger count the drain takes the inner strips, each shared by two
        # fingers, so it carries half the junction area of the outer ones
        if {$nf % 2} {
            set net [expr {$i % 2 ? $source : $drain}]
        } else {
            set net [expr {$i % 2 ? $drain : $source}]
        }
        set cx [expr {$ox + [lindex $first 0] + $i * $step}]
        set cy [expr {$oy + [lindex $first 1]}]
        lappend terminals [list $net $cx $cy 0]
        # a narrow device's end strips are under Metal2's minimum area: widen them outwards
        if {$i == 0} {
            rect metal2 [expr {$cx - 0.5}] [expr {$cy - 0.2}] [expr {$cx + 0.1}] [expr {$cy + 0.2}]
        } elseif {$i == $nf} {
            rect metal2 [expr {$cx - 0.1}] [expr {$cy - 0.2}] [expr {$cx + 0.5}] [expr {$cy + 0.2}]
        }
    }

    # gates: a Metal2 bar beyond the contacts at each end of the fingers, clear of the drain
    # and source strips, so the small contact pads are never left alone
    set gates {}
    dict for {label at} $labels {
        if {[regexp {^G[0-9]*$} $label]} {
            lappend gates [expr {$ox + [lindex $at 0]}]
            set gy [expr {$oy + [lindex $at 1]}]
        }
    }
    set ga [tcl::mathfunc::min {*}$gates]
    set gb [tcl::mathfunc::max {*}$gates]
    set centre [expr {$oy + [lindex $first 1]}]
    foreach end [list $gy [expr {2 * $centre - $gy}]] {
        set bar [expr {$end + ($end > $centre ? 0.6 : -0.6)}]
        foreach gx $gates {
            rect metal2 [expr {$gx - 0.1}] [expr {min($end, $bar)}] [expr {$gx + 0.1}] [expr {max($end, $bar)}]
        }
        rect metal2 [expr {$ga - 0.1}] [expr {$bar - 0.1}] [expr {$gb + 0.1}] [expr {$bar + 0.1}]
    }
    lappend terminals [list $gate $ga [expr {$gy + 0.6}] 1]

    # bulk: a Metal1 tab under the ring's lower left corner
    lappend terminals [bulk_tab $bulk $labels $fixed $ox $oy]
    return $terminals
}

proc place_res {name model nets params x y} {
    global top
    set w [micron [dict get $params w]]
    set l [micron [dict get $params l]]
    lassign $nets top_net bottom_net body
    box ${x}um ${y}um ${x}um ${y}um
    if {$body eq "vss"} {
        magic::gencell sg13g2::$model $name w $w l $l bar 0 guard 0
    } else {
        # body on an n-well of its own, tied to the body net
        magic::gencell sg13g2::$model $name w $w l $l bar 0 guard 1 n_guard 1
    }
    lassign [cell_geometry [instance list celldef $name]] labels fixed
    load $top
    set ox [expr {$x - [lindex $fixed 0]}]
    set oy [expr {$y - [lindex $fixed 1]}]
    set r1 [dict get $labels R1]
    set r2 [dict get $labels R2]
    foreach end [list $r1 $r2] {
        square metal2 [expr {$ox + [lindex $end 0]}] [expr {$oy + [lindex $end 1]}] 0.2
    }
    set terminals [list \
        [list $top_net [expr {$ox + [lindex $r1 0]}] [expr {$oy + [lindex $r1 1]}] 1] \
        [list $bottom_net [expr {$ox + [lindex $r2 0]}] [expr {$oy + [lindex $r2 1]}] 0]]
    if {$body ne "vss"} {
        lappend terminals [bulk_tab $body $labels $fixed $ox $oy]
    }
    return $terminals
}

# MIM: bottom plate out on a Metal5 tab below, top plate on a TopMetal1 tab above,
# each brought down to Metal2 by a via stack
proc place_cap {name nets params x y} {
    global top
    set w [micron [dict get $params w]]
    set l [micron [dict get $params l]]
    lassign $nets top_net bottom_net
    set y0 [expr {$y + 1.6}]
    box ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l lmax 100 wmax 100
    lassign [cell_geometry [instance list celldef $name]] labels fixed
    load $top
    set size [expr {-2 * [lindex $fixed 0]}]
    set cx [expr {$x + $size / 2}]
    set y1 [expr {$y0 + $size}]

    lappend ::blocked [list [expr {$x - 1}] [expr {$y - 1}] [expr {$x + $size + 1}] [expr {$y1 + 3}]]
    rect metal5 [expr {$cx - 0.5}] $y [expr {$cx + 0.5}] [expr {$y0 + 0.1}]
    stack $cx [expr {$y + 0.5}]

    rect metal6 [expr {$cx - 0.9}] [expr {$y1 - 2.5}] [expr {$cx + 0.9}] [expr {$y1 + 2.6}]
    square metal5 $cx [expr {$y1 + 1.6}] 0.5
    square via5 $cx [expr {$y1 + 1.6}] 0.31
    stack $cx [expr {$y1 + 1.6}]
    return [list [list $bottom_net $cx [expr {$y + 0.5}] 0] [list $top_net $cx [expr {$y1 + 1.6}] 1]]
}

proc place {name x y} {
    global devices
    lassign [dict get $devices $name] model nets params
    switch -glob -- $model {
        sg13_* {return [place_mos $name $model $nets $params $x $y]}
        cap_cmim {return [place_cap $name $nets $params $x $y]}
        default {return [place_res $name $model $nets $params $x $y]}
    }
}

# A dummy is the named device's twin with every terminal on the supply its bulk is on
proc dummy {like} {
    global devices dummies
    lassign [dict get $devices $like] model nets params
    set rail [lindex $nets 3]
    set name "XDUMMY[incr dummies]"
    dict set devices $name [list $model [list $rail $rail $rail $rail] $params]
    return $name
}

# Rows and wiring

proc net_count {names up} {
    global devices
    set nets {}
    foreach name $names {
        lassign [dict get $devices $name] model terminals
        switch -glob -- $model {
            sg13_* {
                if {$up} {set list [lindex $terminals 1]} else {set list [lreplace $terminals 1 1]}
            }
            cap_cmim {set list [lindex $terminals [expr {$up ? 0 : 1}]]}
            default {
                if {$up} {
                    set list [lindex $terminals 0]
                } else {
                    set list [lindex $terminals 1]
                    if {[lindex $terminals 2] ne "vss"} {lappend list [lindex $terminals 2]}
                }
            }
        }
        foreach net $list {if {$net ni $nets} {lappend nets $net}}
    }
    set count [llength $nets]
    foreach net $nets {if {$net in $::quiet} {incr count 2}}
    return $count
}

# Space to the next device in a row. N-wells keep their 0.62 um apart, and one whose
# body is not vdd its 1.8 um from every other.
proc spacing {name} {
    global devices gap
    lassign [dict get $devices $name] model nets
    if {$model ne "sg13_lv_pmos"} {return $gap}
    if {[lindex $nets 3] ne "vdd"} {return [expr {$gap + 2.4}]}
    return [expr {$gap + 0.5}]
}

# Kind of a device, and its width in a row, roughly, for filling rows
proc kind {name} {
    global devices
    set model [lindex [dict get $devices $name] 0]
    switch -glob -- $model {
        sg13_lv_nmos {return nmos}
        sg13_lv_pmos {return pmos}
        cap_cmim {return cap}
        default {return res}
    }
}

proc estimate {name} {
    global devices gap
    lassign [dict get $devices $name] model nets params
    set w [micron [dict get $params w]]
    switch [kind $name] {
        res {return [expr {$w + 3 + $gap}]}
        cap {return [expr {$w + 2 + $gap}]}
        default {
            set l [micron [dict get $params l]]
            set nf [dict get $params ng]
            return [expr {$nf * ($l + 0.4) + 2 + $gap}]
        }
    }
}

# Draw a device as equal parallel parts, to interleave them with another device's
proc divide {name parts} {
    global devices
    lassign [dict get $devices $name] model nets params
    set w [micron [dict get $params w]]
    dict set params w [expr {$w / $parts}]u
    dict unset devices $name
    for {set i 1} {$i <= $parts} {incr i} {
        dict set devices ${name}_$i [list $model $nets $params]
    }
}

# A row of names, dummies (dummy:NAME) and "*KIND" for all devices of that kind that no
# row names, spread over as many rows as they need. A flipped resistor has its second
# net at the top, which LVS allows since its ends are alike.
proc draw {cell rows labels {splits {}} {flips {}}} {
    global top gap pitch spine_pitch margin ports devices row_width blocked
    set top $cell
    set blocked {}
    load $top
    read_netlist $cell
    foreach {name parts} $splits {divide $name $parts}
    foreach name $flips {
        lassign [dict get $devices $name] model nets params
        set nets [lreplace $nets 0 1 [lindex $nets 1] [lindex $nets 0]]
        dict set devices $name [list $model $nets $params]
    }
    set named {}
    foreach row $rows {
        foreach name $row {lappend named $name}
    }
    set floorplan {}
    foreach row $rows {
        set names {}
        set width 0
        foreach name $row {
            if {[string match "dummy:*" $name]} {
                lappend names [dummy [string range $name 6 end]]
            } elseif {[string match {\**} $name]} {
                foreach other [lsort -dictionary [dict keys $devices]] {
                    if {$other in $named || [string match XDUMMY* $other]} continue
                    if {[kind $other] ne [string range $name 1 end]} continue
                    set width [expr {$width + [estimate $other]}]
                    if {$width > $row_width && $names ne {}} {
                        lappend floorplan $names
                        set names {}
                        set width [estimate $other]
                    }
                    lappend names $other
                }
            } else {
                lappend names $name
            }
        }
        lappend floorplan $names
    }
    load $top
    set placed [concat {*}$floorplan]
    dict for {name value} $devices {
        set n [llength [lsearch -all -exact $placed $name]]
        if {$n != 1} {error "$cell: $name is placed $n times"}
    }

    # place the rows bottom up, leaving each channel room for its tracks
    set tracks [dict create]
    set y 0
    set below 0
    set channel 0
    foreach names $floorplan {
        set down [net_count $names 0]
        set y [expr {$y + $margin + ($below + $down) * $pitch + $margin}]
        set x 0
        set height 0
        set terminals {}
        set last ""
        foreach name $names {
            if {$last ne ""} {
                set x [snap [expr {$x + max([spacing $last], [spacing $name])}]]
            }
            foreach t [place $name $x $y] {lappend terminals $t}
            select cell $name
            lassign [box values] x1 y1 x2 y2
            set x $x2
            set last $name
            set height [expr {max($height, $y2 - $y)}]
        }
        foreach t $terminals {
            set height [expr {max($height, [lindex $t 2] + 0.5 - $y)}]
        }

        # tracks: Metal4 in the channel below for the down terminals, reached on Metal3 straps,
        # and Metal3 in the channel above for the up ones, reached on Metal2
        set lower [expr {$y - $margin}]
        set upper [expr {$y + $height + $margin}]
        set slot(0) 0
        set slot(1) 0
        foreach t $terminals {
            lassign $t net tx ty up
            set key [list [expr {$channel + $up}] $up $net]
            if {![dict exists $tracks $key]} {
                if {$net in $::quiet && $slot($up) > 0} {incr slot($up)}
                if {$up} {
                    set ty0 [expr {$upper + $slot(1) * $pitch}]
                } else {
                    set ty0 [expr {$lower - $slot(0) * $pitch}]
                }
                incr slot($up)
                if {$net in $::quiet} {incr slot($up)}
                dict set tracks $key [list $ty0 $tx $tx]
            }
            lassign [dict get $tracks $key] ty0 xa xb
            dict set tracks $key [list $ty0 [expr {min($xa, $tx)}] [expr {max($xb, $tx)}]]
            if {$up} {
                strap metal2 $tx $ty $ty0
                square via2 $tx $ty0 0.1
            } else {
                square metal2 $tx $ty 0.1
                square via2 $tx $ty 0.1
                strap metal3 $tx $ty $ty0
                square via3 $tx $ty0 0.1
            }
        }
        set below [net_count $names 1]
        set y [expr {$y + $height}]
        incr channel
    }

    # Metal5 spines for nets with more than one track, the ports and the probed inner nets.
    # Each runs over the rows near the middle of its own terminals, in the nearest column
    # that no spine crossing the same heights holds and that keeps clear of the MIMs.
    set count [dict create]
    dict for {key value} $tracks {
        lassign $value ty0 xa xb
        set net [lindex $key 2]
        dict incr count $net
        lappend reach($net) $ty0
        lappend middle($net) [expr {($xa + $xb) / 2}]
    }
    set spines [dict create]
    set taken {}
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] == 1 && $net ni $ports && $net ni $labels} continue
        set ya [expr {[tcl::mathfunc::min {*}$reach($net)] - 1}]
        set yb [expr {[tcl::mathfunc::max {*}$reach($net)] + 1}]
        set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$middle($net)]] / [llength $middle($net)]}]
        set home [expr {round($mean / $spine_pitch)}]
        for {set step 0} {1} {incr step} {
            set column [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            set xs [expr {$column * $spine_pitch}]
            set free 1
            foreach other [concat $taken $::blocked] {
                lassign $other x1 y1 x2 y2 owner
                set clear [expr {$net in $::quiet || $owner in $::quiet ? 1.5 * $spine_pitch : $spine_pitch / 2}]
                if {$xs > $x1 - $clear && $xs < $x2 + $clear && $ya < $y2 && $yb > $y1} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend taken [list $xs $ya $xs $yb $net]
        dict set spines $net $xs
    }
    dict for {key value} $tracks {
        lassign $value ty0 xa xb
        lassign $key channel up net
        set layer [expr {$up ? "metal3" : "metal4"}]
        if {[dict exists $spines $net]} {
            set xs [dict get $spines $net]
            set xa [expr {min($xa, $xs)}]
            set xb [expr {max($xb, $xs)}]
            if {$up} {
                square via3 $xs $ty0 0.1
                square metal4 $xs $ty0 0.2
            }
            square via4 $xs $ty0 0.1
        }
        # at least Metal3's and Metal4's minimum area
        set xb [expr {max($xb, $xa + 0.5)}]
        rect $layer [expr {$xa - 0.15}] [expr {$ty0 - 0.1}] [expr {$xb + 0.15}] [expr {$ty0 + 0.1}]
    }
    set index 0
    dict for {net xs} $spines {
        set ya [tcl::mathfunc::min {*}$reach($net)]
        set yb [expr {max([tcl::mathfunc::max {*}$reach($net)], $ya + 0.5)}]
        rect metal5 [expr {$xs - 0.1}] [expr {$ya - 0.2}] [expr {$xs + 0.1}] [expr {$yb + 0.2}]
    }
    foreach net [concat $ports $labels] {
        if {![dict exists $spines $net]} {error "$cell: $net reaches no device"}
        set xs [dict get $spines $net]
        set yb [tcl::mathfunc::max {*}$reach($net)]
        box [snap [expr {$xs - 0.1}]]um [snap [expr {$yb - 0.1}]]um [snap [expr {$xs + 0.1}]]um [snap [expr {$yb + 0.1}]]um
        label $net c metal5
        if {$net in $ports} {
            select area label
            port make [incr index]
        }
    }
    select clear
    save $top
    gds write $top
}

# Peak detector. Sides A and N of the full-wave rectifier share every row, A on the left
# and N on the right in the same order, so both halves see alike wiring and the ripple
# keeps its symmetry. Each resistor has
# its signal end upwards. In each input quad every half-pair and its reference replica
# have the same centroid (slots 1 8 10, 2 6 11, 3 5 12, 4 7 9), and the tails alternate ABBA.

# The rectifier's load and gain-stage nets sit behind 20 to 80 kohm, so each keeps a free
# track and a free spine column on either side.
set quiet {xa xab xn xnb ya yab yn ynb fa fab fn fnb}
draw peakdet {
    {XRP1 XRP2 XRLA1 XRLA2 XRLAB1 XRLAB2 XRLN1 XRLN2 XRLNB1 XRLNB2 XRYA1 XRYA2 XRYA3 XRYA4
     XRYAB1 XRYAB2 XRYAB3 XRYAB4 XRYN1 XRYN2 XRYN3 XRYN4 XRYNB1 XRYNB2 XRYNB3 XRYNB4 XCH XCT}
    {dummy:XMSA1 XMSA1 XMRSA1 XMWA1 XMRWA1 XMWA2 XMRSA2 XMRWA2 XMSA2 XMRWA3 XMSA3 XMRSA3 XMWA3 dummy:XMSA1}
    {dummy:XMSN1 XMSN1 XMRSN1 XMWN1 XMRWN1 XMWN2 XMRSN2 XMRWN2 XMSN2 XMRWN3 XMSN3 XMRSN3 XMWN3 dummy:XMSN1}
    {XMXA1 XMXA2 XMXA3 XMXA4 XMXA5 XMXN1 XMXN2 XMXN3 XMXN4 XMXN5}
    {XMFA XMFAB XMIA XMIAB XMKA XMKAB XMBOTA XMCQ XMCQ2 XMCQR XMCQR2 XMCBL XMHV
     XMFN XMFNB XMIN XMINB XMKN XMKNB XMBOTN XMI1N XMI2N}
    {XMI3A1 XMI3A2 XMI3A3 XMI3A4 XMI3A5 XMI3A6 XMI3A7 XMI3N1 XMI3N2 XMI3N3 XMI3N4 XMI3N5 XMI3N6 XMI3N7}
    {XMQA1 XMQA2 XMPA XMPAB XMQA3 XMQA4 XMDA XMOA XMHD XMQN1 XMQN2 XMPN XMPNB XMQN3 XMQN4 XMI1P XMI2P}
    {XMTD1 XMTA1 XMRTA1 XMRTA2 XMTA2 XMTA3 XMRTA3 XMRTA4 XMTA4 XMTA5 XMRTA5 XMRTA6 XMTA6 XMTA7 XMRTA7 XMRTA8 XMTA8}
    {XMTD2 XMTN1 XMRTN1 XMRTN2 XMTN2 XMTN3 XMRTN3 XMRTN4 XMTN4 XMTN5 XMRTN5 XMRTN6 XMTN6 XMTN7 XMRTN7 XMRTN8 XMTN8}
    {XMB1 XMB2 XMB3 XMB4 XMW1 XMW2 XMW3 XMW4 XMW5 XMW6 XMW7 XMW8 XMW9 XMW10 XMW11 XMW12 XMW13
     XMW14 XMW15 XMW16 XMS0}
    {XMIQ XMIQ2 XMIQR XMIQR2 XMBL XMSN XMSD1 XMSD2 XMSD3 XMCD1 XMCD2 XMTI}
    {XMPP1 XMPP2 XMPT1 XMPT2 XMSP1 XMSP2 XMSP3 XMSP4 XMSP5 XMSP6 XMSP7 XMSP8}
    {XMSP9 XMSP10 XMSP11 XMSP12 XMSP13 XMSP14 XMSP15 XMSP16 XMSP17 XMSQ XMSQ1 XMSQ2 XMSQ3 XMCS}
} {hold} {} {XRLA1 XRLA2 XRLAB1 XRLAB2 XRLN1 XRLN2 XRLNB1 XRLNB2}
set quiet {}

# LimGm and its control generator. The input pair is drawn in halves, ABBA between
# dummies; the attack and release units of the PTAT mirror alternate about the release
# unit, and the mirror banks of the release chain and the trim interleave their units.
# Every other gate on vpk (the window pair's MDA, the close sense's MLA and the top sink's
# sense MHN) sits in the input pair's row, so vpk is one short track: wiring on vpk slows
# its fall at the end of an attack and deepens a rising step's dip (doc/failures.rst).
# The acquisition window's other devices follow in three rows of their own (the window
# pair's vset units between their tails, the mirror NMOS, the mirror PMOS), so that the
# sense's mirror nodes carry little wiring for the supply ramp to charge through the
# mirrors into the window capacitor.

draw limgm {
    {*res XCVC XCDK XCAC}
    {dummy:XMT0 XMT0 XMD0 XMT1 XMD1 XMK0 XMD2 XMT2 XMD3 XMT3 dummy:XMT0 XMTH2 XMK1 XMF0 XMF1 XMCN0 XMCN1}
    {dummy:XMEA_1 XMEA_1 XMEB_1 XMEB_2 XMEA_2 dummy:XMEA_1 XMDA XMLA XMHN XMTC XMK1C XMKC XMFC XMCNC}
    {XMDT0 XMDT1 XMDB0 XMDB1 XMDB2 XMDB3 XMDB4 XMDB5 XMDB6 XMDB7 XMDB8 XMDB9 XMDB10 XMDB11 XMDB12 XMDB13 XMDB14 XMDB15
     XMDB16 XMDB17 XMDB18 XMDB19 XMDB20 XMDB21 XMDB22 XMDB23 XMDB24 XMDB25 XMDB26 XMDB27 XMDB28 XMDB29 XMDB30 XMDB31 XMDT2 XMDT3 XMLT XMLB}
    {XMDD0 XMDD1 XMDS0 XMDS1 XMDS2 XMDW XMLS0 XMLS1 XMLI XMLG}
    {XMDEN XMDYC XMLP XMLM XMLQ XMLR XMLV XMLF0 XMLF1 XMLF2 XMLF3 XMDK XMDK2 XMLJ XMLU}
    {XMRD0 XMRD1 XMRD2 XMRO XMRD3 XMRD4 XMRD5 XMRD6 XMTD}
    {XMU0 XMU10 XMU20 XMU21 XMUB0 XMUB1 XMUB2 XMUB3 XMU22 XMU23 XMU11}
    {*nmos}
    {XMKD0 XMKD1 XMKT XMKD2 XMKR XMKD3 XMKD4 XMRP XMRL}
    {XMFA0 XMFB0 XMFB1 XMFA1 XMFA2 XMFB2 XMFB3 XMFA3 XMFA4 XMFB4 XMFD XMCNP XMSS XMSBP}
    {*pmos}
} {vbot} {XMEA 2 XMEB 2}

# Storage unit: C1's two units on the diagonal of the ten, so C2 / C1 keeps its centroid,
# and Rz on an n-well of its own at vref

draw storage {
    {XC20 XC10 XC21 XC22 XC23}
    {XC24 XC25 XC26 XC11 XC27 XRZ}
} {}

quit -noprompt
