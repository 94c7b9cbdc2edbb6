# kit models
set kit {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
         p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

# rows, stacks and capacitors
set rows [dict create]
set stack_rows [dict create]
set mims [dict create]
set stack analog
# high-impedance nets, with trunks nearest the rows and an empty track either side
set quiet {m_gbp_p m_gbp_n m_go_p m_go_n vatt_p vatt_n}

# comparator nets that must see equal wiring, each couple on neighbouring tracks and trunks
set balanced {{cmp_op cmp_on} {cmp_sp cmp_sn} {cmp_q cmp_qb} {cmp_xp cmp_xn}}

# links below the stacks in this order, then the rest. The DAC's reference and cascode bias are
# slow nodes (several pF on a few uA), so the two run between the vdd and vss links.
set link_order {vdd iref dac_vcd vss}

# ports in the schematic's order
set ports {vdd vss ibias bp_p bp_n out_p out_n vatt_p vatt_n vatt_cm
           trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_zero int_reset
           lms_hold cmp_clk cmp_out}

# a row holds devices {name type w l nf d g s b} or resistor segments {name r l top bottom}
proc row {name devices} {
    dict set ::rows $name $devices
    dict lappend ::stack_rows $::stack $name
    if {![dict exists $::mims $::stack]} {dict set ::mims $::stack {}}
}

# more devices at the right end of a row
proc extend {name devices} {
    dict set ::rows $name [concat [dict get $::rows $name] $devices]
}

proc mim {name size top bottom} {
    dict lappend ::mims $::stack [list $name $size $top $bottom]
}

# units of A and B in ABBA order, mirrored about the row centre, with a dummy at each end
proc pair_row {dummy a b count} {
    set left {}
    set right {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {set first $b; set second $a} else {set first $a; set second $b}
        lappend left [lreplace $first 0 0 "[lindex $first 0]_$i"]
        set right [linsert $right 0 [lreplace $second 0 0 "[lindex $second 0]_[expr {$count + $i}]"]]
        lappend left [lreplace $second 0 0 "[lindex $second 0]_$i"]
        set right [linsert $right 0 [lreplace $first 0 0 "[lindex $first 0]_[expr {$count + $i}]"]]
    }
    return [concat [list [lreplace $dummy 0 0 "[lindex $dummy 0]_l"]] $left $right \
                [list [lreplace $dummy 0 0 "[lindex $dummy 0]_r"]]]
}

# a long resistor as series segments, alternating ends so that each inner node stays in one channel
proc resistor {name length top bottom segments} {
    set piece [expr {$length / double($segments)}]
    set devices {}
    set upper $top
    for {set i 0} {$i < $segments} {incr i} {
        set lower [expr {$i == $segments - 1 ? $bottom : "${name}_$i"}]
        if {$i % 2} {
            lappend devices [list ${name}_$i r $piece $lower $upper]
        } else {
            lappend devices [list ${name}_$i r $piece $upper $lower]
        }
        set upper $lower
    }
    return $devices
}

proc on_grid {v} {expr {round($v * 200) / 200.0}}

# device centres on a 10 nm grid keep every via cut on Magic's grid
proc centre {v} {expr {round($v * 100) / 100.0}}

proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# a box of half width hw and half height hh about x, y
proc centred {layer x y hw {hh {}}} {
    if {$hh eq {}} {set hh $hw}
    paint_box $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# via1 with its metal stretched along a vertical wire
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    centred via1 $x $y 0.13
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.13 0.16
}

proc stack12 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    centred metal2 $x $y 0.2
    centred via1 $x $y 0.13
    centred via2 $x $y 0.14
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    centred via3 $x $y 0.16
    centred metal4 $x $y 0.25
}

# half width and half height of a device to its guard ring, as the kit's generator draws it.
# The generator puts strips l + 0.29 apart only for nf 1 or l of 0.3 and more (shorter fingers
# alternate their gate contacts), so every short device here has nf 1.
proc device_size {device} {
    lassign $device name type w l nf
    if {$type eq "r"} {
        return [list 0.3 [expr {$w / 2.0 + 2.4}]]
    }
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch / 2.0 + 0.57}]
    set height [expr {$w / 2.0 + ([string index $type 0] eq "p" ? 0.83 : 0.785)}]
    return [list $width $height]
}

# terminals as {channel net x y}, channel "s" above the row or "g" below it
proc terminals {device cx cy} {
    lassign $device name type w l nf
    if {$type eq "r"} {
        lassign $device name type length top bottom
        return [list [list s $top $cx [expr {$cy + $length / 2.0 + 1.0}]] \
                     [list g $bottom $cx [expr {$cy - $length / 2.0 - 1.0}]]]
    }
    lassign $device name type w l nf drain gate source body
    lassign [device_size $device] half_width half_height
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        lappend list [list s $net [expr {$cx + ($k - $nf / 2.0) * $pitch}] [expr {$cy + $w / 2.0 - 0.16}]]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend list [list g $gate [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$cy - $w / 2.0 - 0.31}]]
    }
    lappend list [list s $body [expr {$cx - $half_width}] [expr {$cy + $half_height - 0.3}]]
    return $list
}

proc draw_device {device cx cy} {
    lassign $device name type w l nf
    if {$type eq "r"} {
        set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
        dict set p l [format %.3f $w]
        dict set p guard 0
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$p]
    } else {
        set model [dict get $::kit $type]
        set p [sky130::${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p viagl 100
        set cell [magic::gencell_makecell sky130::$model {*}$p]
        # the generator's gate pads are under met1's minimum area, so every pad gets a patch
        set pad [expr {max(0.145, ($l - 0.04) / 2.0)}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
            paint_box metal1 [expr {$gx - $pad}] [expr {$cy + $w / 2.0 + 0.16}] \
                [expr {$gx + $pad}] [expr {$cy + $w / 2.0 + 0.52}]
            paint_box metal1 [expr {$gx - $pad}] [expr {$cy - $w / 2.0 - 0.5}] \
                [expr {$gx + $pad}] [expr {$cy - $w / 2.0 - 0.16}]
        }
    }
    getcell $cell child 0 0 parent [on_grid $cx]um [on_grid $cy]um
    identify $name
}

proc place_mim {name size x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $size
    dict set p l $size
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# metal4 from a capacitor terminal to its net's trunk
proc strap {net x y} {
    set t [dict get $::trunk_x $::stack:$net]
    paint_box metal4 [expr {min($t, $x) - 0.25}] [expr {$y - 0.25}] [expr {max($t, $x) + 0.25}] [expr {$y + 0.25}]
    via3 $t $y
    dict lappend ::trunk_low $::stack:$net $y
}

# the integrating pair in the middle row of a 4x3 array, the other ten units dummies tied to vss
proc integrating_cap {bottom size first second} {
    set pitch_x [expr {$size + 3.36}]
    set pitch_y [expr {$size + 3.9}]
    set half [expr {$size / 2.0}]
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set ox [expr {$::column_x + $half + 0.93 + $c * $pitch_x}]
            set oy [expr {$bottom + $half + 0.2 + $r * $pitch_y}]
            set strip_x [expr {$ox + $half + 0.67}]
            if {$r == 1 && ($c == 1 || $c == 2)} {
                lassign [expr {$c == 1 ? $first : $second}] name top low
                place_mim $name $size $ox $oy
                set upper [expr {$oy + $half + 1.2 + ($c - 1) * 1.2}]
                set lower [expr {$oy - $half - 1.2 - ($c - 1) * 1.2}]
                paint_box metal4 [expr {$ox - 0.98}] $oy [expr {$ox - 0.48}] [expr {$upper + 0.25}]
                strap $top [expr {$ox - 0.48}] $upper
                paint_box metal4 [expr {$strip_x - 0.24}] [expr {$lower - 0.25}] [expr {$strip_x + 0.24}] $oy
                strap $low [expr {$strip_x + 0.24}] $lower
                continue
            }
            place_mim i_cd_${r}_$c $size $ox $oy
            paint_box metal4 [expr {$ox - 0.73}] [expr {$oy - 0.25}] $strip_x [expr {$oy + 0.25}]
            if {$c < 3 && $r != 1} {
                paint_box metal3 [expr {$ox + $half + 0.93}] [expr {$oy - $half - 0.2}] \
                    [expr {$ox + $pitch_x - $half - 0.93}] [expr {$oy + $half + 0.2}]
            }
            if {$r < 2 && ($c == 0 || $c == 3)} {
                paint_box metal3 [expr {$ox - $half - 0.93}] [expr {$oy + $half + 0.2}] \
                    [expr {$ox + $half + 0.93}] [expr {$oy + $pitch_y - $half - 0.2}]
            }
            if {$r == 2 && $c == 0} {
                strap vss [expr {$ox - 0.73}] $oy
            }
        }
    }
    return [expr {$bottom + 3 * $pitch_y + 2.0}]
}

proc spacing {left right} {
    set types [list [lindex $left 1] [lindex $right 1]]
    if {$types eq {r r}} {return 0.4}
    if {[lsearch -glob $types p*] >= 0} {return 2.0}
    return 0.6
}

proc track_y {channel net} {
    expr {[dict get $::channel_base $channel] + 0.5 + 0.7 * [dict get $::track $channel $net]}
}

# nets of a stack's rows and capacitors
proc stack_nets {stack} {
    set nets {}
    foreach name [dict get $::stack_rows $stack] {
        foreach device [dict get $::rows $name] {
            if {[lindex $device 1] eq "r"} {
                lappend nets {*}[lrange $device 3 4]
            } else {
                lappend nets {*}[lrange $device 5 8]
            }
        }
    }
    foreach mim [dict get $::mims $stack] {
        if {[lindex $mim 0] eq "ring"} {
            lappend nets vss {*}[lrange [lindex $mim 2] 1 2]
        } else {
            lappend nets {*}[lrange $mim 2 3]
        }
    }
    return [lsort -unique $nets]
}

# height of a capacitor entry in a column
proc mim_height {mim} {
    set size [lindex $mim 1]
    if {[lindex $mim 0] eq "ring"} {return [expr {3 * ($size + 3.9) + 2.0}]}
    return [expr {$size + 3.6}]
}

proc build_stack {stack x0 shared} {
    set ::stack $stack

    # placement along each row
    set right 0.0
    set index 0
    set spans [dict create]
    set widths {}
    foreach name [dict get $::stack_rows $stack] {
        set x 0.0
        set height 0.0
        set row {}
        set previous {}
        foreach device [dict get $::rows $name] {
            if {$previous ne {}} {set x [expr {$x + [spacing $previous $device]}]}
            lassign [device_size $device] half_width half_height
            set height [expr {max($height, 2 * $half_height)}]
            lappend row [list $device [expr {$x + $half_width}]]
            set x [expr {$x + 2 * $half_width}]
            set previous $device
        }
        set right [expr {max($right, $x)}]
        lappend widths [list $row $height $x]
    }

    # rows flush right to keep the tracks to the trunks short, and the nets of each channel
    set placed {}
    foreach entry $widths {
        lassign $entry row height width
        set flush {}
        foreach item $row {
            lassign $item device cx
            lappend flush [list $device [centre [expr {$cx + $right - $width}]]]
        }
        foreach side {g s} {dict set spans $side$index {}}
        foreach item $flush {
            lassign $item device cx
            foreach terminal [terminals $device $cx 0.0] {
                lassign $terminal side net tx
                dict lappend spans $side$index $net $tx
            }
        }
        lappend placed [list $flush $height]
        incr index
    }

    # trunks for nets that leave their channel or the stack
    set seen [dict create]
    dict for {channel pairs} $spans {
        foreach {net x} $pairs {
            if {![dict exists $seen $net] || $channel ni [dict get $seen $net]} {dict lappend seen $net $channel}
        }
    }
    foreach net [stack_nets $stack] {
        if {$net in $shared || $net in $::ports} {dict lappend seen $net outside}
    }
    foreach mim [dict get $::mims $stack] {
        set nets [lrange $mim 2 3]
        if {[lindex $mim 0] eq "ring"} {set nets [concat vss [lrange [lindex $mim 2] 1 2]]}
        foreach net $nets {dict lappend seen $net mim}
    }

    # channels each trunk spans, capacitor and shared nets all of them
    set first {}
    set rest {}
    dict for {net where} $seen {
        if {[llength $where] < 2} continue
        set low 1e9
        set high -1e9
        foreach channel $where {
            if {$channel eq "mim" || ($channel eq "outside" && $net in $shared)} {
                set low -1e9
                set high 1e9
            } elseif {$channel ne "outside"} {
                set i [expr {2 * [string range $channel 1 end] + ([string index $channel 0] eq "s")}]
                set low [expr {min($low, $i)}]
                set high [expr {max($high, $i)}]
            }
        }
        if {$net in $::quiet || $net in [concat {*}$::balanced]} {
            lappend first [list $net $low $high]
        } else {
            lappend rest [list $net $low $high [expr {$high - $low}]]
        }
    }

    # quiet nets nearest the rows in columns of their own, the others sharing a column
    # where their channels are at least a row apart
    set trunks [dict create]
    set columns {}
    set tx [expr {$right + 1.0}]
    foreach net $::quiet {
        if {[lsearch -index 0 $first $net] >= 0} {
            dict set trunks $net [expr {$tx + 0.8}]
            set tx [expr {$tx + 2.4}]
        }
    }
    foreach couple $::balanced {
        if {[lsearch -index 0 $first [lindex $couple 0]] >= 0} {
            dict set trunks [lindex $couple 0] [expr {$tx + 0.8}]
            dict set trunks [lindex $couple 1] [expr {$tx + 1.6}]
            set tx [expr {$tx + 3.2}]
        }
    }
    foreach entry [lsort -real -index 3 $rest] {
        lassign $entry net low high
        set chosen -1
        for {set c 0} {$c < [llength $columns]} {incr c} {
            set free 1
            foreach span [lindex $columns $c 1] {
                lassign $span l h
                if {$low < $h + 2 && $high > $l - 2} {set free 0; break}
            }
            if {$free} {set chosen $c; break}
        }
        if {$chosen < 0} {
            lappend columns [list $tx {}]
            set chosen [expr {[llength $columns] - 1}]
            set tx [expr {$tx + 0.8}]
        }
        lassign [lindex $columns $chosen] position used
        lset columns $chosen [list $position [concat $used [list [list $low $high]]]]
        dict set trunks $net $position
    }
    set trunk_right $tx

    # tracks shared by nets whose spans do not overlap
    set ::track [dict create]
    set track_count [dict create]
    dict for {channel pairs} $spans {
        set extent [dict create]
        foreach {net x} $pairs {
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] low high
                dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set extent $net [list $x $x]
            }
        }
        set intervals {}
        dict for {net range} $extent {
            lassign $range low high
            if {[dict exists $trunks $net]} {set high [dict get $trunks $net]}
            lappend intervals [list $net $low $high]
        }
        set ends {}
        set held {}
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net low high
            if {$net in [concat {*}$::balanced]} {
                lappend held $net $high
                continue
            }
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] < $low - 1.0} {set chosen $t; break}
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $high
            } else {
                lset ends $chosen $high
            }
            dict set ::track $channel $net $chosen
        }

        # balanced couples on tracks of their own, swapping sides from one channel to the next
        set group [lrepeat [llength $ends] ""]
        set swap [expr {[string index $channel 0] eq "s"}]
        foreach couple $::balanced {
            if {$swap} {set couple [lreverse $couple]}
            foreach net $couple {
                if {[dict exists $held $net]} {
                    dict set ::track $channel $net [llength $ends]
                    lappend ends [dict get $held $net]
                    lappend group $couple
                }
            }
        }

        # an empty track either side of a quiet net or a couple
        set slots {}
        set slot 0
        set previous ""
        for {set t 0} {$t < [llength $ends]} {incr t} {
            set kind [lindex $group $t]
            foreach net $::quiet {
                if {[dict exists $::track $channel $net] && [dict get $::track $channel $net] == $t} {set kind $net}
            }
            if {$t > 0 && ($kind ne "" || $previous ne "") && $kind ne $previous} {incr slot}
            lappend slots $slot
            incr slot
            set previous $kind
        }
        if {[dict exists $::track $channel]} {
            dict for {net t} [dict get $::track $channel] {
                dict set ::track $channel $net [lindex $slots $t]
            }
        }
        dict set track_count $channel $slot
    }

    # rows stacked with a gate channel below and a drain channel above each
    set y 0.0
    set ::channel_base [dict create]
    set index 0
    set rows_placed {}
    foreach entry $placed {
        lassign $entry row height
        dict set ::channel_base g$index $y
        set y [expr {$y + 0.9 + 0.7 * [dict get $track_count g$index]}]
        set cy [centre [expr {$y + $height / 2.0}]]
        set y [expr {$y + $height + 0.3}]
        dict set ::channel_base s$index $y
        set y [expr {$y + 0.6 + 0.7 * [dict get $track_count s$index]}]
        lappend rows_placed [list $row $cy $index]
        incr index
    }
    set top $y

    # capacitors right of the trunks, and left of the rows once that column is full
    set right_column {}
    set left_column {}
    set filled 2.0
    set left_width 0.0
    foreach mim [dict get $::mims $stack] {
        set filled [expr {$filled + [mim_height $mim]}]
        if {$filled < $top || $right_column eq {} || [lindex $mim 0] eq "ring"} {
            lappend right_column $mim
        } else {
            lappend left_column $mim
            set left_width [expr {max($left_width, [lindex $mim 1] + 4.9)}]
        }
    }
    set shift [expr {$x0 + $left_width}]

    # devices and their drops
    set taps {}
    foreach entry $rows_placed {
        lassign $entry row cy index
        foreach item $row {
            lassign $item device cx
            set cx [expr {$cx + $shift}]
            draw_device $device $cx $cy
            foreach terminal [terminals $device $cx $cy] {
                lassign $terminal side net tx ty
                lappend taps [list $side$index $net $tx $ty [lindex $device 0]]
            }
        }
    }
    foreach tap $taps {
        lassign $tap channel net x y device
        set ty [track_y $channel $net]
        via1 $x $y
        via1 $x $ty
        paint_box metal2 [expr {$x - 0.13}] [expr {min($y, $ty) - 0.16}] \
            [expr {$x + 0.13}] [expr {max($y, $ty) + 0.16}]
    }
    dict for {net x} $trunks {
        dict set ::trunk_x $stack:$net [expr {$x + $shift}]
    }

    # tracks
    dict for {channel nets} $::track {
        dict for {net t} $nets {
            set ty [track_y $channel $net]
            set xs {}
            foreach tap $taps {
                if {[lindex $tap 0] eq $channel && [lindex $tap 1] eq $net} {lappend xs [lindex $tap 2]}
            }
            if {[dict exists $::trunk_x $stack:$net]} {
                set t [dict get $::trunk_x $stack:$net]
                lappend xs $t
                stack12 $t $ty
                dict lappend ::trunk_low $stack:$net $ty
            }
            # both tracks of a couple run over the span of the two, so their lengths match
            foreach couple $::balanced {
                if {$net ni $couple} continue
                foreach tap $taps {
                    if {[lindex $tap 0] eq $channel && [lindex $tap 1] in $couple} {lappend xs [lindex $tap 2]}
                }
                foreach other $couple {
                    if {[dict exists $::trunk_x $stack:$other]} {lappend xs [dict get $::trunk_x $stack:$other]}
                }
            }
            set xs [lsort -real $xs]
            paint_box metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.15}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
        }
    }

    # right column, top plate strapped at mid height, bottom plate above
    set ::column_x [expr {$trunk_right + $shift + 2.0}]
    set column_width 0.0
    set my 2.0
    foreach mim $right_column {
        lassign $mim name size top bottom
        if {$name eq "ring"} {
            set my [integrating_cap $my {*}[lrange $mim 1 end]]
            set column_width [expr {max($column_width, 4 * $size + 13.0)}]
            continue
        }
        set mx [expr {$::column_x + $size / 2.0 + 0.93}]
        set cy [expr {$my + $size / 2.0 + 0.2}]
        place_mim $name $size $mx $cy
        strap $top [expr {$mx - 0.73}] $cy
        set strip_x [expr {$mx + $size / 2.0 + 0.67}]
        set sy [expr {$cy + $size / 2.0 + 1.2}]
        paint_box metal4 [expr {$strip_x - 0.24}] $cy [expr {$strip_x + 0.24}] [expr {$sy + 0.25}]
        strap $bottom [expr {$strip_x + 0.24}] $sy
        set my [expr {$sy + 2.0}]
        set column_width [expr {max($column_width, $size + 1.86)}]
    }

    # left column, bottom plate strapped at mid height, top plate above, both running right over the rows
    set my 2.0
    foreach mim $left_column {
        lassign $mim name size top bottom
        set mx [expr {$x0 + $size / 2.0 + 0.93}]
        set cy [expr {$my + $size / 2.0 + 0.2}]
        place_mim $name $size $mx $cy
        set strip_x [expr {$mx + $size / 2.0 + 0.67}]
        strap $bottom $strip_x $cy
        set sy [expr {$cy + $size / 2.0 + 1.2}]
        paint_box metal4 [expr {$mx - 0.98}] $cy [expr {$mx - 0.48}] [expr {$sy + 0.25}]
        strap $top [expr {$mx - 0.98}] $sy
        set my [expr {$sy + 2.0}]
    }

    return [expr {$::column_x + $column_width + 4.0}]
}

proc build {} {
    set ::trunk_x [dict create]
    set ::trunk_low [dict create]

    # nets that more than one stack holds are linked below the rows
    set count [dict create]
    foreach stack [dict keys $::stack_rows] {
        foreach net [stack_nets $stack] {dict incr count $net}
    }
    set shared {}
    foreach net $::link_order {
        if {[dict exists $count $net] && [dict get $count $net] > 1} {lappend shared $net}
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $shared} {lappend shared $net}
    }

    set x 0.0
    foreach stack [dict keys $::stack_rows] {
        set x [build_stack $stack $x $shared]
    }

    # links in metal4 below every stack
    set y -2.0
    foreach net $shared {
        set xs {}
        foreach stack [dict keys $::stack_rows] {
            if {[dict exists $::trunk_x $stack:$net]} {
                set t [dict get $::trunk_x $stack:$net]
                lappend xs $t
                via3 $t $y
                dict lappend ::trunk_low $stack:$net $y
            }
        }
        set xs [lsort -real $xs]
        paint_box metal4 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
        set y [expr {$y - 1.0}]
    }

    # trunks, and each port labelled once
    set labelled {}
    dict for {key x} $::trunk_x {
        lassign [split $key :] stack net
        set ys [lsort -real [dict get $::trunk_low $key]]
        set y1 [expr {[lindex $ys 0] - 0.3}]
        set y2 [expr {max([lindex $ys end] + 0.3, $y1 + 0.8)}]
        paint_box metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$net in $::ports && $net ni $labelled} {
            lappend labelled $net
            box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$y2 - 0.4}]]um [on_grid [expr {$x + 0.2}]]um [on_grid $y2]um
            label $net c metal3
            port make [expr {[lsearch $::ports $net] + 1}]
        }
    }
}

# multiplier tail sources and bias
row mult_tails {
    {m_mt pl 17.3 4 10 m_tail m_pb vdd vdd} {m_mb2 pl 12 4 4 m_pb m_pb vdd vdd}
    {m_mtr pl 17.3 4 10 m_tailr m_pb vdd vdd}
}

# band-pass input pairs, main and replica, each in a 2x2 common centroid
set pair_dummy {m_dp pl 12 0.5 1 vdd vdd vdd vdd}
proc cross {dummy name a b} {
    return [list [lreplace $dummy 0 0 ${name}_l] [lreplace $a 0 0 [lindex $a 0]_0] \
        [lreplace $b 0 0 [lindex $b 0]_0] [lreplace $dummy 0 0 ${name}_r]]
}
set p1 {m_mp1 pl 12 0.5 1 m_z1 m_gbp_p m_tail m_tail}
set p2 {m_mp2 pl 12 0.5 1 m_z2 m_gbp_n m_tail m_tail}
set p1r {m_mp1r pl 12 0.5 1 m_z1r m_t1hi m_tailr m_tailr}
set p2r {m_mp2r pl 12 0.5 1 m_z2r m_t1lo m_tailr m_tailr}
set pairs_a [cross $pair_dummy m_dpa $p1 $p2]
set pairs_b [cross $pair_dummy m_dpb [lreplace $p2 0 0 m_mp2_1] [lreplace $p1 0 0 m_mp1_1]]
set replica_pairs_a [cross $pair_dummy m_dra $p1r $p2r]
set replica_pairs_b [cross $pair_dummy m_drb [lreplace $p2r 0 0 m_mp2r_1] [lreplace $p1r 0 0 m_mp1r_1]]

# Gilbert quads, main and replica, each in a 2x4 common centroid
proc quad {prefix order suffix} {
    set dummy [list ${prefix}_d${suffix}_l n 10 1 1 vss vss vss vss]
    set devices [list $dummy]
    foreach device $order {
        lappend devices [lreplace $device 0 0 [lindex $device 0]_$suffix]
    }
    lappend devices [lreplace $dummy 0 0 ${prefix}_d${suffix}_r]
    return $devices
}
set q1 {m_mq1 n 10 1 1 m_xa m_go_p m_z1 vss}
set q2 {m_mq2 n 10 1 1 m_xb m_go_n m_z1 vss}
set q3 {m_mq3 n 10 1 1 m_xb m_go_p m_z2 vss}
set q4 {m_mq4 n 10 1 1 m_xa m_go_n m_z2 vss}
set q1r {m_mq1r n 10 1 1 m_xar m_t2hi m_z1r vss}
set q2r {m_mq2r n 10 1 1 m_xbr m_t2lo m_z1r vss}
set q3r {m_mq3r n 10 1 1 m_xbr m_t2hi m_z2r vss}
set q4r {m_mq4r n 10 1 1 m_xar m_t2lo m_z2r vss}

# replica left and main right in both rows, so the two rows keep their columns aligned
row mult_core_a [concat $replica_pairs_a [quad m_qr [list $q1r $q2r $q3r $q4r] 0] $pairs_a [quad m_q [list $q1 $q2 $q3 $q4] 0]]
row mult_core_b [concat $replica_pairs_b [quad m_qr [list $q4r $q3r $q2r $q1r] 1] $pairs_b [quad m_q [list $q4 $q3 $q2 $q1] 1]]

# offset zeroing switches, next to the gates they short
row mult_zero {
    {m_mz6 n 0.5 0.15 1 m_calb cal_zero vss vss} {m_mz5 p 1 0.15 1 m_calb cal_zero vdd vdd}
    {m_mz2 pl 10 0.35 4 m_gbp_p m_calb m_gbp_n vdd} {m_mz4 pl 10 0.35 4 m_go_p m_calb m_go_n vdd}
    {m_mz1_0 nl 4 0.15 1 m_gbp_p cal_zero m_gbp_n vss} {m_mz1_1 nl 4 0.15 1 m_gbp_p cal_zero m_gbp_n vss}
    {m_mz1_2 nl 4 0.15 1 m_gbp_p cal_zero m_gbp_n vss} {m_mz1_3 nl 4 0.15 1 m_gbp_p cal_zero m_gbp_n vss}
    {m_mz3_0 nl 10 0.15 1 m_go_p cal_zero m_go_n vss} {m_mz3_1 nl 10 0.15 1 m_go_p cal_zero m_go_n vss}
    {m_mz3_2 nl 10 0.15 1 m_go_p cal_zero m_go_n vss} {m_mz3_3 nl 10 0.15 1 m_go_p cal_zero m_go_n vss}
}

# multiplier resistors, bias ladder first. The gate resistors have an odd number of segments,
# which puts their gate ends in the channel below, next to the zero switches.
row resistors [concat [resistor m_rs1 194 vss m_t1lo 8] [resistor m_rs2 10 m_t1lo m_t1 1] \
    [resistor m_rs3 10 m_t1 m_t1hi 1] [resistor m_rs4 94 m_t1hi m_t2lo 4] [resistor m_rs5 4 m_t2lo m_t2 1] \
    [resistor m_rs6 4 m_t2 m_t2hi 1] [resistor m_rs7 284 m_t2hi vdd 12] [resistor m_rf1 100 m_vcg vatt_cm 4] \
    [resistor m_rbl0 70 m_sbl0 vdd 3] [resistor m_rbl1 70 m_sbl1 vdd 3] [resistor m_rbl2 70 m_sbl2 vdd 3] \
    [resistor m_rb1 230 m_t1 m_gbp_p 11] [resistor m_rb2 230 m_t1 m_gbp_n 11] \
    [resistor m_rb3 230 m_t2 m_go_p 11] [resistor m_rb4 230 m_t2 m_go_n 11]]

# tail sinks, cascodes and the nmos bias, mirror pairs interleaved
set sink_dummy {m_ds n 13.05 4 1 vss vss vss vss}
set cascode_dummy {m_dc n 8 4 1 vss vss vss vss}
row mult_sinks [concat \
    [pair_row [lreplace $sink_dummy 0 0 m_dsr] {m_ms1r n 13.05 4 1 m_z1r ibias vss vss} {m_ms2r n 13.05 4 1 m_z2r ibias vss vss} 1] {
    {m_mb0 n 10 4 1 ibias ibias vss vss} {m_mb1 n 10 4 1 m_pb ibias vss vss}
    {m_mbl3 n 5 4 1 m_vbl ibias vss vss}} \
    [pair_row $sink_dummy {m_ms1 n 13.05 4 1 m_z1 ibias vss vss} {m_ms2 n 13.05 4 1 m_z2 ibias vss vss} 1]]

# pmos loads and the replica mirror
row mult_loads [concat {{m_dbl_l pl 10 8 1 vdd vdd vdd vdd}
    {m_mbl1_0 pl 10 8 1 m_xa m_vbl m_sbl1 vdd} {m_mbl2_0 pl 10 8 1 m_xb m_vbl m_sbl2 vdd}
    {m_mbl0_0 pl 10 8 1 m_vbl m_vbl m_sbl0 vdd} {m_mbl0_1 pl 10 8 1 m_vbl m_vbl m_sbl0 vdd}
    {m_mbl2_1 pl 10 8 1 m_xb m_vbl m_sbl2 vdd} {m_mbl1_1 pl 10 8 1 m_xa m_vbl m_sbl1 vdd}
    {m_dbl_r pl 10 8 1 vdd vdd vdd vdd}}]
row mult_mirror [concat \
    [pair_row {m_dm pl 20 4 1 vdd vdd vdd vdd} {m_mm1 pl 20 4 1 m_yb m_yb vdd vdd} {m_mm2 pl 20 4 1 m_ya m_yb vdd vdd} 1] \
    [pair_row {m_dn pl 10 4 1 vdd vdd vdd vdd} {m_mm3 pl 10 4 1 m_ya m_ya vdd vdd} {m_mm4 pl 10 4 1 iref m_ya vdd vdd} 1]]

# cascodes last, next to the hold switches they feed
row mult_cascodes [concat \
    [pair_row [lreplace $cascode_dummy 0 0 m_dcr] {m_mc1r n 8 4 1 m_ya m_vcg m_xar vss} {m_mc2r n 8 4 1 m_yb m_vcg m_xbr vss} 1] \
    [pair_row $cascode_dummy {m_mc1 n 8 4 1 m_ca m_vcg m_xa vss} {m_mc2 n 8 4 1 m_cb m_vcg m_xb vss} 1]]

mim m_cc1 22.3 bp_p m_gbp_p
mim m_cc2 22.3 bp_n m_gbp_n
mim m_cc3 22.3 out_p m_go_p
mim m_cc4 22.3 out_n m_go_n
mim m_cd1 15.6 m_t1 vss
mim m_cd2 15.6 m_t2 vss
mim m_cd3 15.6 m_vcg vss
mim m_cd4 9.8 m_t1lo vss
mim m_cd5 9.8 m_t1hi vss
mim m_cd6 9.8 m_t2lo vss
mim m_cd7 9.8 m_t2hi vss

# trim DAC unit array, 21 rows of 4, each group placed in pairs point-symmetric about the centre
set stack trim
proc unit_array {rows columns} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set partner [expr {($rows - 1 - $r) * $columns + ($columns - 1 - $c)}]
            set here [expr {$r * $columns + $c}]
            if {$here < $partner} {
                set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($columns - 1) / 2.0)}]
                lappend pairs [list $distance $here $partner]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # innermost pairs hold the single units, outermost ones the dummies
    set slot [dict create]
    lassign [lindex $pairs 0] distance a b
    dict set slot $a dac_u0
    dict set slot $b dac_dp
    lassign [lindex $pairs 1] distance a b
    dict set slot $a dac_uhalf
    dict set slot $b vss
    set groups {dac_u5 16 dac_u4 8 dac_u3 4 dac_u2 2 dac_u1 1 dac_nd 6}
    set left $groups
    foreach pair [lrange $pairs 2 end-3] {
        set best ""
        set most -1.0
        foreach {net total} $groups {
            set share [expr {[dict get $left $net] / double($total)}]
            if {$share > $most} {set most $share; set best $net}
        }
        dict incr left $best -1
        dict set slot [lindex $pair 1] $best
        dict set slot [lindex $pair 2] $best
    }
    foreach pair [lrange $pairs end-2 end] {
        dict set slot [lindex $pair 1] vss
        dict set slot [lindex $pair 2] vss
    }

    for {set r 0} {$r < $rows} {incr r} {
        set devices [list [list dac_dummy_${r}_l n 1 20 1 vss vss vss vss]]
        for {set c 0} {$c < $columns} {incr c} {
            set net [dict get $slot [expr {$r * $columns + $c}]]
            set gate [expr {$net eq "vss" ? "vss" : "iref"}]
            lappend devices [list dac_unit_${r}_$c n 1 20 1 $net $gate vss vss]
        }
        lappend devices [list dac_dummy_${r}_r n 1 20 1 vss vss vss vss]
        row dac_units_$r $devices
    }
}
unit_array 21 4

# trim DAC switches, cascodes and bias
row dac_switches {
    {dac_ms5n n 3.36 0.15 1 dac_dn trim5 dac_u5 vss} {dac_ms5p n 3.36 0.15 1 dac_dp dac_tb5 dac_u5 vss}
    {dac_ms4n n 1.68 0.15 1 dac_dn trim4 dac_u4 vss} {dac_ms4p n 1.68 0.15 1 dac_dp dac_tb4 dac_u4 vss}
    {dac_ms3n n 0.84 0.15 1 dac_dn trim3 dac_u3 vss} {dac_ms3p n 0.84 0.15 1 dac_dp dac_tb3 dac_u3 vss}
    {dac_ms2n n 0.42 0.15 1 dac_dn trim2 dac_u2 vss} {dac_ms2p n 0.42 0.15 1 dac_dp dac_tb2 dac_u2 vss}
    {dac_ms1n n 0.42 0.15 1 dac_dn trim1 dac_u1 vss} {dac_ms1p n 0.42 0.15 1 dac_dp dac_tb1 dac_u1 vss}
    {dac_ms0n n 0.42 0.15 1 dac_dn trim0 dac_u0 vss} {dac_ms0p n 0.42 0.15 1 dac_dp dac_tb0 dac_u0 vss}
    {dac_mshp n 0.42 0.15 1 dac_dp trim_half dac_uhalf vss} {dac_mshd n 0.42 0.15 1 vdd dac_hb dac_uhalf vss}
    {dac_mrc n 6 2 1 iref dac_vdv dac_nd vss} {dac_mb4 n 2 2 1 dac_nb dac_nb vss vss}
}
extend dac_switches {
    {dac_mi5n n 0.5 0.15 1 dac_tb5 trim5 vss vss} {dac_mi4n n 0.5 0.15 1 dac_tb4 trim4 vss vss}
    {dac_mi3n n 0.5 0.15 1 dac_tb3 trim3 vss vss} {dac_mi2n n 0.5 0.15 1 dac_tb2 trim2 vss vss}
    {dac_mi1n n 0.5 0.15 1 dac_tb1 trim1 vss vss} {dac_mi0n n 0.5 0.15 1 dac_tb0 trim0 vss vss}
    {dac_mihn n 0.5 0.15 1 dac_hb trim_half vss vss}
}
row dac_inverters {
    {dac_mi5p p 1 0.15 1 dac_tb5 trim5 vdd vdd} {dac_mi4p p 1 0.15 1 dac_tb4 trim4 vdd vdd}
    {dac_mi3p p 1 0.15 1 dac_tb3 trim3 vdd vdd} {dac_mi2p p 1 0.15 1 dac_tb2 trim2 vdd vdd}
    {dac_mi1p p 1 0.15 1 dac_tb1 trim1 vdd vdd} {dac_mi0p p 1 0.15 1 dac_tb0 trim0 vdd vdd}
    {dac_mihp p 1 0.15 1 dac_hb trim_half vdd vdd}
}

# cascode splitter, one unit of each side to the output in the middle of the row
proc splitter {} {
    set devices {{dac_vdummy_l n 2 2 1 vss vss vss vss}}
    for {set i 0} {$i < 16} {incr i} {
        set n [expr {$i == 8 ? "dac_cn" : "dac_cxn"}]
        set p [expr {$i == 7 ? "dac_cp" : "dac_cxp"}]
        lappend devices [list dac_mvn$i n 2 2 1 $n dac_vdv dac_dn vss] [list dac_mvp$i n 2 2 1 $p dac_vdv dac_dp vss]
    }
    lappend devices {dac_vdummy_r n 2 2 1 vss vss vss vss}
    row dac_splitter $devices
}
splitter
row dac_resistors [concat [resistor dac_rb3 300 dac_vcd vdd 12] [resistor dac_rb2 150 dac_vdv dac_vcd 6] \
    [resistor dac_rb1 225 dac_nb dac_vdv 9]]
extend dac_resistors {
    {dac_mkxn n 10 4 3 vdd dac_vcd dac_cxn vss} {dac_mkxp n 10 4 3 vdd dac_vcd dac_cxp vss}
}
mim dac_cd1 9.8 dac_vdv vss
mim dac_cd2 9.8 dac_vcd vss

# comparator, next to the integrator to keep vatt short
set stack analog
set comparator_n [concat {
    {cmp_m1 n 4 0.15 1 cmp_ct cmp_clk vss vss}
    {cmp_mx1n n 0.5 0.15 1 cmp_sp cmp_op vss vss} {cmp_mx2n n 0.5 0.15 1 cmp_sn cmp_on vss vss}
    {cmp_mlqc n 0.5 0.15 1 cmp_q cmp_sn vss vss} {cmp_mlqd n 0.5 0.15 1 cmp_q cmp_qb vss vss}
    {cmp_mlbc n 0.5 0.15 1 cmp_qb cmp_sp vss vss} {cmp_mlbd n 0.5 0.15 1 cmp_qb cmp_q vss vss}
    {cmp_mo1n n 0.5 0.15 1 cmp_qi cmp_q vss vss} {cmp_mo2n n 1 0.15 1 cmp_out cmp_qi vss vss}
    {cmp_mo3n n 0.5 0.15 1 cmp_qbi cmp_qb vss vss}
    {cmp_m4 n 4 0.5 1 cmp_op cmp_on cmp_xp vss} {cmp_m5 n 4 0.5 1 cmp_on cmp_op cmp_xn vss}} \
    [pair_row {cmp_din n 4 1.25 1 vss vss vss vss} \
        {cmp_m2 n 4 1.25 1 cmp_xp vatt_p cmp_ct vss} {cmp_m3 n 4 1.25 1 cmp_xn vatt_n cmp_ct vss} 1]]
set comparator_p {
    {cmp_m6 p 3 0.5 1 cmp_op cmp_on vdd vdd} {cmp_m7 p 3 0.5 1 cmp_on cmp_op vdd vdd}
    {cmp_m8 p 1 0.15 1 cmp_op cmp_clk vdd vdd} {cmp_m9 p 1 0.15 1 cmp_on cmp_clk vdd vdd}
    {cmp_m10 p 1 0.15 1 cmp_xp cmp_clk vdd vdd} {cmp_m11 p 1 0.15 1 cmp_xn cmp_clk vdd vdd}
    {cmp_mx1p p 1 0.15 1 cmp_sp cmp_op vdd vdd} {cmp_mx2p p 1 0.15 1 cmp_sn cmp_on vdd vdd}
    {cmp_mlqa p 2 0.15 1 cmp_mq cmp_sn vdd vdd} {cmp_mlqb p 2 0.15 1 cmp_q cmp_qb cmp_mq vdd}
    {cmp_mlba p 2 0.15 1 cmp_mqb cmp_sp vdd vdd} {cmp_mlbb p 2 0.15 1 cmp_qb cmp_q cmp_mqb vdd}
    {cmp_mo1p p 1 0.15 1 cmp_qi cmp_q vdd vdd} {cmp_mo2p p 2 0.15 1 cmp_out cmp_qi vdd vdd}
    {cmp_mo3p p 1 0.15 1 cmp_qbi cmp_qb vdd vdd}
}

# hold switches of the multiplier and the DAC, next to the integrator. The DAC's output
# cascodes sit here too, because their drains hang on vatt whenever the loop runs. The DAC's
# hold inverter is placed here as well, so that no hold line enters the DAC's stack or the links,
# because dac_holdb's edges coupled into the cascode source dac_cp and kicked the trim current.
row mult_hold {
    {m_mh2 n 0.5 0.15 1 m_holdb lms_hold vss vss} {m_mh1 p 1 0.15 1 m_holdb lms_hold vdd vdd}
    {m_mw3 pl 1 0.35 1 dump m_holdb m_ca vdd} {m_mw4 pl 1 0.35 1 dump m_holdb m_cb vdd}
    {dac_mw3 pl 1 0.35 1 dump dac_holdb dac_kn vdd} {dac_mw4 pl 1 0.35 1 dump dac_holdb dac_kp vdd}
    {dac_mkn n 2 4 1 dac_kn dac_vcd dac_cn vss} {dac_mkp n 2 4 1 dac_kp dac_vcd dac_cp vss}
    {m_mw1 pl 1 0.35 1 vatt_n lms_hold m_ca vdd} {m_mw2 pl 1 0.35 1 vatt_p lms_hold m_cb vdd}
    {dac_mw1 pl 1 0.35 1 vatt_n lms_hold dac_kn vdd} {dac_mw2 pl 1 0.35 1 vatt_p lms_hold dac_kp vdd}
    {dac_mh2 n 0.5 0.15 1 dac_holdb lms_hold vss vss} {dac_mh1 p 1 0.15 1 dac_holdb lms_hold vdd vdd}
}

# integrator input pair, switches and loads
set stack analog
row int_nmos {
    {i_mh2 n 0.5 0.15 1 i_holdb lms_hold vss vss} {i_mr4 n 0.5 0.15 1 i_resetb int_reset vss vss}
    {i_dd_l n 1 4 1 vss vss vss vss}
    {i_md1 n 1 4 1 i_vpb vatt_p i_td1 vss} {i_md2 n 1 4 1 i_vpc vatt_cm i_td1 vss}
    {i_md4 n 1 4 1 i_vpc vatt_cm i_td2 vss} {i_md3 n 1 4 1 i_vpb vatt_n i_td2 vss}
    {i_dd_r n 1 4 1 vss vss vss vss}
    {i_mr1 nl 1 0.3 1 vatt_p int_reset vatt_n vss}
}
row int_switches {
    {i_mv1 pl 14 2 1 i_vpr i_vpr vdd vdd}
    {i_mh1 p 1 0.15 1 i_holdb lms_hold vdd vdd} {i_mr3 p 1 0.15 1 i_resetb int_reset vdd vdd}
    {i_ms1 pl 1 0.35 1 i_vpf lms_hold i_vpi vdd} {i_ms2 pl 1 0.35 1 i_vpf i_resetb i_vpi vdd}
    {i_mw3 pl 1 0.35 1 dump i_holdb i_kp vdd} {i_mw4 pl 1 0.35 1 dump i_holdb i_kn vdd}
    {i_mw1 pl 1 0.35 1 vatt_p lms_hold i_kp vdd} {i_mw2 pl 1 0.35 1 vatt_n lms_hold i_kn vdd}
    {i_mr2 pl 2 0.35 1 vatt_p i_resetb vatt_n vdd}
    {i_ms3 pl 1 0.35 1 vatt_p i_resetb dump vdd} {i_ms4 pl 1 0.35 1 vatt_n i_resetb dump vdd}
}
row int_loads [concat \
    [pair_row {i_df pl 10 8 1 vdd vdd vdd vdd} {i_mf1 pl 10 8 1 i_tp i_vpf vdd vdd} {i_mf2 pl 10 8 1 i_tn i_vpf vdd vdd} 1] \
    [pair_row {i_dk pl 8 2 1 vdd vdd vdd vdd} {i_mk1 pl 8 2 1 i_kp i_vcp i_tp i_tp} {i_mk2 pl 8 2 1 i_kn i_vcp i_tn i_tn} 1]]

# comparator rows, inputs at the bottom
row comparator_n $comparator_n
row comparator_p $comparator_p

# integrator tails and bias, drawn last because its common-mode loop is still moving
row int_tails [concat {{i_mf3 n 1.25 8 1 i_vpi ibias vss vss}} \
    [pair_row {i_dt n 1.25 8 1 vss vss vss vss} {i_md5 n 1.25 8 1 i_td1 ibias vss vss} {i_md6 n 1.25 8 1 i_td2 ibias vss vss} 2]]
row int_bias [concat {
    {i_db_l pl 2 8 1 vdd vdd vdd vdd} {i_mb0_0 pl 2 8 1 i_vpb i_vpb vdd vdd} {i_mb0_1 pl 2 8 1 i_vpb i_vpb vdd vdd}
    {i_mb1 pl 2 8 1 i_vpi i_vpb vdd vdd}
    {i_mb0_2 pl 2 8 1 i_vpb i_vpb vdd vdd} {i_mb0_3 pl 2 8 1 i_vpb i_vpb vdd vdd} {i_db_r pl 2 8 1 vdd vdd vdd vdd}
    {i_ma0 pl 8 2 2 i_vpc i_vpc vdd vdd}} \
    [pair_row {i_da pl 6 2 1 vdd vdd vdd vdd} {i_ma1 pl 6 2 1 i_tp i_vpc vdd vdd} {i_ma2 pl 6 2 1 i_tn i_vpc vdd vdd} 1]]
row int_resistors [concat [resistor i_rv2 400 vss i_vcp 16] [resistor i_rv1 100 i_vcp i_vpr 4] \
    [resistor i_rd1 600 vatt_cm dump 24]]
mim i_cd1 15.6 i_vpf vss
mim i_cd2 9.8 i_vcp vss
mim i_cd3 6 dump vss
mim i_cm1 12 vatt_p vss
mim i_cm2 12 vatt_n vss
dict lappend mims analog {ring 8.2 {i_ci1 vatt_p vatt_n} {i_ci2 vatt_n vatt_p}}

# write
cellname rename (UNNAMED) lms_core
load lms_core
build
select top cell
cd build/layout
writeall force
gds write lms_core.gds
quit -noprompt
