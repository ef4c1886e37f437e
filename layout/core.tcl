set top [expr {[info exists env(CORE_TOP)] ? $env(CORE_TOP) : "core"}]
set out [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]

# bank sizes, as in the capbank schematic
set cap_side 5.72
set switch_finger_w 5.0
set switch_fingers 4
set switch_l 0.13
set switch_count {2 2 3 6 12 24}
set gate_res_l 58
set mid_res_l 97
set clamp_res_l 19
set clamp_w {0.5 0.5 1 2 4 8}
set inv1_w {{0.5 1} {0.5 1} {0.5 1} {0.5 1} {1 2} {1 2}}
set inv2_w {{1 2} {1 2} {1 2} {2 4} {4 8} {8 16}}
set inv2_ng {1 1 1 1 2 2}
set clamp_inv {{0.5 1} {2 4}}

# unit pitch and column order; X1 and X2 hold bits 0 to 2
set pitch_x 11.0
set pitch_y 8.6
set spine_half 12.0
set columns {5 4 5 3 5 4 5 X1 X2 5 4 5 3 5 4 5}

# helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# vias from metal a to metal b (1 to 5) as one stack
proc stack {x y a b {size 0.26} {margin 0.1}} {
    set h [expr {$size / 2.0}]
    set p [expr {$h + $margin}]
    for {set m $a} {$m <= $b} {incr m} {
        rect metal$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    label $name c $layer
    port make
}

# substrate tie: a horizontal strip centred on y
proc tap {x1 y x2 {type psub}} {
    rect ${type}diff [expr {$x1 - 0.12}] [expr {$y - 0.3}] [expr {$x2 + 0.12}] [expr {$y + 0.3}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.23}] [expr {$x2 + 0.05}] [expr {$y + 0.23}]
    rect ${type}diffcont $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

array set cells {}
proc device {kind args} {
    global cells
    set key "$kind $args"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $cells($key)
}

proc nmos {w l ng {botc 1}} { device sg13_lv_nmos w [expr {double($w)/$ng}] l $l nf $ng m 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc $botc }
proc pmos {w l ng {botc 1}} { device sg13_lv_pmos w [expr {double($w)/$ng}] l $l nf $ng m 1 guard 0 viasrc 0 viadrn 0 viagate 0 botc $botc }
proc rppd {l} { device rppd w 0.5 l $l m 1 bar 0 guard 0 }
proc cmim {side} { device cap_cmim w $side l $side }

# source and drain strips of a device placed at x: drain strips first
proc strips {x ng l} {
    set pitch [expr {$l + 0.38}]
    set drain {}
    set source {}
    for {set i 0} {$i <= $ng} {incr i} {
        set xs [expr {$x + ($i - $ng/2.0) * $pitch}]
        if {$i % 2 == 0} { lappend drain $xs } else { lappend source $xs }
    }
    return [list $drain $source]
}

# bank

# bits of the switches in a slot, and of the units from the spine outwards (D: dummy)
proc slot_bits {column} {
    switch $column {
        X1 { return {2 0 1 2} }
        X2 { return {1 0 2} }
        default { return [list $column $column $column] }
    }
}

proc column_bits {column} {
    if {[string match X* $column]} { return {0 1 1 2 2 2 2 D} }
    return [lrepeat 8 $column]
}

# a terminal at (x, y) on Metal1, up to the level of its net on Metal2
proc up {x y net {pad 1}} {
    upvar level level bus bus span span local local
    if {[info exists level($net)]} { set yl $level($net) } else { set yl $bus($net) }
    if {$pad} {
        stack $x $y 1 2
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.12}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    vwire metal2 $x [expr {$y - 0.15}] $yl 0.2
    stack $x $yl 2 3 0.2 0.05
    if {[string match L* $net]} { lappend local($net) $x } else { lappend span($net) $x }
}

# a resistor hanging from y_top
proc periphery_res {x y_top l top_net bottom_net} {
    upvar level level bus bus span span local local
    set contact [expr {$l / 2.0 + 0.28}]
    set yc [expr {$y_top - $contact}]
    place [rppd $l] R_${top_net}_${bottom_net}_[expr {int($x * 100)}] $x $yc
    set yt [expr {$yc + $contact}]
    set yb [expr {$yc - $contact}]
    rect metal2 [expr {$x - 0.18}] [expr {$yt - 0.25}] [expr {$x + 0.18}] [expr {$yt + 0.25}]
    up2 $x $yt $top_net
    rect metal2 [expr {$x - 0.18}] [expr {$yb - 0.18}] [expr {$x + 0.7}] [expr {$yb + 0.18}]
    up2 [expr {$x + 0.6}] $yb $bottom_net
}

proc up2 {x y net} {
    upvar level level bus bus span span local local
    if {[info exists level($net)]} { set yl $level($net) } else { set yl $bus($net) }
    vwire metal2 $x $y $yl 0.2
    stack $x $yl 2 3 0.2 0.05
    if {[string match L* $net]} { lappend local($net) $x } else { lappend span($net) $x }
}

# a transistor whose gate contacts line up at y_top - 0.28
proc periphery_mos {kind x y_top w ng d g s} {
    upvar level level bus bus span span local local
    set yc [expr {$y_top - 0.5 - $w / 2.0 / $ng}]
    set l 0.13
    place [$kind $w $l $ng] M${kind}_[expr {int($x * 100)}] $x $yc
    lassign [strips $x $ng $l] drains sources
    foreach xd $drains { up $xd $yc $d 0 }
    foreach xs $sources { up $xs $yc $s 0 }
    set yg [expr {$y_top - 0.28}]
    set xe [expr {[lindex $drains 0] - 0.7}]
    rect metal1 [expr {$xe - 0.15}] [expr {$yg - 0.105}] [expr {$x + 0.255 * $ng - 0.04}] [expr {$yg + 0.105}]
    up $xe $yg $g
    set yb [expr {2 * $yc - $yg}]
    rect metal1 [expr {$x - 0.255 * $ng - 0.05}] [expr {$yb - 0.105}] [expr {$x + 0.255 * $ng + 0.05}] [expr {$yb + 0.105}]
}

proc draw_bank {x0 y0} {
    global pitch_x pitch_y spine_half columns cap_side switch_finger_w switch_fingers switch_l
    global gate_res_l bank switch_count mid_res_l clamp_res_l clamp_w inv1_w inv2_w inv2_ng clamp_inv
    set unit [cmim $cap_side]
    set edge [expr {$cap_side / 2.0 + 0.6}]
    set switch [nmos [expr {$switch_finger_w * $switch_fingers}] $switch_l $switch_fingers]
    set gate_res [rppd $gate_res_l]
    set contact [expr {$gate_res_l / 2.0 + 0.28}]
    set ncol [llength $columns]
    set half_w [expr {$switch_finger_w / 2.0}]

    for {set c -1} {$c <= $ncol} {incr c} {
        set xc($c) [expr {$x0 + ($c - ($ncol - 1) / 2.0) * $pitch_x}]
    }
    foreach s {1 -1} {
        for {set r 0} {$r <= 8} {incr r} {
            set yu($s,$r) [expr {$y0 + $s * ($spine_half + $edge + $r * $pitch_y)}]
        }
    }
    set x_first [expr {$xc(-1) - $edge}]
    set x_last [expr {$xc($ncol) + $edge}]

    # bus levels: MA above the switches, MB below, gates under the array
    for {set b 0} {$b < 6} {incr b} {
        set bus(MA$b) [expr {$y0 + 6.4 + $b * 0.8}]
        set bus(MB$b) [expr {$y0 - 7.0 - $b * 0.8}]
        set bus(G$b) [expr {$yu(-1,8) - 6.5 - $b * 0.8}]
        foreach n "MA$b MB$b G$b" { set span($n) {} }
    }

    # substrate strip above the switches
    tap [expr {$x_first - 6.0}] [expr {$y0 + 3.58}] [expr {$x_last + 6.0}]

    set res_top [expr {$y0 - 13.0}]
    set res_y [expr {$res_top - $contact}]
    set res_bottom [expr {$res_y - $contact}]
    foreach b {0 1 2 3 4 5} { set index($b) 0 }

    for {set c -1} {$c <= $ncol} {incr c} {
        set x $xc($c)
        if {$c < 0 || $c == $ncol} {
            set bits [lrepeat 9 D]
        } else {
            set bits [concat [column_bits [lindex $columns $c]] D]
        }

        # units
        foreach s {1 -1} side {A B} {
            for {set r 0} {$r <= 8} {incr r} {
                place $unit C${side}_${c}_$r $x $yu($s,$r)
            }
        }

        # dummies: both plates on TopMetal1, shorted by a TopVia1 on a Metal5 tab
        foreach s {1 -1} {
            for {set r 0} {$r <= 8} {incr r} {
                if {[lindex $bits $r] ne "D"} continue
                set y $yu($s,$r)
                rect metal6 [expr {$x - 3.0}] [expr {$y - 3.0}] [expr {$x + 3.0}] [expr {$y + 3.0}]
                if {$r == 8} {
                    set ty [expr {$y + $s * ($edge + 1.0)}]
                    rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$ty + $s * 0.8}]
                    rect via5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$ty + 0.5}]
                    rect metal6 [expr {$x - 3.0}] $y [expr {$x + 3.0}] [expr {$ty + $s * 1.0}]
                } elseif {$c < 0 || $c == $ncol} {
                    set tx [expr {$x + ($c < 0 ? -1 : 1) * ($edge + 1.0)}]
                    set o [expr {$c < 0 ? -1 : 1}]
                    rect metal5 $x [expr {$y - 0.8}] [expr {$tx + $o * 0.8}] [expr {$y + 0.8}]
                    rect via5 [expr {$tx - 0.5}] [expr {$y - 0.5}] [expr {$tx + 0.5}] [expr {$y + 0.5}]
                    rect metal6 $x [expr {$y - 3.0}] [expr {$tx + $o * 1.0}] [expr {$y + 3.0}]
                } else {
                    # inner dummy next to the dummy row
                    rect metal5 [expr {$x - 2.0}] $y [expr {$x + 2.0}] $yu($s,8)
                    rect metal6 [expr {$x - 3.0}] $y [expr {$x + 3.0}] $yu($s,8)
                }
            }
        }
        if {$c < 0 || $c == $ncol} continue

        # switches, three a column (four in X1)
        set column [lindex $columns $c]
        set sbits [slot_bits $column]
        set n [llength $sbits]
        set stubbed {}
        for {set k 0} {$k < $n} {incr k} {
            set b [lindex $sbits $k]
            set xs [expr {$x + ($k - ($n - 1) / 2.0) * 2.64}]
            set name [format "S%d_%d" $b $index($b)]
            incr index($b)
            place $switch $name $xs $y0
            lassign [strips $xs $switch_fingers $switch_l] drains sources
            foreach xd $drains { rect via1 [expr {$xd - 0.1}] [expr {$y0 + 0.9}] [expr {$xd + 0.1}] [expr {$y0 + 1.5}] }
            foreach xd $sources { rect via1 [expr {$xd - 0.1}] [expr {$y0 - 1.5}] [expr {$xd + 0.1}] [expr {$y0 - 0.9}] }
            rect metal2 [expr {$xs - 1.15}] [expr {$y0 + 0.8}] [expr {$xs + 1.15}] [expr {$y0 + 1.6}]
            rect metal2 [expr {$xs - 1.15}] [expr {$y0 - 1.6}] [expr {$xs + 1.15}] [expr {$y0 - 0.8}]
            if {$k > 0 && [lindex $sbits [expr {$k - 1}]] == $b} {
                rect metal2 [expr {$xs - 2.64}] [expr {$y0 + 0.8}] $xs [expr {$y0 + 1.6}]
                rect metal2 [expr {$xs - 2.64}] [expr {$y0 - 1.6}] $xs [expr {$y0 - 0.8}]
            }

            # plates: the spine unit's bit by Metal5, the others by Metal4 lines
            if {$b == [lindex $bits 0]} {
                stack $xs [expr {$y0 + 1.2}] 2 5
                stack $xs [expr {$y0 - 1.2}] 2 5
            } else {
                stack $xs [expr {$y0 + 1.2}] 2 4
                stack $xs [expr {$y0 - 1.2}] 2 4
                set r_first [lsearch $bits $b]
                foreach s {1 -1} {
                    set yv [expr {$yu($s,$r_first) - $s * ($edge + 0.84)}]
                    vwire metal4 $xs [expr {$y0 + $s * 1.2}] $yv 0.6
                    stack $xs $yv 4 5
                    rect metal5 [expr {min($x, $xs) - 0.3}] [expr {$yv - $s * 0.3}] [expr {max($x, $xs) + 0.3}] [expr {$yu($s,$r_first) - $s * ($edge - 0.3)}]
                }
            }

            # stubs to the bit's buses
            if {[lsearch $stubbed $b] < 0} {
                lappend stubbed $b
                set xt [expr {$xs - 0.8}]
                vwire metal2 $xt [expr {$y0 + 1.0}] [expr {$bus(MA$b) + 0.18}] 0.3
                stack $xt $bus(MA$b) 2 3
                vwire metal2 $xt [expr {$y0 - 1.0}] [expr {$bus(MB$b) - 0.18}] 0.3
                stack $xt $bus(MB$b) 2 3
                lappend span(MA$b) $xt
                lappend span(MB$b) $xt
            }

            # gate: bottom contacts, a level of its own, then down to its resistor
            set yg [expr {$y0 - $half_w - 0.22}]
            rect metal1 [expr {$xs - 0.98}] [expr {$yg - 0.105}] [expr {$xs + 0.98}] [expr {$yg + 0.105}]
            set yt [expr {2 * $y0 - $yg}]
            rect metal1 [expr {$xs - 0.98}] [expr {$yt - 0.105}] [expr {$xs + 0.98}] [expr {$yt + 0.105}]
            set route_y [expr {$y0 - 3.4 - ($n - 1 - $k) * 0.7}]
            set xr [expr {$x + 5.5 + ($k - ($n - 1) / 2.0) * 0.9}]
            vwire metal1 $xs $route_y $yg 0.3
            hwire metal1 [expr {$xs - 0.15}] [expr {$xr + 0.15}] $route_y 0.3
            vwire metal1 $xr $res_top $route_y 0.3
            place $gate_res R${name} $xr $res_y
            rect metal2 [expr {$xr - 0.18}] [expr {$res_top - 0.3}] [expr {$xr + 0.18}] [expr {$res_top + 0.2}]
            stack $xr $res_bottom 2 4
            vwire metal4 $xr [expr {$bus(G$b) - 0.18}] $res_bottom 0.36
            stack $xr $bus(G$b) 3 4
            lappend span(G$b) $xr
        }

        # unit bottom plates joined along each group, top plates on TopMetal1
        foreach s {1 -1} {
            for {set r 0} {$r < 7} {incr r} {
                set b [lindex $bits $r]
                if {$b ne "D" && $b eq [lindex $bits [expr {$r + 1}]]} {
                    rect metal5 [expr {$x - 2.0}] $yu($s,$r) [expr {$x + 2.0}] $yu($s,[expr {$r + 1}])
                }
            }
            set last [expr {[lsearch $bits D] - 1}]
            rect metal6 [expr {$x - 3.0}] [expr {$y0 + $s * 5.5}] [expr {$x + 3.0}] [expr {$yu($s,$last) + $s * 3.0}]
        }
        set b0 [lindex $bits 0]
        set xs_list {}
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $sbits $k] == $b0} { lappend xs_list [expr {$x + ($k - ($n - 1) / 2.0) * 2.64}] }
        }
        set xa [expr {max([lindex $xs_list 0] - 0.5, $x - $edge)}]
        set xb [expr {min([lindex $xs_list end] + 0.5, $x + $edge)}]
        rect metal5 $xa [expr {$y0 + 0.7}] $xb $yu(1,0)
        rect metal5 $xa [expr {$y0 - 0.7}] $xb $yu(-1,0)
    }

    # plate bars and the dummy ring on TopMetal1
    set bar_l [expr {$xc(0) - 3.0}]
    set bar_r [expr {$xc([expr {$ncol - 1}]) + 3.0}]
    rect metal6 $bar_l [expr {$y0 + 5.5}] $bar_r [expr {$y0 + 11.5}]
    rect metal6 $bar_l [expr {$y0 - 11.5}] $bar_r [expr {$y0 - 5.5}]
    foreach c [list -1 $ncol] {
        rect metal6 [expr {$xc($c) - 3.0}] $yu(-1,8) [expr {$xc($c) + 3.0}] $yu(1,8)
    }
    foreach s {1 -1} {
        rect metal6 [expr {$xc(-1) - 3.0}] [expr {$yu($s,8) - 3.0}] [expr {$xc($ncol) + 3.0}] [expr {$yu($s,8) + 3.0}]
    }

    # spine buses, out to the sides and down to the periphery
    set levels {}
    for {set b 0} {$b < 6} {incr b} { lappend levels MA$b }
    for {set b 0} {$b < 6} {incr b} { lappend levels MB$b }
    lappend levels CLG VSS VDD L0 L1 L2 L3
    set y [expr {$bus(G5) - 1.6}]
    foreach n $levels {
        set level($n) $y
        set y [expr {$y - 0.8}]
    }
    for {set b 0} {$b < 6} {incr b} {
        set xa [expr {$x_first - 2.0 - $b * 1.0}]
        hwire metal3 [expr {$xa - 0.2}] [expr {[lindex $span(MA$b) end] + 0.2}] $bus(MA$b) 0.4
        vwire metal4 $xa $level(MA$b) $bus(MA$b) 0.4
        stack $xa $bus(MA$b) 3 4
        stack $xa $level(MA$b) 3 4
        set xb [expr {$x_last + 2.0 + $b * 1.0}]
        hwire metal3 [expr {[lindex $span(MB$b) 0] - 0.2}] [expr {$xb + 0.2}] $bus(MB$b) 0.4
        vwire metal4 $xb $level(MB$b) $bus(MB$b) 0.4
        stack $xb $bus(MB$b) 3 4
        stack $xb $level(MB$b) 3 4
        set span(MA$b) [list $xa]
        set span(MB$b) [list $xb]
    }

    # dummy ring and substrate strip to the VSS level
    set xv [expr {$x_first - 9.0}]
    rect metal6 [expr {$xv - 1.0}] [expr {$y0 - 1.0}] [expr {$xc(-1)}] [expr {$y0 + 1.0}]
    rect metal5 [expr {$xv - 0.8}] [expr {$y0 - 0.8}] [expr {$xv + 0.8}] [expr {$y0 + 0.8}]
    rect via5 [expr {$xv - 0.45}] [expr {$y0 - 0.45}] [expr {$xv + 0.45}] [expr {$y0 + 0.45}]
    stack $xv $y0 2 5
    vwire metal2 $xv $level(VSS) [expr {$y0 + 3.58}] 0.4
    stack $xv [expr {$y0 + 3.58}] 1 2
    stack $xv $level(VSS) 2 3
    set span(VSS) [list $xv]
    foreach n {CLG VDD} { set span($n) {} }

    # periphery: one cell a bit and one for the clamp buffer
    set top [expr {$level(L3) - 2.0}]
    set cell_w [expr {($x_last - $x_first) / 7.0}]
    for {set b 0} {$b <= 6} {incr b} {
        set px [expr {$x_first + $b * $cell_w + 1.5}]
        foreach n {L0 L1 L2 L3} { set local($n) {} }
        if {$b < 6} {
            set x $px
            foreach {l top_net bottom_net} [list $mid_res_l MA$b VSS $mid_res_l MB$b VSS $clamp_res_l CLG L1 $clamp_res_l CLG L2] {
                periphery_res $x $top $l $top_net $bottom_net
                set x [expr {$x + 1.4}]
            }
            set x [expr {$x + 1.0}]
            set nmos_list [list [lindex $clamp_w $b] 1 MA$b L1 VSS [lindex $clamp_w $b] 1 MB$b L2 VSS \
                [lindex $inv1_w $b 0] 1 L0 L3 VSS [lindex $inv2_w $b 0] [lindex $inv2_ng $b] G$b L0 VSS]
            set pmos_list [list [lindex $inv1_w $b 1] 1 L0 L3 VDD [lindex $inv2_w $b 1] [lindex $inv2_ng $b] G$b L0 VDD]
            set input D$b
        } else {
            set x $px
            set nmos_list [list [lindex $clamp_inv 0 0] 1 L0 L3 VSS [lindex $clamp_inv 1 0] 1 CLG L0 VSS]
            set pmos_list [list [lindex $clamp_inv 0 1] 1 L0 L3 VDD [lindex $clamp_inv 1 1] 1 CLG L0 VDD]
            set input CLAMP
        }
        set xn0 $x
        foreach {w ng d g s} $nmos_list {
            set x [expr {$x + 1.3}]
            periphery_mos nmos $x $top $w $ng $d $g $s
            set x [expr {$x + 1.3 + 0.51 * ($ng - 1)}]
        }
        tap [expr {$xn0 - 0.6}] [expr {$top - 11.0}] $x
        vwire metal2 [expr {$xn0 - 0.3}] [expr {$top - 11.0}] $level(VSS) 0.3
        stack [expr {$xn0 - 0.3}] [expr {$top - 11.0}] 1 2
        stack [expr {$xn0 - 0.3}] $level(VSS) 2 3
        lappend span(VSS) [expr {$xn0 - 0.3}]
        set x [expr {$x + 2.0}]
        set xp0 $x
        foreach {w ng d g s} $pmos_list {
            set x [expr {$x + 1.3}]
            periphery_mos pmos $x $top $w $ng $d $g $s
            set x [expr {$x + 1.3 + 0.51 * ($ng - 1)}]
        }
        rect nwell [expr {$xp0 - 0.2}] [expr {$top - 12.0}] [expr {$x + 1.2}] [expr {$top + 0.6}]
        tap [expr {$xp0 + 0.5}] [expr {$top - 11.0}] [expr {$x + 0.6}] nsub
        vwire metal2 [expr {$x + 0.4}] [expr {$top - 11.0}] $level(VDD) 0.3
        stack [expr {$x + 0.4}] [expr {$top - 11.0}] 1 2
        stack [expr {$x + 0.4}] $level(VDD) 2 3
        lappend span(VDD) [expr {$x + 0.4}]

        # local nets of the cell
        foreach n {L0 L1 L2 L3} {
            if {[llength $local($n)] == 0} continue
            set xs [lsort -real $local($n)]
            hwire metal3 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $level($n) 0.4
        }
        set xs [lsort -real $local(L3)]
        pin $input metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$level(L3) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$level(L3) + 0.2}]
    }

    # long levels
    foreach n [concat $levels [list G0 G1 G2 G3 G4 G5]] {
        if {[string match L* $n]} continue
        if {[info exists level($n)]} { set y $level($n) } else { set y $bus($n) }
        set xs [lsort -real $span($n)]
        hwire metal3 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y 0.4
    }
    pin VSS metal3 [expr {$xv - 0.3}] [expr {$level(VSS) - 0.2}] [expr {$xv + 2.0}] [expr {$level(VSS) + 0.2}]
    set xs [lsort -real $span(VDD)]
    pin VDD metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$level(VDD) - 0.2}] [expr {[lindex $xs 0] + 2.0}] [expr {$level(VDD) + 0.2}]

    foreach b {0 1 2 3 4 5} {
        if {$index($b) != [lindex $switch_count $b]} {
            error "bit $b has $index($b) switches drawn, [lindex $switch_count $b] in the schematic"
        }
    }

    pin A metal6 $bar_l [expr {$y0 + 5.5}] [expr {$bar_l + 6.0}] [expr {$y0 + 11.5}]
    pin B metal6 $bar_l [expr {$y0 - 11.5}] [expr {$bar_l + 6.0}] [expr {$y0 - 5.5}]

    set bank(x_first) $x_first
    set bank(x_last) $x_last
    set bank(bar_l) $bar_l
    set bank(bar_r) $bar_r
    set bank(y_top) [expr {$yu(1,8) + $edge + 2.5}]
    set bank(y_bottom) [expr {$bus(G5) - 1.0}]
    foreach n [array names bus] {
        set bank(bus,$n) $bus($n)
        set bank(span,$n) [lsort -real $span($n)]
    }
}

# top cell

load $top
switch $top {
    capbank { draw_bank 0 0 }
}
select top cell
gds write $out/$top.gds
quit -noprompt
