# ------------------------------------------------------------------------------
# qat_row.tcl   one CAM word drawn with the kit's generators
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Widths and lengths come from the schematics. A device of several fingers
# appears once per finger in the floor plans and draws w/fingers in each.
set fingers {
    MTAIL    2
    MINP     4
    MINN     4
    MLN1     2
    MLN2     2
    MLP1     2
    MLP2     2
    MBUCKET  4
}

# A dummy copies one finger of the device it flanks.
set dummies {
    DPAIR    MINP
    DLATN    MLN1
    DLATP    MLP1
}

set cells_dir [file join [file dirname [file dirname [file normalize [info script]]]] cells]

proc read_sizes {files} {
    global fingers dummies cells_dir
    set sizes {}
    foreach name $files {
        set channel [open [file join $cells_dir $name]]
        foreach line [split [read $channel] "\n"] {
            if {![regexp {^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np])mos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
                    $line -> device type w l]} continue
            set count [expr {[dict exists $fingers $device] ? [dict get $fingers $device] : 1}]
            dict set sizes $device [list $type $w $l $count]
        }
        close $channel
    }
    dict for {dummy device} $dummies {
        lassign [dict get $sizes $device] type w l count
        dict set sizes $dummy [list $type [expr {double($w) / $count}] $l 1]
    }
    return $sizes
}

set sizes [read_sizes {qat_cell.sp qat_row.sp sense_amp.sp}]

# ------------------------------------------------------------------------------
# Floor plans
# ------------------------------------------------------------------------------

# A strip is one diffusion, read left to right as net, device, gate, net, ...
# Source and drain contacts of a strip go down to the lower channel and gates
# up to the upper channel. The cell has two tiers, the compare gate below and
# the latches above, drawn upside down so that the two gate channels meet.
set compare_plan {
    {well  VDD}
    {strip VDD P3 PRE_N ML}
    {tap   VDD}
    {endwell}
    {strip KT  N1 SL  VSS  N2 SLB  KC  N6 Q  MAT  N4 QB  KT  N3 Q  MIS  N5 QB  KC}
    {well  PCC}
    {strip MIS P1 MAT  PCC  P2 MIS  MAT}
    {tap   PCC}
    {endwell}
    {strip MAT N11 CLR VSS N10 CLR MIS N9 PCCB VSS}
    {strip MD  N8 MIS  ML}
    {strip VGW N7 C  MD}
    {tap   VSS}
}

set latch_plan {
    {strip DL  MD5 WL  Q  MD1 QB  VSS  MD2 Q  QB  MD6 WL  DLB}
    {well  VDD}
    {strip Q   MD3 QB  VDD  MD4 Q  QB}
    {strip C   MC3 CB  VDD  MC4 C  CB}
    {tap   VDD}
    {endwell}
    {strip CL  MC5 WL  C  MC1 CB  VSS  MC2 C  CB  MC6 WL  CLB}
    {tap   VSS}
}

# The input pair is ABBAABBA in one diffusion and the latch pairs ABBA, with a
# dummy at each end. Dummies have every terminal on their rail.
set sense_plan {
    {tap   VSS}
    {strip VSS DPAIR VSS VSS}
    {strip dinp MINP ML tail  MINN VREFI dinn  MINN VREFI tail  MINP ML dinp  MINP ML tail  MINN VREFI dinn  MINN VREFI tail  MINP ML dinp}
    {strip VSS DPAIR VSS VSS}
    {strip VSS MTAIL SAE tail  MTAIL SAE VSS}
    {tap   VSS}
    {strip VSS DLATN VSS VSS}
    {strip dinp MLN1 outp outn}
    {strip dinn MLN2 outn outp}
    {strip outp MLN2 outn dinn}
    {strip outn MLN1 outp dinp}
    {strip VSS DLATN VSS VSS}
    {well  VDDSA}
    {strip VDDSA DLATP VDDSA VDDSA}
    {strip outn MLP1 outp VDDSA  MLP2 outn outp  MLP2 outn VDDSA  MLP1 outp outn}
    {strip VDDSA DLATP VDDSA VDDSA}
    {strip outn MRP1 SAE VDDSA  MRP2 SAE outp}
    {strip dinp MRP3 SAE VDDSA  MRP4 SAE dinn}
    {tap   VDDSA}
    {endwell}
    {strip reset MRN outp VSS  MSN outn set}
    {well  VDDSA}
    {strip reset MRP outp VDDSA  MSP outn set}
    {strip MATCH MA1 reset pa  MA2 matchb VDDSA}
    {strip VDDSA MB2 MATCH pb  MB1 set matchb}
    {tap   VDDSA}
    {endwell}
    {strip MATCH MA3 reset VSS}
    {strip VSS MA4 matchb MATCH}
    {strip matchb MB3 set VSS}
    {strip VSS MB4 MATCH matchb}
    {tap   VSS}
    {strip VGW MFOOT EVAL VSS}
    {strip VGW MBUCKET VDD VGW MBUCKET VDD VGW MBUCKET VDD VGW MBUCKET VDD VGW}
    {tap   VSS}
    {pin   metal5 VREFI}
    {pin   upper EVAL}
}

# rails that run the whole row, bottom to top in each channel of the compare
# tier and of the latch tier before it is turned over
set row_lower   {VGW VSS VDD}
set row_upper   {CLR PRE_N}
set latch_lower {VSS VDD}
set latch_upper {WL}

# PRE_N keeps the top track of the upper channel but runs on Metal5, reached
# from each P3 gate by a via stack. Beside WL on Metal3 it carried 50 fF.
set upper_metal5 {PRE_N}

# The matchline runs alone on Metal5 over the device row. On a Metal3 track
# beside VGW it carried 171 fF, half of it to VGW.
set row_metal5  {ML}
set column_nets {SL SLB PCC PCCB DL DLB CL CLB}

# nets that cross between the tiers on full-height Metal4 lines
set tier_nets   {Q QB C VSS VDD}
set through_nets $column_nets
set blocked {}
set passing {}

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

set track      0.45    ;# Metal3 track pitch
set rail_pitch 0.90    ;# between the rails of the row
set line_pitch 0.90    ;# between Metal4 lines of the amplifier
set tier_pitch 0.60    ;# between Metal4 lines of the cell
set edge       0.40    ;# cell edge to first diffusion
set strip_gap  0.30    ;# diffusion to diffusion between strips
set tap_gap    0.20    ;# added on each side of a tap, for its implant
set well_gap   0.32    ;# added on each side of an nwell boundary
set well_edge  0.31    ;# nwell to diffusion
set half_cut   0.10    ;# half a via area, Magic centres the 0.19 cut in it
set endcap     0.145   ;# via centre to line end
set half_line  0.10    ;# half a Metal2, Metal3 or Metal4 line

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc box_um {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc paint_box {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {layer x y} {
    paint_box $layer [expr {$x - $::half_cut}] [expr {$y - $::half_cut}] \
        [expr {$x + $::half_cut}] [expr {$y + $::half_cut}]
}

# ------------------------------------------------------------------------------
# Generator geometry
# ------------------------------------------------------------------------------

# Contact offset from the device centre, diffusion centre and gate contact
# relative to the instance origin, as the kit's generator draws them. Under
# 0.30 um the generator draws a dogbone, measured here at 0.15 um only.
proc device_shape {w l} {
    if {$w < 0.3 && $w != 0.15} { error "no dogbone geometry for w = $w" }
    if {$w < 0.3} {
        set dx [expr {$l / 2.0 + 0.22}]
        return [list $dx -0.135 0.235 0.30]
    }
    set dx [expr {$l / 2.0 + 0.19}]
    return [list $dx -0.095 [expr {-0.095 + $w / 2.0 + 0.22}] $w]
}

proc device_cell {name} {
    global sizes cells_made
    lassign [dict get $sizes $name] type w l fingers
    set w [snap [expr {double($w) / $fingers}]]
    set key "$type/$w/$l"
    if {![info exists cells_made($key)]} {
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set cells_made($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    return [list $cells_made($key) $w $l]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Walks a floor plan and returns the devices, taps, wells and the contacts
# that each net has in the lower and upper channel, all in x only.
proc place {plan} {
    global edge strip_gap well_gap well_edge tap_gap
    set x $edge
    set devices {}
    set taps {}
    set wells {}
    set stubs {}
    set pins {}
    set bridges {}
    set width_max 0.30
    set gate_max 0.0
    foreach item $plan {
        set args [lrange $item 1 end]
        switch [lindex $item 0] {
            well {
                set x [expr {$x + $well_gap}]
                set well_net [lindex $args 0]
                set well_left [expr {$x - $well_edge}]
            }
            endwell {
                lappend wells [list $well_net $well_left [expr {$x - $strip_gap + $well_edge}]]
                set x [expr {$x + $well_gap}]
                unset well_net
            }
            tap {
                set x [expr {$x + $tap_gap}]
                set centre [expr {$x + 0.25}]
                set kind [expr {[info exists well_net] ? "ntap" : "ptap"}]
                lappend taps [list $kind $centre]
                lappend stubs [list lower [lindex $args 0] $centre 0.50]
                set x [expr {$x + 0.50 + $strip_gap + $tap_gap}]
            }
            pin {
                lassign $args channel net
                lappend pins [list $channel $net]
            }
            strip {
                lassign [device_cell [lindex $args 1]] cell w l
                lassign [device_shape $w $l] dx diff_y gate_y width
                set centre [expr {$x + 0.15 + $dx}]
                set previous [lindex $args 0]
                lappend stubs [list lower $previous [expr {$centre - $dx}] $width]
                foreach {device gate net} [lrange $args 1 end] {
                    lassign [device_cell $device] next_cell next_w next_l
                    if {$next_w != $w || $next_l != $l} {
                        error "strip of $device mixes sizes"
                    }
                    lappend devices [list $cell $centre $diff_y $device]
                    if {$gate eq $previous && $gate eq $net} {
                        lappend bridges [list $centre $dx [expr {$gate_y - $diff_y}]]
                    } else {
                        lappend stubs [list upper $gate $centre [expr {$gate_y - $diff_y}]]
                    }
                    set previous $net
                    lappend stubs [list lower $net [expr {$centre + $dx}] $width]
                    set centre [expr {$centre + 2 * $dx}]
                }
                set width_max [expr {max($width_max, $width)}]
                set gate_max [expr {max($gate_max, $gate_y - $diff_y)}]
                set x [expr {$centre - $dx + 0.15 + $strip_gap}]
            }
        }
    }
    set right [expr {$x - $strip_gap + $edge}]
    return [dict create devices $devices taps $taps wells $wells stubs $stubs pins $pins bridges $bridges \
        right $right width_max $width_max gate_max $gate_max]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# A contact of a Metal5 net rises on a via stack and takes a Metal4 place.
proc on_via_stack {channel net} {
    global row_metal5 upper_metal5
    return [expr {($channel eq "lower" && $net in $row_metal5) || ($channel eq "upper" && $net in $upper_metal5)}]
}

# Metal4 carries the column lines and joins the two channels of a net. Each
# line sits near the contacts of its net, one pitch from the next.
proc metal4_lines {layout fixed rails} {
    global through_nets line_pitch row_lower row_upper row_metal5 upper_metal5 blocked
    set reach {}
    set taken $blocked
    foreach stub [dict get $layout stubs] {
        lassign $stub channel net x
        if {[on_via_stack $channel $net]} {
            lappend taken $x
            continue
        }
        dict lappend reach $net $x
        dict set sides $net $channel 1
    }
    foreach pin [dict get $layout pins] {
        dict set sides [lindex $pin 1] [lindex $pin 0] 1
    }
    foreach net [dict keys $sides] {
        if {$net in $row_metal5} { dict set sides $net metal5 1 }
        if {$net in $row_lower} { dict set sides $net lower 1 }
        if {$net in $row_upper && $net in $rails} { dict set sides $net upper 1 }
    }

    # fixed lines and via stacks first, then each other line at the free
    # place nearest the middle of its contacts
    set lines {}
    dict for {net x} $fixed {
        if {[dict exists $sides $net]} {
            dict set lines $net $x
            lappend taken $x
        }
    }
    set wanted {}
    dict for {net where} $sides {
        if {[dict exists $lines $net]} continue
        if {$net in $through_nets || [dict size $where] >= 2} {
            set xs [dict get $reach $net]
            lappend wanted [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        }
    }
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net centre
        for {set step 0} {1} {incr step} {
            set x [snap [expr {max(0.4, $centre + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05)}]]
            set free 1
            foreach other $taken {
                if {abs($other - $x) < $line_pitch - 0.001} { set free 0; break }
            }
            if {$free} break
        }
        dict set lines $net $x
        lappend taken $x
    }
    return $lines
}

# Left-edge packing of the nets that do not run the whole row.
proc pack_tracks {layout lines channel rails right} {
    global endcap track row_metal5
    set spans {}
    foreach stub [dict get $layout stubs] {
        lassign $stub side net x
        if {$side eq "lower" && $net in $row_metal5} continue
        if {$side eq $channel && $net ni $rails} { dict lappend spans $net $x }
    }
    foreach pin [dict get $layout pins] {
        lassign $pin side net
        if {$side eq $channel && $net ni $rails} { dict lappend spans $net [expr {$right - 0.3}] }
    }
    dict for {net x} $lines {
        if {[dict exists $spans $net]} { dict lappend spans $net $x }
    }
    # A track is at least 0.75 um long to meet the Metal3 minimum area.
    set intervals {}
    dict for {net xs} $spans {
        if {[llength $xs] < 2} continue
        set left [expr {[tcl::mathfunc::min {*}$xs] - $endcap}]
        set end [expr {[tcl::mathfunc::max {*}$xs] + $endcap}]
        set short [expr {0.75 - ($end - $left)}]
        if {$short > 0} {
            set left [expr {max(0.15, $left - $short / 2.0)}]
            set end [expr {$left + 0.75}]
        }
        lappend intervals [list $net $left $end]
    }
    set ends {}
    set result {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net left end
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + 0.25 > $left} { incr row }
        if {$row == [llength $ends]} { lappend ends $end } else { lset ends $row $end }
        dict set result $net [list $row [snap $left] [snap $end]]
    }
    return [list $result [llength $ends]]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Plans one cell: device row height, channels and Metal4 lines.
proc plan_cell {plan fixed rails} {
    global row_lower row_upper track rail_pitch
    set layout [place $plan]
    set right [dict get $layout right]
    set lines [metal4_lines $layout $fixed $rails]
    if {[dict size $lines] > 0} {
        set right [expr {max($right, [tcl::mathfunc::max {*}[dict values $lines]] + 0.4)}]
    }
    set right [snap [expr {ceil($right * 20.0) / 20.0}]]
    lassign [pack_tracks $layout $lines lower $row_lower $right] lower lower_count
    lassign [pack_tracks $layout $lines upper $row_upper $right] upper upper_count
    set lower_top [expr {0.35 + $rail_pitch * ([llength $row_lower] - 1) + $track * $lower_count}]
    set diff_y [expr {$lower_top + 0.5 + [dict get $layout width_max] / 2.0}]
    set upper_first [expr {$diff_y + [dict get $layout gate_max] + 0.70}]
    set upper_rails 0
    foreach net $row_upper { if {$net in $rails} { incr upper_rails } }
    set height [expr {$upper_first + $track * $upper_count + $rail_pitch * ($upper_rails - 1) + 0.35}]
    dict set layout lines $lines
    dict set layout lower $lower
    dict set layout upper $upper
    dict set layout lower_count $lower_count
    dict set layout upper_first $upper_first
    dict set layout diff_y $diff_y
    dict set layout width $right
    dict set layout height $height
    return $layout
}

proc track_y {layout channel net} {
    global row_lower row_upper track rail_pitch
    if {$channel eq "lower"} {
        set rail [lsearch -exact $row_lower $net]
        if {$rail >= 0} { return [expr {0.35 + $rail_pitch * $rail}] }
        set row [lindex [dict get $layout lower $net] 0]
        return [expr {0.35 + $rail_pitch * ([llength $row_lower] - 1) + $track * ($row + 1)}]
    }
    set rail [lsearch -exact $row_upper $net]
    set top [expr {[dict get $layout height] - 0.35}]
    if {$rail >= 0} { return [expr {$top - $rail_pitch * ([llength $row_upper] - 1 - $rail)}] }
    set row [lindex [dict get $layout upper $net] 0]
    return [expr {[dict get $layout upper_first] + $track * $row}]
}

proc draw_cell {name layout rails metal5_y} {
    global row_lower row_upper row_metal5 upper_metal5 column_nets through_nets passing
    global half_line endcap well_edge
    load $name
    set y0 [dict get $layout diff_y]
    set width [dict get $layout width]
    set height [dict get $layout height]

    # devices
    set index 0
    foreach device [dict get $layout devices] {
        lassign $device cell x diff_y
        box 0 0 0 0
        getcell $cell child 0 0 parent [snap $x]um [snap [expr {$y0 - $diff_y}]]um
        identify M[incr index]
    }

    # taps
    foreach tap [dict get $layout taps] {
        lassign $tap kind x
        set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
        set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
        paint_box $diffusion [expr {$x - 0.25}] [expr {$y0 - 0.25}] [expr {$x + 0.25}] [expr {$y0 + 0.25}]
        paint_box $contact [expr {$x - 0.08}] [expr {$y0 - 0.08}] [expr {$x + 0.08}] [expr {$y0 + 0.08}]
    }

    # wells
    set half [expr {[dict get $layout width_max] / 2.0}]
    foreach well [dict get $layout wells] {
        lassign $well net left right
        paint_box nwell $left [expr {$y0 - $half - 0.40}] $right [expr {$y0 + $half + 0.45}]
    }

    # A dummy has its gate tied to its own rail in Metal1.
    foreach bridge [dict get $layout bridges] {
        lassign $bridge x dx size
        paint_box metal1 [expr {$x - $dx - 0.13}] [expr {$y0 - 0.08}] [expr {$x + $dx + 0.13}] [expr {$y0 + $size + 0.08}]
    }

    # contacts to the channels
    foreach stub [dict get $layout stubs] {
        lassign $stub channel net x size
        if {$channel eq "lower"} {
            set bottom [expr {$y0 - $size / 2.0 - 0.20}]
            paint_box metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$y0 + 0.08}]
        } else {
            set gate [expr {$y0 + $size}]
            paint_box metal1 [expr {$x - 0.13}] [expr {$gate - 0.08}] [expr {$x + 0.13}] [expr {$gate + 0.35}]
        }
        if {$channel eq "lower" && $net in $row_metal5} {
            set via [expr {$bottom + 0.145}]
            foreach {layer cut} {metal2 via1 metal3 via2 metal4 via3} {
                cut $cut $x $via
                paint_box $layer [expr {$x - 0.19}] [expr {$via - 0.19}] [expr {$x + 0.19}] [expr {$via + 0.19}]
            }
            paint_box metal4 [expr {$x - 0.19}] $via [expr {$x + 0.19}] [expr {$metal5_y + $endcap}]
            cut via4 $x $metal5_y
            continue
        }
        if {$net ni $rails && ![dict exists $layout $channel $net]} continue
        set y [track_y $layout $channel $net]
        if {$channel eq "lower"} {
            cut via1 $x [expr {$bottom + 0.145}]
            paint_box metal2 [expr {$x - $half_line}] [expr {$y - $endcap}] [expr {$x + $half_line}] [expr {$bottom + 0.29}]
        } else {
            cut via1 $x [expr {$gate + 0.205}]
            paint_box metal2 [expr {$x - $half_line}] [expr {$gate + 0.06}] [expr {$x + $half_line}] [expr {$y + $endcap}]
        }
        cut via2 $x $y
        if {$channel eq "upper" && $net in $upper_metal5} {
            foreach {layer cut} {metal3 via3 metal4 via4} {
                paint_box $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
                cut $cut $x $y
            }
        }
    }

    # channel tracks
    foreach channel {lower upper} rows [list $row_lower $row_upper] {
        foreach net $rows {
            if {$net ni $rails} continue
            set y [track_y $layout $channel $net]
            set layer [expr {$net in $upper_metal5 ? "metal5" : "metal3"}]
            paint_box $layer 0 [expr {$y - $half_line}] $width [expr {$y + $half_line}]
        }
        dict for {net span} [dict get $layout $channel] {
            lassign $span row left right
            set y [track_y $layout $channel $net]
            paint_box metal3 $left [expr {$y - $half_line}] $right [expr {$y + $half_line}]
        }
    }

    # matchline rail where the cell reaches it by via stacks only
    foreach net $row_metal5 {
        if {![dict exists $layout lines $net]} {
            foreach stub [dict get $layout stubs] {
                if {[lindex $stub 1] eq $net} {
                    paint_box metal5 0 [expr {$metal5_y - $half_line}] $width [expr {$metal5_y + $half_line}]
                    break
                }
            }
        }
    }

    # Metal4 lines
    set metal5_pins {}
    foreach pin [dict get $layout pins] {
        if {[lindex $pin 0] eq "metal5"} { lappend metal5_pins [lindex $pin 1] }
    }
    dict for {net x} [dict get $layout lines] {
        set ys {}
        foreach channel {lower upper} rows [list $row_lower $row_upper] {
            if {$net in $rows || [dict exists $layout $channel $net]} {
                lappend ys [track_y $layout $channel $net]
            }
        }
        foreach y $ys { cut via3 $x $y }
        if {$net in $row_metal5 || $net in $metal5_pins} {
            cut via4 $x $metal5_y
            lappend ys $metal5_y
            if {$net in $metal5_pins} {
                set left [expr {$x - $endcap}]
                set right $width
            } elseif {[llength $metal5_pins] > 0} {
                set left 0
                set right [expr {$x + $endcap}]
            } else {
                set left 0
                set right $width
            }
            paint_box metal5 $left [expr {$metal5_y - $half_line}] $right [expr {$metal5_y + $half_line}]
        }
        if {$net in $through_nets} {
            paint_box metal4 [expr {$x - $half_line}] 0 [expr {$x + $half_line}] $height
        } else {
            paint_box metal4 [expr {$x - $half_line}] [expr {[tcl::mathfunc::min {*}$ys] - $endcap}] \
                [expr {$x + $half_line}] [expr {[tcl::mathfunc::max {*}$ys] + $endcap}]
        }
    }

    # column lines of the other tier
    dict for {net x} $passing {
        if {$net ni $column_nets || [dict exists $layout lines $net]} continue
        paint_box metal4 [expr {$x - $half_line}] 0 [expr {$x + $half_line}] $height
    }
}

proc port_label {name layer x y} {
    paint_box $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

units microns
drc off

# ML and VREFI drop to the pair on Metal4 lines placed symmetrically about it.
set pair {}
foreach device [dict get [place $sense_plan] devices] {
    if {[lindex $device 3] in {MINP MINN}} { lappend pair [lindex $device 1] }
}
set pair_centre [expr {([tcl::mathfunc::min {*}$pair] + [tcl::mathfunc::max {*}$pair]) / 2.0}]
set risers [dict create ML [expr {$pair_centre - 0.9}] VREFI [expr {$pair_centre + 0.9}]]

set sense [plan_cell $sense_plan $risers $row_lower]

# The lines of both tiers share one cell width, so they sit closer than in
# the amplifier. At the amplifier's 0.90 um the cell is 19.5 um wide.
set line_pitch $tier_pitch
set through_nets [concat $column_nets $tier_nets]
set compare [plan_cell $compare_plan {} [concat $row_lower $row_upper]]

# The latch tier keeps clear of every compare line and shares the lines of
# the nets that cross.
set compare_lines [dict get $compare lines]
set blocked [dict values $compare_lines]
foreach stub [dict get $compare stubs] {
    lassign $stub channel net x
    if {[on_via_stack $channel $net]} {
        lappend blocked $x
    }
}
set shared {}
foreach net $tier_nets { dict set shared $net [dict get $compare_lines $net] }
lassign [list $row_lower $row_upper] compare_lower compare_upper
lassign [list $latch_lower $latch_upper] row_lower row_upper
set latch [plan_cell $latch_plan $shared [concat $row_lower $row_upper]]
set wl_y [track_y $latch upper WL]
set blocked {}

set width [expr {max([dict get $compare width], [dict get $latch width])}]
dict set compare width $width
dict set latch width $width
set cell_height [expr {[dict get $compare height] + [dict get $latch height]}]
set height [expr {max([dict get $sense height], $cell_height)}]
puts [format "cell %.2f x %.2f um, sense %.2f x %.2f um" $width $cell_height \
    [dict get $sense width] [dict get $sense height]]
dict set sense height $height

set metal5_y [dict get $compare diff_y]
set passing $compare_lines
draw_cell qat_latch $latch [concat $row_lower $row_upper] $metal5_y
lassign [list $compare_lower $compare_upper] row_lower row_upper
set passing [dict get $latch lines]
draw_cell qat_compare $compare [concat $row_lower $row_upper] $metal5_y
set passing {}
set through_nets $column_nets
draw_cell qat_sense $sense $row_lower $metal5_y

# cell from the two tiers
load qat_cell
box 0 0 0 0
getcell qat_compare child 0 0 parent 0um 0um
identify XCOMPARE
box 0 0 0 0
getcell qat_latch v child 0 0 parent 0um [snap $cell_height]um
identify XLATCH
set lines [dict merge [dict get $latch lines] $compare_lines]

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

load qat_row
set pitch $width
for {set column 0} {$column < 16} {incr column} {
    box 0 0 0 0
    getcell qat_cell child 0 0 parent [snap [expr {$column * $pitch}]]um 0um
    identify XCELL$column
}
set sense_x [snap [expr {16 * $pitch}]]
box 0 0 0 0
getcell qat_sense child 0 0 parent ${sense_x}um 0um
identify XSENSE

# ports
set middle [expr {$height / 2.0}]
for {set column 0} {$column < 16} {incr column} {
    foreach net $column_nets {
        set x [dict get $lines $net]
        port_label $net$column metal4 [expr {$column * $pitch + $x}] $middle
    }
}
foreach net $row_upper {
    set layer [expr {$net in $upper_metal5 ? "metal5" : "metal3"}]
    port_label $net $layer 0.2 [track_y $compare upper $net]
}
port_label WL metal3 0.2 [expr {$cell_height - $wl_y}]
foreach net {VDD VSS} {
    port_label $net metal3 0.2 [track_y $compare lower $net]
}
set sense_right [expr {$sense_x + [dict get $sense width]}]
foreach {net channel} {EVAL upper SAE upper MATCH upper} {
    set span [dict get $sense $channel $net]
    port_label $net metal3 [expr {$sense_x + [lindex $span 2] - 0.2}] [track_y $sense $channel $net]
}
port_label VREFI metal5 [expr {$sense_right - 0.2}] $metal5_y
set span [dict get $sense lower VDDSA]
port_label VDDSA metal3 [expr {$sense_x + [lindex $span 2] - 0.2}] [track_y $sense lower VDDSA]

select top cell
expand
gds write qat_row.gds
quit -noprompt
