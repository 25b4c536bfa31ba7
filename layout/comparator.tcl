# Comparator core of rhotrim, drawn with the kit's device generators

# grid of the kit, 5 nm
proc i {um} { return [expr {int(round($um / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# square contact of side 0.2 um centred on a point
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Shapes of a generated cell, read back from its .mag file
proc mag_shapes {cell} {
    writeall force $cell
    set file [open $cell.mag]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set scale [expr {0.01 * $num / $den}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $shapes
}

proc shapes_of {shapes layer} {
    if {[dict exists $shapes $layer]} { return [dict get $shapes $layer] }
    return {}
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Device cells, one per size. A cell's terminals are kept as {role x y kind}, in its own
# coordinates. Every device sits in a row. Its drains, sources, bulk ties, lower resistor ends and
# MIM plates (roles D, S, B) drop to Metal3 tracks in a channel below the row, and its gates and upper
# resistor ends (G, T) rise to a channel above. Nets that leave their channel run on Metal4 spines.
set cells [dict create]
set counter 0

proc device_cell {kind size} {
    global cells counter
    set key "$kind $size"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    incr counter
    set scratch scratch$counter
    box values 0 0 0 0
    switch $kind {
        nmos - pmos {
            lassign $size w l nf
            # The vias are drawn below instead, because the generator's full set of S/D vias sits
            # 0.105 um from the gate via on narrow fingers (M2.b). The ring is pushed out for pSD.i
            # and pSD.j.
            magic::gencell sg13g2::sg13_lv_$kind $scratch w $w l $l nf $nf guard 1 \
                topc 1 botc 0 conn_gates 1 full_metal 1 viasrc 0 viadrn 0 viagate 0 \
                set_y_to_guard 0.34
        }
        rppd {
            lassign $size w l
            magic::gencell sg13g2::rppd $scratch w $w l $l bar 0 guard 0
        }
        cmim {
            lassign $size w l
            magic::gencell sg13g2::cap_cmim $scratch w $w l $l
        }
    }
    set name [instance list celldef $scratch]
    select cell $scratch
    delete
    set shapes [mag_shapes $name]
    set everything {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} { set everything [concat $everything $rects] }
    }
    set terminals {}
    switch $kind {
        nmos - pmos {
            set contact [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
            set tap [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
            # drain and source vias at the lower end of each finger contact
            set stripes [lsort -real -index 0 [lmap r [shapes_of $shapes $contact] {
                lassign $r a b c d; list [expr {($a + $c) / 2.0}] [expr {$b + 0.14}]
            }]]
            set index 0
            foreach s $stripes {
                lappend terminals [list [expr {$index % 2 ? "S" : "D"}] {*}$s finger]
                incr index
            }
            set gates [shapes_of $shapes polycont]
            lassign [bounds $gates] gx1 gy1 gx2 gy2
            lappend terminals [list G [expr {($gx1 + $gx2) / 2.0}] [expr {($gy1 + $gy2) / 2.0}] gate]
            # bulk tie on the lower left corner of the guard ring, clear of the first drain
            lassign [bounds [shapes_of $shapes $tap]] rx1 ry1 rx2 ry2
            set bx [expr {min($rx1 + 0.1, [lindex $stripes 0 0] - 0.5)}]
            lappend terminals [list B $bx [expr {$ry1 + 0.08}] tap]
        }
        rppd {
            foreach r [shapes_of $shapes polycont] {
                lassign $r a b c d
                set y [expr {($b + $d) / 2.0}]
                lappend terminals [list [expr {$y > 0 ? "T" : "D"}] [expr {($a + $c) / 2.0}] $y]
            }
        }
        cmim {
            set everything [shapes_of $shapes metal5]
            set top [lindex [shapes_of $shapes mimcapcontact] 0]
            set plate [lindex [shapes_of $shapes metal5] 0]
            lappend terminals [list D [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}] [lindex $top 1] top]
            lappend terminals [list D [expr {[lindex $plate 0] + 0.3}] [lindex $plate 1] plate]
        }
    }
    set entry [list $name [bounds $everything] $terminals]
    dict set cells $key $entry
    return $entry
}

# Rows from the bottom: latch and hold, preamplifier, followers, trim mux. The hold's outputs stay
# far from the well net of the reference follower. Each device is
# {instance kind size nets [flip]}, with the nets of a MOS as D G S B, of a resistor as upper end
# and lower end, of a MIM as top plate and bottom plate.
set rows {
    {
        {hold_m4 nmos {0.6 0.13 1} {hold_nq latch_n VSSA VSSA}}
        {hold_m3 nmos {0.6 0.13 1} {Q QB hold_nq VSSA}}
        {latch_m3 nmos {2 0.13 1} {latch_n latch_p latch_xn VSSA}}
        {latch_m1 nmos {2 0.25 2} {latch_xn pre_p latch_tail VSSA}}
        {latch_m0 nmos {2 0.13 2} {latch_tail CLK VSSA VSSA}}
        {latch_m2 nmos {2 0.25 2} {latch_xp pre_n latch_tail VSSA} flip}
        {latch_m4 nmos {2 0.13 1} {latch_p latch_n latch_xp VSSA} flip}
        {hold_m7 nmos {0.6 0.13 1} {QB Q hold_nr VSSA} flip}
        {hold_m8 nmos {0.6 0.13 1} {hold_nr latch_p VSSA VSSA} flip}
    }
    {
        {hold_m1 pmos {0.5 0.13 1} {Q latch_n VDDA VDDA}}
        {hold_m2 pmos {0.5 0.13 1} {Q QB VDDA VDDA}}
        {latch_m9 pmos {0.5 0.13 1} {latch_xn CLK VDDA VDDA}}
        {latch_m7 pmos {1 0.13 1} {latch_n CLK VDDA VDDA}}
        {latch_m5 pmos {2 0.13 1} {latch_n latch_p VDDA VDDA}}
        {latch_m6 pmos {2 0.13 1} {latch_p latch_n VDDA VDDA} flip}
        {latch_m8 pmos {1 0.13 1} {latch_p CLK VDDA VDDA} flip}
        {latch_m10 pmos {0.5 0.13 1} {latch_xp CLK VDDA VDDA} flip}
        {hold_m6 pmos {0.5 0.13 1} {QB Q VDDA VDDA} flip}
        {hold_m5 pmos {0.5 0.13 1} {QB latch_p VDDA VDDA} flip}
    }
    {
        {pre_c1 cmim {2.6 2.6} {pre_n VSSA}}
        {pre_r1a rppd {1 13.2} {VDDA pre_r1}}
        {pre_r2a rppd {1 13.2} {VDDA pre_r2}}
        {pre_r2b rppd {1 13.2} {pre_p pre_r2}}
        {pre_r1b rppd {1 13.2} {pre_n pre_r1}}
        {pre_c2 cmim {2.6 2.6} {pre_p VSSA}}
    }
    {
        {pre_dummy_left nmos {4 0.5 2} {VSSA VSSA VSSA VSSA}}
        {pre_m1a nmos {4 0.5 2} {pre_n in_shift pre_tail VSSA}}
        {pre_m2a nmos {4 0.5 2} {pre_p ref_shift pre_tail VSSA}}
        {pre_m2b nmos {4 0.5 2} {pre_p ref_shift pre_tail VSSA} flip}
        {pre_m1b nmos {4 0.5 2} {pre_n in_shift pre_tail VSSA} flip}
        {pre_dummy_right nmos {4 0.5 2} {VSSA VSSA VSSA VSSA} flip}
    }
    {
        {input_m1 pmos {4 0.5 4} {in_shift PF VDDA VDDA}}
        {input_m2 pmos {4 0.5 4} {VSSA INP in_shift in_shift}}
        {reference_m1 pmos {4 0.5 4} {ref_shift PF VDDA VDDA}}
        {reference_m2 pmos {4 0.5 4} {VSSA REF ref_shift well}}
        {pre_m3 nmos {5 0.5 2} {pre_tail NT VSSA VSSA}}
        {cfilter cmim {14 14} {REF VSSA}}
    }
    {
        {trim_p000 pmos {1 0.13 1} {F0 S0 n0_0 VDDA}}
        {trim_p001 pmos {1 0.13 1} {F1 S0B n0_0 VDDA}}
        {trim_p010 pmos {1 0.13 1} {F2 S0 n0_1 VDDA}}
        {trim_p011 pmos {1 0.13 1} {F3 S0B n0_1 VDDA}}
        {trim_p020 pmos {1 0.13 1} {F4 S0 n0_2 VDDA}}
        {trim_p021 pmos {1 0.13 1} {F5 S0B n0_2 VDDA}}
        {trim_p030 pmos {1 0.13 1} {F6 S0 n0_3 VDDA}}
        {trim_p031 pmos {1 0.13 1} {F7 S0B n0_3 VDDA}}
        {trim_p100 pmos {1 0.13 1} {n0_0 S1 n1_0 VDDA}}
        {trim_p101 pmos {1 0.13 1} {n0_1 S1B n1_0 VDDA}}
        {trim_p110 pmos {1 0.13 1} {n0_2 S1 n1_1 VDDA}}
        {trim_p111 pmos {1 0.13 1} {n0_3 S1B n1_1 VDDA}}
        {trim_p200 pmos {1 0.13 1} {n1_0 S2 n2_0 VDDA}}
        {trim_p201 pmos {1 0.13 1} {n1_1 S2B n2_0 VDDA}}
        {trim_p300 pmos {1 0.13 1} {n2_0 S3 well VDDA}}
    }
    {
        {trim_p040 pmos {1 0.13 1} {F8 S0 n0_4 VDDA}}
        {trim_p041 pmos {1 0.13 1} {F9 S0B n0_4 VDDA}}
        {trim_p050 pmos {1 0.13 1} {F10 S0 n0_5 VDDA}}
        {trim_p051 pmos {1 0.13 1} {F11 S0B n0_5 VDDA}}
        {trim_p060 pmos {1 0.13 1} {F12 S0 n0_6 VDDA}}
        {trim_p061 pmos {1 0.13 1} {F13 S0B n0_6 VDDA}}
        {trim_p070 pmos {1 0.13 1} {F14 S0 n0_7 VDDA}}
        {trim_p071 pmos {1 0.13 1} {F15 S0B n0_7 VDDA}}
        {trim_p120 pmos {1 0.13 1} {n0_4 S1 n1_2 VDDA}}
        {trim_p121 pmos {1 0.13 1} {n0_5 S1B n1_2 VDDA}}
        {trim_p130 pmos {1 0.13 1} {n0_6 S1 n1_3 VDDA}}
        {trim_p131 pmos {1 0.13 1} {n0_7 S1B n1_3 VDDA}}
        {trim_p210 pmos {1 0.13 1} {n1_2 S2 n2_1 VDDA}}
        {trim_p211 pmos {1 0.13 1} {n1_3 S2B n2_1 VDDA}}
        {trim_p301 pmos {1 0.13 1} {n2_1 S3B well VDDA}}
    }
    {
        {trim_n000 nmos {0.5 0.13 1} {F0 S0B n0_0 VSSA}}
        {trim_n001 nmos {0.5 0.13 1} {F1 S0 n0_0 VSSA}}
        {trim_n010 nmos {0.5 0.13 1} {F2 S0B n0_1 VSSA}}
        {trim_n011 nmos {0.5 0.13 1} {F3 S0 n0_1 VSSA}}
        {trim_n020 nmos {0.5 0.13 1} {F4 S0B n0_2 VSSA}}
        {trim_n021 nmos {0.5 0.13 1} {F5 S0 n0_2 VSSA}}
        {trim_n030 nmos {0.5 0.13 1} {F6 S0B n0_3 VSSA}}
        {trim_n031 nmos {0.5 0.13 1} {F7 S0 n0_3 VSSA}}
        {trim_n100 nmos {0.5 0.13 1} {n0_0 S1B n1_0 VSSA}}
        {trim_n101 nmos {0.5 0.13 1} {n0_1 S1 n1_0 VSSA}}
        {trim_n110 nmos {0.5 0.13 1} {n0_2 S1B n1_1 VSSA}}
        {trim_n111 nmos {0.5 0.13 1} {n0_3 S1 n1_1 VSSA}}
        {trim_n200 nmos {0.5 0.13 1} {n1_0 S2B n2_0 VSSA}}
        {trim_n201 nmos {0.5 0.13 1} {n1_1 S2 n2_0 VSSA}}
        {trim_n300 nmos {0.5 0.13 1} {n2_0 S3B well VSSA}}
    }
    {
        {trim_n040 nmos {0.5 0.13 1} {F8 S0B n0_4 VSSA}}
        {trim_n041 nmos {0.5 0.13 1} {F9 S0 n0_4 VSSA}}
        {trim_n050 nmos {0.5 0.13 1} {F10 S0B n0_5 VSSA}}
        {trim_n051 nmos {0.5 0.13 1} {F11 S0 n0_5 VSSA}}
        {trim_n060 nmos {0.5 0.13 1} {F12 S0B n0_6 VSSA}}
        {trim_n061 nmos {0.5 0.13 1} {F13 S0 n0_6 VSSA}}
        {trim_n070 nmos {0.5 0.13 1} {F14 S0B n0_7 VSSA}}
        {trim_n071 nmos {0.5 0.13 1} {F15 S0 n0_7 VSSA}}
        {trim_n120 nmos {0.5 0.13 1} {n0_4 S1B n1_2 VSSA}}
        {trim_n121 nmos {0.5 0.13 1} {n0_5 S1 n1_2 VSSA}}
        {trim_n130 nmos {0.5 0.13 1} {n0_6 S1B n1_3 VSSA}}
        {trim_n131 nmos {0.5 0.13 1} {n0_7 S1 n1_3 VSSA}}
        {trim_n210 nmos {0.5 0.13 1} {n1_2 S2B n2_1 VSSA}}
        {trim_n211 nmos {0.5 0.13 1} {n1_3 S2 n2_1 VSSA}}
        {trim_n301 nmos {0.5 0.13 1} {n2_1 S3 well VSSA}}
    }
}

set ports {VDDA VSSA INP REF PF NT CLK S0 S1 S2 S3 S0B S1B S2B S3B
           F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 Q QB}

load comparator -silent
units internal
snap internal
box values 0 0 0 0

# sizes of the drawing, um
set device_gap 0.8
set track_pitch 0.45
set channel_margin 0.6
set spine_pitch 0.6

# Place devices along x and gather the terminals of each row
set placed {}
set row_widths {}
foreach row $rows {
    set x 0.0
    set devices {}
    set last_well ""
    foreach device $row {
        lassign $device instance kind size nets flip
        # n-wells on different nets stand 1.8 um apart (NW.b1)
        set well [expr {$kind eq "pmos" ? [lindex $nets 3] : ""}]
        if {$well ne "" && $last_well ne "" && $well ne $last_well} { set x [expr {$x + 1.2}] }
        set last_well $well
        lassign [device_cell $kind $size] cell extent terminals
        lassign $extent ex1 ey1 ex2 ey2
        set width [expr {$ex2 - $ex1}]
        set mirror [expr {$flip eq "flip" ? -1 : 1}]
        set origin_x [expr {$mirror > 0 ? $x - $ex1 : $x + $ex2}]
        lappend devices [list $instance $kind $cell $extent $terminals $nets $mirror $origin_x]
        set x [expr {$x + $width + $device_gap}]
    }
    lappend placed $devices
    lappend row_widths [expr {$x - $device_gap}]
}
set layout_width [tcl::mathfunc::max {*}$row_widths]

# Every row is centred on one axis, about which the latch and hold rows are mirror images
set axis [expr {$layout_width / 2.0}]
set placed [lmap devices $placed width $row_widths {
    set shift [expr {$axis - $width / 2.0}]
    lmap device $devices { lset device 7 [expr {[lindex $device 7] + $shift}]; set device }
}]

# Terminals of each row as {net x y role kind}, y relative to the row's origin line.
# A MOS role maps to its net by position in D G S B; a resistor's T takes the first net, its D the second.
proc terminals_of {device} {
    lassign $device instance kind cell extent terminals nets mirror origin_x
    set list {}
    foreach t $terminals {
        lassign $t role tx ty extra
        switch $kind {
            nmos - pmos { set net [lindex $nets [lsearch {D G S B} $role]] }
            rppd { set net [lindex $nets [expr {$role eq "T" ? 0 : 1}]] }
            cmim { set net [lindex $nets [expr {$extra eq "top" ? 0 : 1}]] }
        }
        lappend list [list $net [expr {$origin_x + $mirror * $tx}] $ty $role $extra]
    }
    return $list
}

# Channels: channel 2r lies below row r, 2r+1 above it
set channel_items [dict create]
set net_channels [dict create]
set row_index 0
foreach devices $placed {
    foreach device $devices {
        foreach t [terminals_of $device] {
            lassign $t net x y role extra
            set channel [expr {2 * $row_index + ($role in {G T} ? 1 : 0)}]
            dict lappend channel_items $channel [list $net $x]
            dict lappend net_channels $net $channel
        }
    }
    incr row_index
}

# Metal4 spine of every net that leaves its channel or is a port, on a slot near its mean x.
# Mirror nets take mirror slots and CLK runs on the axis, so the StrongARM's two sides see the
# same wiring. Slots next to the MIM stacks stay free.
set mirror_nets {latch_n latch_p latch_p latch_n latch_xn latch_xp latch_xp latch_xn
            hold_nq hold_nr hold_nr hold_nq Q QB QB Q pre_p pre_n pre_n pre_p}
set reserved {}
foreach device [concat {*}$placed] {
    if {[lindex $device 1] ne "cmim"} { continue }
    foreach t [terminals_of $device] { lappend reserved [lindex $t 1] }
}
proc slot_x {slot} { global axis spine_pitch; return [expr {$axis + $slot * $spine_pitch}] }
proc slot_free {slot} {
    global taken reserved
    if {$slot in $taken} { return 0 }
    foreach r $reserved { if {abs($r - [slot_x $slot]) < 1.2} { return 0 } }
    return 1
}
set spines [dict create]
set taken {}
set reach [expr {int($layout_width / $spine_pitch / 2) + 40}]
foreach net [concat CLK [dict keys $net_channels]] {
    if {[dict exists $spines $net]} { continue }
    set channels [lsort -unique [dict get $net_channels $net]]
    if {[llength $channels] < 2 && $net ni $ports} { continue }
    set xs {}
    foreach channel $channels {
        foreach item [dict get $channel_items $channel] {
            if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set partner [expr {[dict exists $mirror_nets $net] ? [dict get $mirror_nets $net] : ""}]
    set best ""
    for {set slot -$reach} {$slot <= $reach} {incr slot} {
        if {![slot_free $slot]} { continue }
        if {$partner ne ""} {
            if {$slot < 2 && $slot > -2} { continue }
            set clear 1
            foreach side [list $slot [expr {-$slot}]] {
                foreach near [list [expr {$side - 1}] $side [expr {$side + 1}]] {
                    if {![slot_free $near]} { set clear 0 }
                }
            }
            if {!$clear} { continue }
        }
        if {$best eq "" || abs([slot_x $slot] - $mean) < abs([slot_x $best] - $mean)} { set best $slot }
    }
    lappend taken $best
    dict set spines $net [slot_x $best]
    # a mirror pair keeps empty slots on both sides of each spine
    if {$partner ne ""} {
        lappend taken [expr {-$best}] [expr {$best - 1}] [expr {$best + 1}] [expr {1 - $best}] [expr {-1 - $best}]
        dict set spines $partner [slot_x [expr {-$best}]]
    }
}

# Tracks by the left-edge rule: nets whose spans do not overlap share a track
set tracks [dict create]
set track_count [dict create]
set crossings [dict create]
dict for {channel items} $channel_items {
    set spans [dict create]
    foreach item $items {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span a b
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set a [expr {min($a, $sx)}]; set b [expr {max($b, $sx)}]
        }
        # at least 0.9 um of track, for the Metal3 area rule (M3.d)
        set middle [expr {($a + $b) / 2.0}]
        set a [expr {min($a - 0.2, $middle - 0.5)}]
        set b [expr {max($b + 0.2, $middle + 0.5)}]
        lappend order [list $net $a $b]
    }
    # Tracks hold lists of spans. A mirror pair shares a track where its spans allow. CLK takes
    # the track next to the row with the one beyond it left empty, which keeps its edges off the
    # latch outputs.
    set used {}
    set order [lsort -real -index 1 $order]
    set clock [lsearch -index 0 $order CLK]
    if {$clock >= 0} {
        lassign [lindex $order $clock] net a b
        set used [list [list [list $a $b]] [list [list $a $b]]]
        dict set tracks $channel CLK [list 0 $a $b]
    }
    foreach span $order {
        lassign $span net a b
        if {[dict exists $tracks $channel $net]} { continue }
        set members [list [list $net $a $b]]
        set lanes {0}
        set guard 0
        if {[dict exists $mirror_nets $net]} {
            # a mirror net keeps the tracks on either side of it empty
            set guard 1
            set index [lsearch -index 0 $order [dict get $mirror_nets $net]]
            if {$index >= 0} {
                lassign [lindex $order $index] partner c d
                lappend members [list $partner $c $d]
                if {$c > $b + 0.3 || $a > $d + 0.3} {
                    lappend lanes 0
                } else {
                    # Spans that cross take two tracks, and the one nearer the row goes to each
                    # member in turn from channel to channel, so their stubs add up alike.
                    set pair [lsort [list $net $partner]]
                    dict incr crossings $pair
                    set inner [lindex $pair [expr {[dict get $crossings $pair] % 2}]]
                    set lanes [expr {$net eq $inner ? {0 2} : {2 0}}]
                }
            }
        }
        set top [tcl::mathfunc::max {*}$lanes]
        set slot $guard
        while 1 {
            set clash 0
            foreach member $members {
                lassign $member name a b
                for {set near [expr {$slot - $guard}]} {$near <= $slot + $top + $guard} {incr near} {
                    foreach other [lindex $used $near] {
                        lassign $other c d
                        if {$a < $d + 0.3 && $c < $b + 0.3} { set clash 1 }
                    }
                }
            }
            if {!$clash} { break }
            incr slot
        }
        while {[llength $used] <= $slot + $top + $guard} { lappend used {} }
        foreach member $members lane $lanes {
            lassign $member name a b
            for {set near [expr {$slot - $guard}]} {$near <= $slot + $top + $guard} {incr near} {
                lset used $near [concat [lindex $used $near] [list [list $a $b]]]
            }
            dict set tracks $channel $name [list [expr {$slot + $lane}] $a $b]
        }
    }
    dict set track_count $channel [llength $used]
}
proc count {channel} {
    global track_count
    if {[dict exists $track_count $channel]} { return [dict get $track_count $channel] }
    return 0
}

# Row heights, and the y of each row's origin line and tracks
set y 0.0
set row_origins {}
set track_y [dict create]
set row_index 0
foreach devices $placed {
    set below [expr {2 * $row_index}]
    set above [expr {$below + 1}]
    set ey1 1e9; set ey2 -1e9
    foreach device $devices {
        lassign [lindex $device 3] a b c d
        set ey1 [expr {min($ey1, $b)}]; set ey2 [expr {max($ey2, $d)}]
    }
    # the MIM stacks need room between their tracks and the bottom plates
    set margin $channel_margin
    if {"cmim" in [lmap device $devices { lindex $device 1 }]} { set margin [expr {$margin + 2.2}] }
    set first $y
    set y [expr {$y + [count $below] * $track_pitch + $margin}]
    set origin [expr {$y - $ey1}]
    lappend row_origins $origin
    if {[dict exists $tracks $below]} {
        dict for {net track} [dict get $tracks $below] {
            dict set track_y $below $net [expr {$first + ([count $below] - 1 - [lindex $track 0]) * $track_pitch + $track_pitch / 2.0}]
        }
    }
    set y [expr {$origin + $ey2 + $channel_margin}]
    if {[dict exists $tracks $above]} {
        dict for {net track} [dict get $tracks $above] {
            dict set track_y $above $net [expr {$y + [lindex $track 0] * $track_pitch + $track_pitch / 2.0}]
        }
    }
    set y [expr {$y + [count $above] * $track_pitch + 0.4}]
    incr row_index
}
set layout_height $y

# Devices and their stubs
set row_index 0
foreach devices $placed {
    set origin [lindex $row_origins $row_index]
    foreach device $devices {
        lassign $device instance kind cell extent terminals nets mirror origin_x
        set orientation [expr {$mirror > 0 ? "" : "h"}]
        getcell $cell {*}$orientation child 0 0 parent [i $origin_x] [i $origin]
        identify $instance
        foreach t [terminals_of $device] {
            lassign $t net x ty role extra
            set ty [expr {$origin + $ty}]
            set channel [expr {2 * $row_index + ($role in {G T} ? 1 : 0)}]
            set ty2 [dict get $track_y $channel $net]
            if {$extra eq "tap"} {
                rect metal1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
            }
            # Metal1 around each Via1, with its 0.05 um end cap along the finger or along the gate
            if {$extra eq "finger"} {
                rect metal1 [expr {$x - 0.105}] [expr {$ty - 0.145}] [expr {$x + 0.105}] [expr {$ty + 0.145}]
            }
            if {$extra eq "gate"} {
                rect metal1 [expr {$x - 0.145}] [expr {$ty - 0.105}] [expr {$x + 0.145}] [expr {$ty + 0.105}]
            }
            if {$extra in {tap finger gate}} { via via1 $x $ty }
            if {$kind eq "cmim"} {
                # stack from the track: Via3, Via4 above it, then TopVia1 for the top plate
                rect metal4 [expr {$x - 0.2}] [expr {$ty2 - 0.2}] [expr {$x + 0.2}] [expr {$ty2 + 0.65}]
                via via3 $x $ty2
                via via4 $x [expr {$ty2 + 0.45}]
                if {$extra eq "top"} {
                    rect metal5 [expr {$x - 0.31}] [expr {$ty2 + 0.25}] [expr {$x + 0.31}] [expr {$ty2 + 1.51}]
                    rect via5 [expr {$x - 0.31}] [expr {$ty2 + 0.89}] [expr {$x + 0.31}] [expr {$ty2 + 1.51}]
                    rect metal6 [expr {$x - 0.82}] [expr {$ty2 + 0.3}] [expr {$x + 0.82}] $ty
                } else {
                    rect metal5 [expr {$x - 0.3}] [expr {$ty2 + 0.25}] [expr {$x + 0.3}] [expr {$ty + 0.1}]
                }
            } else {
                set low [expr {min($ty, $ty2) - 0.15}]
                set high [expr {max($ty, $ty2) + 0.15}]
                rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
                via via2 $x $ty2
            }
        }
    }
    incr row_index
}

# Tracks and spines
dict for {channel nets} $tracks {
    dict for {net track} $nets {
        lassign $track slot a b
        set ty [dict get $track_y $channel $net]
        rect metal3 [expr {$a + 0.05}] [expr {$ty - 0.1}] [expr {$b - 0.05}] [expr {$ty + 0.1}]
    }
}
dict for {net sx} $spines {
    set ys {}
    dict for {channel nets} $track_y {
        if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} { set y2 [expr {$y2 + 1.0}] }
    rect metal4 [expr {$sx - 0.1}] [expr {$y1 - 0.15}] [expr {$sx + 0.1}] [expr {$y2 + 0.15}]
    foreach ty $ys { via via3 $sx $ty }
    if {$net in $ports} {
        box values [i [expr {$sx - 0.1}]] [i [expr {$y2 - 0.2}]] [i [expr {$sx + 0.1}]] [i $y2]
        label $net c metal4
        port make
    }
}

puts "comparator: [format %.2f $layout_width] um x [format %.2f $layout_height] um"
select top cell
save comparator
gds write comparator.gds
quit -noprompt
