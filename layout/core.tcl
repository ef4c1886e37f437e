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
set spine_half 15.0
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

# ports of a block that the core renames or keeps inside
array set pin_name {}
proc pin {name layer x1 y1 x2 y2} {
    global pin_name
    rect $layer $x1 $y1 $x2 $y2
    if {[info exists pin_name($name)]} { set name $pin_name($name) }
    if {$name eq ""} return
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
    rect metal6 $bar_l [expr {$y0 + 5.5}] $bar_r [expr {$y0 + 13.5}]
    rect metal6 $bar_l [expr {$y0 - 13.5}] $bar_r [expr {$y0 - 5.5}]
    rect metal6 [expr {$xc(-1) - 3.0}] $yu(-1,8) [expr {$xc(-1) + 3.0}] $yu(1,8)
    foreach s {1 -1} {
        rect metal6 [expr {$xc($ncol) - 3.0}] $yu($s,0) [expr {$xc($ncol) + 3.0}] $yu($s,8)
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

    pin A metal6 $bar_l [expr {$y0 + 5.5}] [expr {$bar_l + 6.0}] [expr {$y0 + 13.5}]
    pin B metal6 $bar_l [expr {$y0 - 13.5}] [expr {$bar_l + 6.0}] [expr {$y0 - 5.5}]

    set bank(x_first) $x_first
    set bank(y0) $y0
    set bank(x_right) [expr {$x_last + 8.0}]
    set bank(level,VSS) $level(VSS)
    set bank(level,VDD) $level(VDD)
    set bank(span,VSS) [lsort -real $span(VSS)]
    set bank(span,VDD) [lsort -real $span(VDD)]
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


# LNTA sizes, as in the lnta schematic: name {kind w l ng drain gate source}
set lnta_mos {
    M1P {nmos 276 0.13 46 XN GP VSS}
    M1N {nmos 276 0.13 46 XP GN VSS}
    M2P {nmos 576 0.13 144 OUTN VCAS XN}
    M2N {nmos 576 0.13 144 OUTP VCAS XP}
    M3P {pmos 360 0.3 90 OUTN VPG SLN}
    M3N {pmos 360 0.3 90 OUTP VPG SLP}
    MN1 {nmos 80 0.5 16 DD VMID NT}
    MN2 {nmos 80 0.5 16 ND2 VCMS NT}
    MB0 {nmos 6.0 0.13 1 NB0 IB VSS}
    MB1 {nmos 12.5 0.13 1 IB VCAS NB0}
    MB2 {nmos 2.6 0.13 1 NP0 IB VSS}
    MCR {nmos 6.26 0.13 1 VCAS VCAS NXR}
    MB3 {nmos 5.2 0.13 1 NT IB VSS}
    MLS {nmos 1.2 0.13 1 VPG IB VSS}
    MP0 {pmos 4 0.5 1 NP0 NP0 VDD}
    MP1 {pmos 4 0.5 1 VCAS NP0 VDD}
    MPD {pmos 4.8 0.3 1 DD VPG SD}
    MPD2 {pmos 8 0.3 2 ND2 ND2 SD2}
}
# name {w l top bottom}
set lnta_res {
    RX {0.5 22 NXR VSS}
    RBP {0.5 38 IB GP}
    RBN {0.5 38 IB GN}
    RLN {10 2.8 VDD SLN}
    RLP {10 2.8 VDD SLP}
    RSP {0.5 19 OUTP VCMS}
    RSN {0.5 19 OUTN VCMS}
    RD {0.5 11.36 VDD SD}
    RD2 {0.5 3.8 VDD SD2}
    RLS {0.5 72 DD VPG}
}
# name {side top bottom}
set lnta_cap {
    CIP {57.7 INP GP}
    CIN {57.7 INN GN}
    CC {20 VDD VPG}
}

# LNTA

proc lnta_row_units {names} {
    global lnta_mos
    array set mos $lnta_mos
    set units {}
    foreach name $names {
        lassign $mos($name) kind w l ng d g s
        lappend units [list $name $kind $w $l $ng $d $g $s]
    }
    return $units
}

# nets of a row, in level order
proc row_nets {units} {
    set nets {}
    foreach u $units {
        foreach n [lrange $u 5 7] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    }
    return $nets
}

# a row of transistors in units of nf fingers; returns the y above its levels
# with a down list every unit is strapped, and the listed nets go to levels under the row,
# shared with the row beneath where its band has them
proc mos_row {units y x0 {down {}}} {
    upvar trunk trunk level_used level_used x_right x_right band band
    set kind [lindex $units 0 1]
    set body [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    set nets [row_nets $units]
    if {[lsearch $nets $body] < 0} { lappend nets $body }
    set up {}
    set below {}
    foreach n $nets {
        if {[lsearch $down $n] < 0} {
            lappend up $n
        } elseif {[info exists band($n)]} {
            set level($n) $band($n)
        } else {
            lappend below $n
        }
    }
    if {[llength $below] > 0} { set y [expr {[stack_levels $below $y] + 1.0}] }
    set wf 0
    foreach u $units { set wf [expr {max($wf, double([lindex $u 2]) / [lindex $u 4])}] }
    set yc [expr {$y + $wf / 2.0 + 1.0}]
    set y_level [expr {$yc + $wf / 2.0 + 1.3}]
    set y_level [stack_levels $up $y_level]
    foreach n $nets { set span($n) {} }
    set yt [expr {$y - 0.1}]

    set x [expr {$x0 + 1.6}]
    foreach u $units {
        lassign $u name ukind w l nf d g s
        set p [expr {$l + 0.38}]
        set x [expr {$x + $nf * $p / 2.0 + 0.9}]
        place [$ukind $w $l $nf] $name $x $yc
        set wu [expr {double($w) / $nf}]
        lassign [strips $x $nf $l] drains sources
        # a strapped row's dummies go straight to the body tie, so that no body level runs along the row
        set dummy [expr {[llength $down] > 0 && "$d $g $s" eq "$body $body $body"}]
        if {[llength $down] == 0} {
            foreach xd $drains { riser $xd $yc $level($d) ; lappend span($d) $xd }
            foreach xd $sources { riser $xd $yc $level($s) ; lappend span($s) $xd }
        } elseif {$dummy} {
            strap [lsort -real [concat $drains $sources]] $yc $yt 2
        } elseif {$d eq $s} {
            lappend span($d) [strap [lsort -real [concat $drains $sources]] $yc $level($d)]
        } else {
            lappend span($d) [strap $drains $yc $level($d)]
            lappend span($s) [strap $sources $yc $level($s)]
        }

        # gate: top contacts, or bottom ones for a level under the row
        set yg [expr {$yc + $wu / 2.0 + 0.22}]
        set yb [expr {2 * $yc - $yg}]
        set xe [expr {[lindex $drains 0] - 0.7}]
        set xg [expr {$x + ($nf - 1) * $p / 2.0 + 0.13}]
        set xh [expr {$x + ($nf - 1) * $p / 2.0 + 0.25}]
        set yl [expr {$dummy ? $yt : $level($g)}]
        if {$yl > $yc} {
            rect metal1 [expr {$xe - 0.15}] [expr {$yg - 0.105}] $xg [expr {$yg + 0.105}]
            rect metal1 [expr {2 * $x - $xh}] [expr {$yb - 0.105}] $xh [expr {$yb + 0.105}]
            set yr $yg
        } else {
            rect metal1 [expr {2 * $x - $xg}] [expr {$yg - 0.105}] $xg [expr {$yg + 0.105}]
            rect metal1 [expr {$xe - 0.15}] [expr {$yb - 0.105}] $xh [expr {$yb + 0.105}]
            set yr $yb
        }
        stack $xe $yr 1 2 0.2 0.05
        vwire metal2 $xe $yr $yl 0.2
        if {$dummy} {
            stack $xe $yl 1 2 0.2 0.05
        } else {
            stack $xe $yl 2 3 0.2 0.05
            lappend span($g) $xe
        }
        set x [expr {$x + $nf * $p / 2.0 + 0.5}]
    }
    set x_end [expr {$x + 0.6}]
    set x_right [expr {max($x_right, $x_end)}]

    # body tie under the row
    if {$kind eq "nmos"} {
        tap $x0 $yt $x_end
    } else {
        tap $x0 $yt $x_end nsub
        rect nwell [expr {$x0 - 0.6}] [expr {$yt - 0.9}] [expr {$x_end + 0.6}] [expr {$yc + $wf / 2.0 + 0.8}]
    }
    stack [expr {$x0 + 0.3}] $yt 1 2
    vwire metal2 [expr {$x0 + 0.3}] $yt $level($body) 0.3
    stack [expr {$x0 + 0.3}] $level($body) 2 3 0.2 0.05
    lappend span($body) [expr {$x0 + 0.3}]

    foreach n $nets { level_line $n $level($n) $span($n) }
    array unset band
    foreach n $up { set band($n) $level($n) }
    return [expr {$y_level + 0.6}]
}

proc net_pitch {n} {
    if {[lsearch {XP XN OUTP OUTN VSS VDD} $n] >= 0} { return 1.6 }
    return 0.8
}

proc level_width {n} { return [expr {[net_pitch $n] > 1 ? 1.0 : 0.4}] }

# levels of the two sides run a row's length side by side, so they are kept apart
proc level_gap {a b} {
    set sides [expr {([lsearch {OUTP OUTN XP XN} $a] >= 0) + ([lsearch {OUTP OUTN XP XN} $b] >= 0)}]
    return [lindex {0.4 1.0 2.0} $sides]
}

# levels from y upwards, spaced by their widths; returns the y above the last
proc stack_levels {nets y} {
    upvar level level
    set previous 0
    set last ""
    foreach n $nets {
        set w [level_width $n]
        set y [expr {$y + ($previous + $w) / 2.0 + ($previous > 0 ? [level_gap $last $n] : 0)}]
        set level($n) $y
        set previous $w
        set last $n
    }
    return [expr {$y + $previous / 2.0}]
}

# a riser on Metal2 from a strip at (x, y) to a level
proc riser {x y yl} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.12}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    vwire metal2 $x [expr {$y - 0.15}] $yl 0.2
    stack $x $yl 2 3 0.2 0.05
}

# strips joined on Metal2 near the end that faces their level, with one riser; returns its x
# the riser leaves left of the middle going up and right of it going down, so that two rows
# sharing a band never put risers of two nets on one line
proc strap {xs y yl {top 3}} {
    set o [expr {$yl > $y ? 1 : -1}]
    if {[llength $xs] == 1} {
        set xr [expr {$xs - $o * 0.26}]
    } else {
        set xr [lindex $xs [expr {$o > 0 ? 0 : "end"}]]
    }
    foreach xd $xs {
        rect metal1 [expr {$xd - 0.13}] [expr {$y + $o * 0.85}] [expr {$xd + 0.13}] [expr {$y + $o * 1.55}]
        rect via1 [expr {$xd - 0.1}] [expr {$y + $o * 0.9}] [expr {$xd + 0.1}] [expr {$y + $o * 1.5}]
    }
    set x1 [expr {min([lindex $xs 0], $xr) - 0.13}]
    set x2 [expr {max([lindex $xs end], $xr) + 0.13}]
    rect metal2 $x1 [expr {$y + $o * 0.8}] $x2 [expr {$y + $o * 1.6}]
    vwire metal2 $xr [expr {$y + $o * 1.2}] $yl 0.2
    stack $xr $yl [expr {$top - 1}] $top 0.2 0.05
    return $xr
}

# a level on Metal3 from its terminals out to the net's trunk
proc level_line {n y xs} {
    upvar trunk trunk level_used level_used
    set xs [lsort -real $xs]
    set w [level_width $n]
    hwire metal3 [expr {$trunk($n) - 0.3}] [expr {[lindex $xs end] + 0.3}] $y $w
    stack $trunk($n) $y 3 4
    lappend level_used($n) $y
}

# resistors standing side by side under a band of levels
proc res_row {names y x0} {
    global lnta_res
    upvar trunk trunk level_used level_used x_right x_right
    array set res $lnta_res
    set nets {}
    set hmax 0
    foreach name $names {
        lassign $res($name) w l top bottom
        foreach n [list $top $bottom] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
        set hmax [expr {max($hmax, $l + 1.0)}]
    }
    set y_top [expr {$y + $hmax + 0.6}]
    set y_level [stack_levels $nets [expr {$y_top + 1.2}]]
    foreach n $nets { set span($n) {} }
    set x $x0
    foreach name $names {
        lassign $res($name) w l top bottom
        set x [expr {$x + $w / 2.0 + 0.6}]
        set contact [expr {$l / 2.0 + 0.28}]
        set yc [expr {$y_top - $contact}]
        place [device rppd w $w l $l m 1 bar 0 guard 0] $name $x $yc
        set yt [expr {$yc + $contact}]
        set yb [expr {$yc - $contact}]
        rect metal2 [expr {$x - 0.18}] [expr {$yt - 0.25}] [expr {$x + 0.18}] [expr {$yt + 0.25}]
        vwire metal2 $x $yt $level($top) 0.2
        stack $x $level($top) 2 3 0.2 0.05
        lappend span($top) $x
        set xj [expr {$x + $w / 2.0 + 0.45}]
        rect metal2 [expr {$x - 0.18}] [expr {$yb - 0.18}] [expr {$xj + 0.1}] [expr {$yb + 0.18}]
        vwire metal2 $xj $yb $level($bottom) 0.2
        stack $xj $level($bottom) 2 3 0.2 0.05
        lappend span($bottom) $xj
        set x [expr {$xj + 0.8}]
    }
    set x_right [expr {max($x_right, $x)}]
    foreach n $nets { level_line $n $level($n) $span($n) }
    return [expr {$y_level + 0.6}]
}

proc draw_lnta {x0 y0} {
    global lnta_mos lnta_cap lnta
    set nets {VSS VDD OUTN OUTP GP GN VCAS VPG SLN SLP IB NB0 NP0 NXR NT DD ND2 VMID VCMS SD SD2 XN XP}
    set x [expr {$x0 - 2.0}]
    foreach n $nets {
        set w [expr {[net_pitch $n] > 1 ? 1.6 : 0.6}]
        if {$n eq "XN" || $n eq "XP"} { set w 4.0 }
        set gap [expr {[lsearch {OUTP OUTN XP XN} $n] >= 0 ? 2.0 : 0.6}]
        set x [expr {$x - $w / 2.0 - $gap + 0.6}]
        set trunk($n) $x
        set trunk_w($n) $w
        set x [expr {$x - $w / 2.0 - $gap}]
        set level_used($n) {}
    }
    set x_left [expr {$x + 0.6}]

    # input pair, interdigitated between dummies in the cascodes' order, so that each column has one side
    set x_right $x0
    set y $y0
    set units [list [list DL1 nmos 12 0.13 2 VSS VSS VSS]]
    for {set i 0} {$i < 23} {incr i} {
        set pair [list [list M1P_$i nmos 12 0.13 2 XN GP VSS] [list M1N_$i nmos 12 0.13 2 XP GN VSS]]
        lappend units {*}[expr {$i % 2 ? [lreverse $pair] : $pair}]
    }
    lappend units [list DR1 nmos 12 0.13 2 VSS VSS VSS]
    set y [mos_row $units $y $x0 {VSS GP GN}]

    # cascodes, three rows; rows 1 and 2 start alike, so that each output's level is the near one in one band
    for {set r 0} {$r < 3} {incr r} {
        set units [list [list DL2_$r nmos 8 0.13 2 VSS VSS VSS]]
        for {set i 0} {$i < 24} {incr i} {
            set a [expr {(min($r, 1) + $i) % 2 ? "N" : "P"}]
            set b [expr {$a eq "P" ? "N" : "P"}]
            foreach side [list $a $b] {
                if {$side eq "P"} {
                    lappend units [list M2P_${r}_$i nmos 8 0.13 2 OUTN VCAS XN]
                } else {
                    lappend units [list M2N_${r}_$i nmos 8 0.13 2 OUTP VCAS XP]
                }
            }
        }
        lappend units [list DR2_$r nmos 8 0.13 2 VSS VSS VSS]
        set y [mos_row $units $y $x0 [expr {$r == 1 ? {OUTN OUTP} : {XN XP VCAS VSS}}]]
    }

    # output sense resistors and loads right above the cascodes, so that the output trunks stay short
    set y [res_row {RSP RSN} $y $x0]
    set y [expr {$y + 1.5}]

    # loads in the order M3P M3N M3N M3P, so that only half the neighbours belong to the other output
    for {set r 0} {$r < 2} {incr r} {
        set units [list [list DL3_$r pmos 8 0.3 2 VDD VDD VDD]]
        for {set i 0} {$i < 45} {incr i} {
            if {(($i + 1) / 2 + $r) % 2 == 0} {
                lappend units [list M3P_${r}_$i pmos 8 0.3 2 OUTN VPG SLN]
            } else {
                lappend units [list M3N_${r}_$i pmos 8 0.3 2 OUTP VPG SLP]
            }
        }
        lappend units [list DR3_$r pmos 8 0.3 2 VDD VDD VDD]
        set y [expr {[mos_row $units $y $x0 [expr {$r == 1 ? {OUTN OUTP} : {SLN SLP VPG VDD}}]] + 1.0}]
    }

    # common-mode pair and bias
    set units {}
    for {set i 0} {$i < 8} {incr i} {
        lappend units [list MN1_$i nmos 10 0.5 2 DD VMID NT] [list MN2_$i nmos 10 0.5 2 ND2 VCMS NT]
    }
    set y [mos_row $units $y $x0]
    set y [mos_row [lnta_row_units {MB0 MB1 MB2 MCR MB3 MLS}] [expr {$y + 0.5}] $x0]
    set y [mos_row [lnta_row_units {MP0 MP1}] [expr {$y + 1.5}] $x0]
    set y [mos_row [lnta_row_units {MPD MPD2}] [expr {$y + 1.0}] $x0]

    # resistors
    set y [res_row {RX RBP RBN RLN RLP RD RD2 RLS} [expr {$y + 1.0}] $x0]

    # capacitors right of the rows: bottom plates by Metal5, VDD's top plate by TopMetal1
    global lnta_cap
    set yc $y0
    foreach {name spec} $lnta_cap {
        lassign $spec side top bottom
        set half [expr {$side / 2.0 + 0.6}]
        set xc [expr {$x_right + 4.0 + $half}]
        set yc [expr {$yc + $half}]
        place [cmim $side] $name $xc $yc
        set yt [expr {$yc - $half + 1.5}]
        rect metal5 $xc [expr {$yt - 1.0}] [expr {$trunk($bottom) - 0.5}] [expr {$yt + 1.0}]
        stack $trunk($bottom) $yt 4 5
        lappend level_used($bottom) $yt
        set h [expr {min($half - 1.0, 10.0)}]
        rect metal6 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
        if {$top eq "VDD"} {
            set yv [expr {$yc + $half - 2.0}]
            rect metal6 $xc [expr {$yv - 1.0}] [expr {$trunk(VDD) - 1.0}] [expr {$yv + 1.0}]
            rect metal5 [expr {$trunk(VDD) - 0.8}] [expr {$yv - 0.8}] [expr {$trunk(VDD) + 0.8}] [expr {$yv + 0.8}]
            rect via5 [expr {$trunk(VDD) - 0.45}] [expr {$yv - 0.45}] [expr {$trunk(VDD) + 0.45}] [expr {$yv + 0.45}]
            stack $trunk(VDD) $yv 4 5
            lappend level_used(VDD) $yv
        } else {
            pin $top metal6 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
        }
        set yc [expr {$yc + $half + 2.0}]
    }

    # trunks
    foreach n $nets {
        set ys [lsort -real $level_used($n)]
        if {[llength $ys] == 0} continue
        vwire metal4 $trunk($n) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] $trunk_w($n)
        set lnta(trunk,$n) $trunk($n)
        set lnta(span,$n) [list [lindex $ys 0] [lindex $ys end]]
    }
    foreach n {VDD VSS OUTP OUTN XP XN IB VMID} {
        lassign $lnta(span,$n) ya yb
        pin $n metal4 [expr {$trunk($n) - $trunk_w($n) / 2.0}] $ya [expr {$trunk($n) + $trunk_w($n) / 2.0}] [expr {$ya + 1.0}]
    }
    set lnta(x_left) $x_left
    set lnta(y_top) $y
}

# core: the bank left of the LNTA, its spine level with XN and XP

# sheet resistance in ohm a square, from the kit's parasitic stack (sg13g2_typ.itf, RPSQ)
set sheet(metal6) 0.018
set sheet(metal7) 0.011
# resistance of one cut in ohm, from Magic's extraction rules for the kit (ihp-sg13g2-extract.tech)
set cut_ohm(via4) 9.0
set cut_ohm(via5) 2.2
set cut_ohm(via6) 1.1

# a route segment whose squares are counted: length along the current
proc segment {route layer x1 y1 x2 y2 along} {
    global sheet squares
    rect $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set n [expr {$along eq "x" ? $dx / $dy : $dy / $dx}]
    set squares($route) [expr {[info exists squares($route)] ? $squares($route) : 0}]
    set squares($route) [expr {$squares($route) + $n * $sheet($layer)}]
}

# a via array over a rectangle; counts its cuts as Magic's GDS output places them
proc via_array {route via x1 y1 x2 y2} {
    global cut_ohm vias
    rect $via $x1 $y1 $x2 $y2
    array set cut {via4 {0.19 0.22 0.005} via5 {0.42 0.42 0.1} via6 {0.9 1.06 0.5}}
    lassign $cut($via) size space border
    set nx [expr {int((abs($x2 - $x1) - 2 * $border + $space) / ($size + $space))}]
    set ny [expr {int((abs($y2 - $y1) - 2 * $border + $space) / ($size + $space))}]
    set r [expr {$cut_ohm($via) / ($nx * $ny)}]
    set vias($route) [expr {([info exists vias($route)] ? $vias($route) : 0) + $r}]
}

# TopMetal1 down to a Metal4 trunk through Metal5
proc to_trunk {route x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    via_array $route via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    via_array $route via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw_core {} {
    global lnta bank pin_name squares vias
    array set pin_name {XP "" XN "" A "" B ""}
    draw_lnta 0 0
    set x_xp $lnta(trunk,XP)
    set x_xn $lnta(trunk,XN)
    set yb 30.0
    set x_bank [expr {$x_xp - 20.0 - 104.96}]
    draw_bank $x_bank $yb
    set bar_r $bank(bar_r)
    set x_ring [expr {$bank(x_right) - 8.0 + 2.0 + 1.64 + 0.4}]

    # XN to the near plate
    segment xn metal6 [expr {$bar_r - 6.0}] [expr {$yb - 13.5}] $x_ring [expr {$yb - 5.5}] x
    segment xn metal6 $x_ring [expr {$yb - 21.5}] $x_xn [expr {$yb - 5.5}] x
    rect metal6 $x_xn [expr {$yb - 21.5}] [expr {$x_xn + 2.5}] [expr {$yb - 5.5}]
    to_trunk xn [expr {$x_xn - 2.0}] [expr {$yb - 21.0}] [expr {$x_xn + 2.0}] [expr {$yb - 6.0}]

    # far plate to BWN, XP to BWP: TopMetal2 pads side by side
    set x_bwn [expr {$x_xp - 3.0 - 2.5}]
    segment bwn metal6 [expr {$bar_r - 6.0}] [expr {$yb + 5.5}] $x_ring [expr {$yb + 13.5}] x
    rect metal6 $x_ring [expr {$yb + 5.5}] $x_bwn [expr {$yb + 21.5}]
    via_array bwn via6 $x_ring [expr {$yb + 5.5}] $x_bwn [expr {$yb + 21.5}]
    pin BWN metal7 $x_ring [expr {$yb + 5.5}] $x_bwn [expr {$yb + 21.5}]

    rect metal6 [expr {$x_xp - 3.0}] [expr {$yb + 24.0}] [expr {$x_xp + 3.0}] [expr {$yb + 40.0}]
    to_trunk bwp [expr {$x_xp - 2.0}] [expr {$yb + 24.5}] [expr {$x_xp + 2.0}] [expr {$yb + 39.5}]
    via_array bwp via6 [expr {$x_xp - 3.0}] [expr {$yb + 24.0}] [expr {$x_xp + 3.0}] [expr {$yb + 40.0}]
    pin BWP metal7 [expr {$x_xp - 3.0}] [expr {$yb + 24.0}] [expr {$x_xp + 3.0}] [expr {$yb + 40.0}]
    set squares(bwp) 0.0

    # XP's trunk reaches only the cascode rows' levels, so it is carried up to the pad
    vwire metal4 $x_xp [lindex $lnta(span,XP) end] [expr {$yb + 25.0}] 4.0

    # supplies of the bank to the LNTA's trunks
    foreach n {VSS VDD} {
        set y $bank(level,$n)
        hwire metal3 [lindex $bank(span,$n) end] [expr {$lnta(trunk,$n) + 0.3}] $y 0.4
        vwire metal4 $lnta(trunk,$n) [expr {$y - 0.3}] [lindex $lnta(span,$n) 0] [expr {[net_pitch $n] > 1 ? 1.6 : 0.6}]
        stack $lnta(trunk,$n) $y 3 4
    }

    set total 0
    set via_total 0
    foreach route {xn bwn bwp} {
        puts [format "branch_route_%s_ohm = %.4f" $route $squares($route)]
        set total [expr {$total + $squares($route)}]
        set via_total [expr {$via_total + $vias($route)}]
    }
    puts [format "branch_route_ohm = %.4f" $total]
    puts [format "branch_via_ohm = %.4f" $via_total]
}

# top cell

load $top
switch $top {
    capbank { draw_bank 0 0 }
    lnta { draw_lnta 0 0 }
    core { draw_core }
}
select top cell
gds write $out/$top.gds
quit -noprompt
