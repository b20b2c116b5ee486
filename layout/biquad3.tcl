set cell biquad3
if {[info exists env(LAYOUT_CELL)]} { set cell $env(LAYOUT_CELL) }

# resistor width and body lengths (um)
set rw 5.73
set r1 5.809
set r2 5.809
set r3 6.756

# top-plate strip as a fraction of the unit side, and the space kept
# between the top-plate straps and the bottom-plate stripes
set strip 0.045
set clear 1.0

# switch band: array base, device row top, vdd rail
set ya 55.0
set ytop [expr {$ya - 20.5}]
set yv [expr {$ytop - 19.5}]

# middle of the section (um): width, widening of each C1 top-plate bus into
# it, margin for the supply straps, height of each A-node strap
set middle 300.0
set widen 31.5
set flank 12.0
set strap 30.0

# amplifier tables
namespace eval ota {
    # transistors: name model W L fingers drain gate source
    variable mos {
        MNB   nfet_01v8_lvt   10     0.5   1    ibias ibias vss
        MN0   nfet_01v8_lvt   650    0.5   65   sn    ibias vss
        MNE   nfet_01v8_lvt   3      0.5   1    se    ibias vss
        MNP1  nfet_01v8_lvt   10     0.5   1    pb    ibias vss
        MNP2  nfet_01v8_lvt   40     0.5   4    vbp   ibias vss
        MNP3  nfet_01v8_lvt   10     0.5   1    vcp   ibias vss
        MPB   pfet_01v8       8      0.25  1    pb    pb    vdd
        MPV   pfet_01v8       58.8   0.5   12   vpv   vpv   vdd
        MPM7  pfet_01v8       8      0.25  1    vcn   pb    vdd
        MNCR  nfet_01v8_lvt   4.1    0.3   1    vnx   vnx   sn
        MPCR  pfet_01v8_lvt   7.8    0.35  2    vpx   vpx   sp
        MBA   nfet_01v8_lvt   2.6    0.25  1    nba   nba   vss
        MBB   nfet_01v8_lvt   10.4   0.25  2    nbb   nba   sbb
        MBC   pfet_01v8       8      0.25  2    nbb   nbb   vdd
        MBD   pfet_01v8       8      0.25  2    nba   nbb   vdd
        MBS   pfet_01v8       0.42   4     1    nba   pb    vdd
        MN1A  nfet_01v8_lvt   200    0.3   40   dna   inp   sn
        MN1B  nfet_01v8_lvt   200    0.3   40   dnb   inn   sn
        MNCA  nfet_01v8_lvt   188    0.3   38   o1a   vcn   dna
        MNCB  nfet_01v8_lvt   188    0.3   38   o1b   vcn   dnb
        MP3A  pfet_01v8       340    0.5   68   dpa   gpa   sp
        MP3B  pfet_01v8       340    0.5   68   dpb   gpb   sp
        MPCA  pfet_01v8_lvt   480    0.35  96   o1a   vcp   dpa
        MPCB  pfet_01v8_lvt   480    0.35  96   o1b   vcp   dpb
        MP4   pfet_01v8       520    0.25  104  sp    cmo   vdd
        MPSR  pfet_01v8       8      0.25  1    vst   pb    vdd
        MNSR  nfet_01v8_lvt   10     0.3   1    vst   vst   ssr
        MNSA  nfet_01v8_lvt   200    0.3   40   dna   vst   sn
        MNSB  nfet_01v8_lvt   200    0.3   40   dnb   vst   sn
        MPSA  pfet_01v8       340    0.5   68   dpa   vtap  sp
        MPSB  pfet_01v8       340    0.5   68   dpb   vtap  sp
        MP5A  pfet_01v8       300    0.2   60   outp  o1a   vdd
        MP5B  pfet_01v8       300    0.2   60   outn  o1b   vdd
        MN6A  nfet_01v8_lvt   75     0.25  15   outp  g6a   vss
        MN6B  nfet_01v8_lvt   75     0.25  15   outn  g6b   vss
        MPT6A pfet_01v8       11.2   0.25  2    sxa   nbb   vdd
        MPT6B pfet_01v8       11.2   0.25  2    sxb   nbb   vdd
        MPXA  pfet_01v8_lvt   20     0.35  4    nb6b  o1a   sxa
        MPXB  pfet_01v8_lvt   20     0.35  4    nb6a  o1b   sxb
        MND6A nfet_01v8_lvt   2.6    0.25  1    nb6a  nb6a  vss
        MND6B nfet_01v8_lvt   2.6    0.25  1    nb6b  nb6b  vss
        MNEA  nfet_01v8_lvt   2      1     1    ed    cms   sea
        MNEB  nfet_01v8_lvt   2      1     1    e1    vcm   seb
        MPEA  pfet_01v8       10     0.5   2    ed    ed    vdd
        MPEB  pfet_01v8       10     0.5   2    e1    ed    vdd
        MPG   pfet_01v8       100    0.5   20   cmo   e1    vdd
        MPD   pfet_01v8       52     0.25  10   cmo   cmo   vdd
        MP5RA pfet_01v8       18.75  0.2   3    cmr   om    vdd
        MP5RB pfet_01v8       18.75  0.2   3    cmr   om    vdd
        MNR   nfet_01v8_lvt   10     0.5   2    cmr   cmr   vss
        MNRM  nfet_01v8_lvt   34     0.5   6    cmo   cmr   vss
        MPJA  pfet_01v8       500    0.5   100  o1a   cmo   vdd
        MPJB  pfet_01v8       500    0.5   100  o1b   cmo   vdd
    }

    # res_high_po: name W L segments end end
    variable res {
        RVA   1.41  7.49    1  vtap vpv
        RVB   1.41  4.50    1  vbp  vtap
        RCN   0.35  10.73   1  vnx  vcn
        RCP   0.35  9.57    1  vcp  vpx
        RBT   1.41  18.81   1  vss  sbb
        RBA   0.35  81.57   2  vbp  gpa
        RBB   0.35  81.57   2  vbp  gpb
        RSR   1.41  27.7    1  vss  ssr
        RB6A  0.35  109.16  2  nb6a g6a
        RB6B  0.35  109.16  2  nb6b g6b
        RZA   5.73  2.09    1  cza  o1a
        RZB   5.73  2.09    1  czb  o1b
        RX    1.41  3.25    1  sxb  sxa
        RSA   0.35  78.26   2  cms  senp
        RSB   0.35  78.26   2  cms  senn
        RAA   0.35  440.21  7  om   o1a
        RAB   0.35  440.21  7  om   o1b
        RSEA  0.35  10      1  se   sea
        RSEB  0.35  10      1  se   seb
    }

    # cap_mim_m3_1: name W L top bottom
    variable mim {
        CVB   49.81  49.81  vbp  vdd
        CINA  70.52  70.52  inp  gpa
        CINB  70.52  70.52  inn  gpb
        CC6A  31.43  31.43  o1a  g6a
        CC6B  31.43  31.43  o1b  g6b
        CMA   38.5   38.5   cza  outp
        CMB   38.5   38.5   czb  outn
        CSA   6.88   6.88   senp cms
        CSB   6.88   6.88   senn cms
        CE    89.25  89.25  e1   vss
        CAA   11     44     o1a  om
        CAB   11     44     o1b  om
    }

    # rows from the top; a block stacks parts (device:fingers or cc:pair),
    # and the right half of a row mirrors its left half
    variable rows {
        p1 {well vdd gap 5 supply {vdd top sp bottom}
            left {{MP5A:30 MP5A:30} {MPJA:50 MPJA:50}}
            centre {{MP4:52 MP4:52}}}
        p2 {well sp gap 8 supply {sp top}
            left {{MPCA:48 MPCA:48 MPCR:1} {MPSA:17 MPSA:17 MPSA:17 MPSA:17}}
            centre {{cc:MP3}}}
        n1 {well vss gap 5 supply {sn bottom}
            outer_left {{MNCR:1}}
            left {{MNCA:19 MNCA:19} {MNSA:10 MNSA:10 MNSA:10 MNSA:10}}
            centre {{cc:MN1}}}
        n2 {well vss gap 12 supply {vss bottom sn top}
            left {{MND6A:1} {MN6A:8 MN6A:7}}
            centre {{MN0:33 MN0:32}}}
        n3 {well vss gap 16 supply {vss top}
            outer_left {{MNB:1} {MNP1:1} {MNP2:4} {MNP3:1} {MNE:1}}
            left {{MBB:1} {MNRM:3} {MNR:1} {MNEA:1}}
            centre {}
            outer_right {{MBA:1} {MNSR:1}}}
        p0 {well vdd gap 12 supply {vdd bottom}
            outer_left {{MPV:4 MPV:4 MPV:4} {MPB:1} {MPM7:1} {MPSR:1}}
            left {{MPG:10 MPD:5} {MP5RA:3} {MPEA:2} {MPT6A:2} {MPXA:4}}
            centre {}
            wells {MPXA sxa MPXB sxb}
            outer_right {{MBC:2} {MBD:2} {MBS:1}}}
    }

    # common-centroid pieces and dummy fingers
    variable centroid {
        MN1 {pieces {MN1A MN1B MN1B MN1A / MN1B MN1A MN1A MN1B} fingers 10 dummies 2}
        MP3 {pieces {MP3A MP3B MP3B MP3A / MP3B MP3A MP3A MP3B} fingers 17 dummies 2}
    }

    # capacitor and resistor bands
    variable bands {
        bias {at n3 mode beside rows {n3 p0} gap 11
            left {{res:RZA} {res:RVA} {res:RVB} {res:RCN} {res:RCP}}
            right {{res:RZB} {res:RBT} {res:RSR} {res:RX}}}
        side {below p2 mode column clear bias
            left {{cap:CMA bottom} {cap:CC6A top}}}
        b1 {below {p0 side bias} gap 12 mode centre
            left {{cap:CAA top} {res:RBA} {res:RB6A} {res:RAA} {cap:CINA top}}}
        b2 {below b1 gap 8 mode edges
            left {{cap:CE top} {cap:CVB top}}
            right {{cap:CSB top} {res:dummy,RSA,RSB,RSB,RSA,dummy} {cap:CSA top} {res:dummy,RSEA,RSEB,dummy}}}
    }

    # spacing
    variable gap_block 1.5
    variable gap_part 0.6
    variable ring_margin 1.0
    variable gap_row 4.0
    variable gap_item 3.0

    # mirror state of the routes
    variable flip 0
    variable inside 0
}

drc off
undo disable
units microns

# drawing helpers, in um, on the 5 nm grid

proc align {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [align [expr {min($x1, $x2)}]]um [align [expr {min($y1, $y2)}]]um \
        [align [expr {max($x1, $x2)}]]um [align [expr {max($y1, $y2)}]]um
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box values [align [expr {min($x1, $x2)}]]um [align [expr {min($y1, $y2)}]]um \
        [align [expr {max($x1, $x2)}]]um [align [expr {max($y1, $y2)}]]um
    erase $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one cut, pads sized for every rule
proc via {kind x y} {
    set sizes {via1 {metal1 metal2 0.26 0.32 0.32} via2 {metal2 metal3 0.28 0.4 0.5} via3 {metal3 metal4 0.32 0.5 0.5}}
    lassign [dict get $sizes $kind] low high cut a b
    square $low $x $y $a
    square $high $x $y $b
    square $kind $x $y $cut
}

# cut field in an overlap
proc link {kind x1 y1 x2 y2} {
    rect $kind [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc pin {name layer x y {port 1}} {
    box values [align [expr {$x - 0.1}]]um [align [expr {$y - 0.1}]]um [align [expr {$x + 0.1}]]um [align [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} { port make }
}

# kit devices, one cell per parameter set
proc device {type args} {
    global made
    set key "$type $args"
    if {![info exists made($key)]} {
        # self names the selected cell if there is one
        select clear
        set here [cellname list self]
        set before [cellname list children $here]

        # the generators draw a hundred times too small in micron units
        units default
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type proto {*}$args
        units microns
        foreach child [cellname list children $here] {
            if {$child ni $before} { set made($key) $child }
        }
        select cell proto
        delete
    }
    return $made($key)
}

proc put {cell x y} {
    getcell $cell child 0 0 parent [align $x]um [align $y]um
}

proc place {x y type args} {
    put [device $type {*}$args] $x $y
}

# device cells

proc ota::finger_width {name} {
    variable mos
    foreach {device model width length fingers drain gate source} $mos {
        if {$device eq $name} {
            return [format %.2f [expr {double($width) / $fingers}]]
        }
    }
    error "no transistor $name"
}

proc ota::transistor {name} {
    variable mos
    foreach {device model width length fingers drain gate source} $mos {
        if {$device eq $name} {
            return [dict create model $model w [finger_width $name] l $length nf $fingers \
                d $drain g $gate s $source]
        }
    }
    error "no transistor $name"
}

# device cells, measured once
proc ota::mos_cell {model w l nf} {
    variable cells
    set key "$model $w $l $nf"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set cell [device $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    select clear
    set here [cellname list self]
    load $cell
    box values -500um -500um 500um 500um
    select clear
    select area ndiff,ndiffc,pdiff,pdiffc,nmos,nmoslvt,pmos,pmoslvt
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select clear
    load $here
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]
    set cells($key) [dict create cell $cell x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        bottom $cy1 pitch $pitch nf $nf l $l w $w]
    return $cells($key)
}

# finger plans: nets of stripes and gates

proc ota::partner {name} {
    if {[string index $name end] eq "A"} {
        set other "[string range $name 0 end-1]B"
        if {[dict exists [ota::names] $other]} {
            return $other
        }
    }
    return $name
}

proc ota::names {} {
    variable mos
    variable res
    variable mim
    set names {}
    foreach {device model width length fingers drain gate source} $mos {
        dict set names $device 1
    }
    foreach {resistor width length count a b} $res {
        dict set names $resistor 1
    }
    foreach {cap w l top bottom} $mim {
        dict set names $cap 1
    }
    return $names
}

proc ota::plain_plan {name fingers} {
    set device [transistor $name]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [dict get $device [expr {$i % 2 ? "d" : "s"}]]
    }
    return [dict create stripes $stripes gates [lrepeat $fingers [dict get $device g]] \
        devices [lrepeat $fingers $name] device $name]
}

# odd pieces alternate so that neighbours share a stripe
proc ota::centroid_plan {pieces fingers dummies} {
    foreach first {s d} {
        set stripes {}
        set gates {}
        set devices {}
        set start $first
        set ok 1
        foreach name $pieces {
            set device [transistor $name]
            set other [expr {$start eq "s" ? "d" : "s"}]
            if {[llength $stripes] && [lindex $stripes end] ne [dict get $device $start]} {
                set start $other
                set other [expr {$start eq "s" ? "d" : "s"}]
                if {[lindex $stripes end] ne [dict get $device $start]} {
                    set ok 0
                    break
                }
            }
            if {![llength $stripes]} {
                lappend stripes [dict get $device $start]
            }
            for {set i 1} {$i <= $fingers} {incr i} {
                lappend stripes [dict get $device [expr {$i % 2 ? $other : $start}]]
            }
            lappend gates {*}[lrepeat $fingers [dict get $device g]]
            lappend devices {*}[lrepeat $fingers $name]
            set start [expr {$fingers % 2 ? $other : $start}]
        }
        if {$ok} {
            return [dict create stripes $stripes gates $gates devices $devices \
                device [lindex $pieces 0] dummies $dummies]
        }
    }
    error "pieces $pieces share no stripes"
}

proc ota::mirror_plan {plan} {
    foreach key {stripes gates devices} {
        dict set plan $key [lreverse [dict get $plan $key]]
    }
    return $plan
}

# block parts; mirrored blocks take the partners
proc ota::block_parts {block mirrored} {
    variable centroid
    set parts {}
    foreach spec $block {
        lassign [split $spec :] name count
        if {$name eq "cc"} {
            set info [dict get $centroid $count]
            set rows [split [string map {" / " |} [dict get $info pieces]] |]
            foreach row $rows {
                set plan [centroid_plan $row [dict get $info fingers] [dict get $info dummies]]
                lappend parts [list $count $plan]
            }
            continue
        }
        if {$mirrored} {
            set name [partner $name]
        }
        set plan [plain_plan $name $count]
        if {$mirrored} {
            set plan [mirror_plan $plan]
        }
        lappend parts [list $name $plan]
    }
    return $parts
}

# placed parts

proc ota::add_pin {key net layer x1 y1 x2 y2} {
    variable pins
    variable shapes
    dict lappend pins "$key $net" [list $layer [align $x1] [align $y1] [align $x2] [align $y2]]
    if {![string match *.ring $key]} {
        lappend shapes($layer) [list $net $x1 $y1 $x2 $y2]
    }
}

# end dummies of a common-centroid part: a device of their own on each
# side, one poly pitch out
proc ota::island {plan} {
    if {![dict exists $plan dummies]} {
        return {}
    }
    set device [transistor [dict get $plan device]]
    return [mos_cell [dict get $device model] [dict get $device w] [dict get $device l] [dict get $plan dummies]]
}

# space between a part's diffusion and its dummy island
proc ota::island_gap {info} {
    return [expr {[dict get $info pitch] - 0.29}]
}

# one part, diffusion from x, gate straps below y; tie is the net of the
# end dummies
proc ota::draw_part {key name plan x y mirrored {order {}} {tie vss}} {
    variable shapes
    variable ring_margin
    set device [transistor [dict get $plan device]]
    set fingers [llength [dict get $plan gates]]
    set info [mos_cell [dict get $device model] [dict get $device w] [dict get $device l] $fingers]
    set both [expr {$fingers > 1 && [dict get $device l] < 0.26}]
    if {$both && !$mirrored} {
        set x [expr {$x + 0.6}]
    }
    set island [island $plan]
    set gap [island_gap $info]
    if {[llength $island]} {
        set outer $x
        set x [expr {$x + [dict get $island x2] - [dict get $island x1] + $gap}]
    }
    set top [expr {$y - 0.66}]
    set ox [expr {$x - [dict get $info x1]}]
    set oy [expr {$top - [dict get $info y2]}]
    put [dict get $info cell] $ox $oy
    set x1 [expr {$ox + [dict get $info x1]}]
    set x2 [expr {$ox + [dict get $info x2]}]
    set y1 [expr {$oy + [dict get $info y1]}]
    set y2 $top
    set pitch [dict get $info pitch]

    # dummies: diffusion apart from the pair, and every terminal on the
    # well's net through metal1 out to the ring, so that none of them takes
    # the area of a signal node
    if {[llength $island]} {
        set width [expr {[dict get $island x2] - [dict get $island x1]}]
        foreach edge [list $outer [expr {$x2 + $gap}]] side {-1 1} {
            put [dict get $island cell] [expr {$edge - [dict get $island x1]}] [expr {$top - [dict get $island y2]}]
            if {$side < 0} {
                set a [expr {$edge - $ring_margin}]
                set b [expr {$edge + $width - 0.015}]
            } else {
                set a [expr {$edge + 0.015}]
                set b [expr {$edge + $width + $ring_margin}]
            }
            rect metal1 $a $y1 $b [expr {$y2 + 0.66}]
            lappend shapes(metal1) [list $tie $a $y1 $b [expr {$y2 + 0.66}]]
        }
    }
    set stripes [dict get $plan stripes]
    set gates [dict get $plan gates]
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend xs [expr {$x1 + 0.145 + $i * $pitch}]
    }

    # gate straps; below 0.26 um the generator alternates the gate
    # contacts between top and bottom
    set half 0.145
    set first 0
    for {set i 1} {$i <= $fingers} {incr i} {
        if {$i < $fingers && [lindex $gates $i] eq [lindex $gates $first]} {
            continue
        }
        set net [lindex $gates $first]
        set left [expr {([lindex $xs $first] + [lindex $xs $first+1]) / 2 - $half}]
        set right [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2 + $half}]
        if {$first == 0 && [lindex $stripes 0] eq $net} {
            set left [expr {[lindex $xs 0] - 0.115}]
            rect metal1 $left [expr {$y2 - 0.1}] [expr {$left + 0.23}] [expr {$y2 + 0.2}]
        }
        if {$i == $fingers && [lindex $stripes end] eq $net} {
            set right [expr {[lindex $xs end] + 0.115}]
            rect metal1 [expr {$right - 0.23}] [expr {$y2 - 0.1}] $right [expr {$y2 + 0.2}]
        }
        if {$both} {
            if {$mirrored} {
                set right [expr {$x2 + 0.45}]
                rect metal1 [expr {$x2 + 0.2}] [expr {$y1 - 0.66}] $right [expr {$y2 + 0.66}]
            } else {
                set left [expr {$x1 - 0.45}]
                rect metal1 $left [expr {$y1 - 0.66}] [expr {$x1 - 0.2}] [expr {$y2 + 0.66}]
            }
            rect metal1 $left [expr {$y1 - 0.66}] $right [expr {$y1 - 0.16}]
            add_pin $key $net metal1 $left [expr {$y1 - 0.66}] $right [expr {$y1 - 0.16}]
        }
        rect metal1 $left [expr {$y2 + 0.16}] $right [expr {$y2 + 0.66}]
        add_pin $key $net metal1 $left [expr {$y2 + 0.16}] $right [expr {$y2 + 0.66}]
        set first $i
    }

    # source and drain bands on metal2
    set spans {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [lindex $stripes $i]
        set x [lindex $xs $i]
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $x]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    # row supplies take the outer bands, so their vias cross no other band
    set nets [dict keys $spans]
    set first [lmap net $nets {expr {[dict exists $order $net] && [dict get $order $net] eq "top" ? $net : [continue]}}]
    set last [lmap net $nets {expr {[dict exists $order $net] && [dict get $order $net] eq "bottom" ? $net : [continue]}}]
    set middle [lmap net $nets {expr {$net in $first || $net in $last ? [continue] : $net}}]
    set levels {}
    foreach net [concat $first $middle $last] {
        set span [dict get $spans $net]
        lassign $span a b
        set level 0
        while {1} {
            set clash 0
            dict for {other where} $levels {
                if {$where == $level} {
                    lassign [dict get $spans $other] c d
                    if {$a - 0.5 < $d && $c < $b + 0.5} {
                        set clash 1
                    }
                }
            }
            if {!$clash} break
            incr level
        }
        dict set levels $net $level
    }
    set count [expr {max(1, [tcl::mathfunc::max {*}[dict values $levels]] + 1)}]
    set height [expr {([dict get $info w] - 0.2 - 0.3 * ($count - 1)) / $count}]
    if {$height < 0.32} {
        if {$count > 1} {
            error "$key: no room for $count bands"
        }
        set height 0.32
    }
    set mid [expr {($y1 + $y2) / 2}]
    set span_all [expr {$count * $height + 0.3 * ($count - 1)}]
    dict for {net level} $levels {
        set bt [expr {$mid + $span_all / 2 - $level * ($height + 0.3)}]
        set bb [expr {$bt - $height}]
        lassign [dict get $spans $net] a b
        for {set i 0} {$i <= $fingers} {incr i} {
            if {[lindex $stripes $i] ne $net} continue
            set x [lindex $xs $i]
            rect metal1 [expr {$x - 0.13}] $bb [expr {$x + 0.13}] $bt
            rect via1 [expr {$x - 0.13}] [expr {$bb + 0.03}] [expr {$x + 0.13}] [expr {$bt - 0.03}]
        }
        rect metal2 [expr {$a - 0.16}] $bb [expr {$b + 0.16}] $bt
        add_pin $key $net metal2 [expr {$a - 0.16}] $bb [expr {$b + 0.16}] $bt
    }
}

# tap rings and wells

proc ota::ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    set t 0.17
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
    }
    set in 0.48
    rect $cont [expr {$x1 + $in}] $y1 [expr {$x2 - $in}] [expr {$y1 + $t}]
    rect $cont [expr {$x1 + $in}] [expr {$y2 - $t}] [expr {$x2 - $in}] $y2
    rect $cont $x1 [expr {$y1 + $in}] [expr {$x1 + $t}] [expr {$y2 - $in}]
    rect $cont [expr {$x2 - $t}] [expr {$y1 + $in}] $x2 [expr {$y2 - $in}]
    set m 0.06
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect metal1 [expr {$a - $m}] [expr {$b - $m}] [expr {$c + $m}] [expr {$d + $m}]
    }
    rect mcon [expr {$x1 + $in}] $y1 [expr {$x2 - $in}] [expr {$y1 + $t}]
    rect mcon [expr {$x1 + $in}] [expr {$y2 - $t}] [expr {$x2 - $in}] $y2
    rect mcon $x1 [expr {$y1 + $in}] [expr {$x1 + $t}] [expr {$y2 - $in}]
    rect mcon [expr {$x2 - $t}] [expr {$y1 + $in}] $x2 [expr {$y2 - $in}]
}

# ring metal1 for the strap checks
proc ota::ring_shapes {net x1 y1 x2 y2} {
    variable shapes
    set t 0.23
    foreach box [list [list $x1 $y1 $x2 [expr {$y1 + $t}]] [list $x1 [expr {$y2 - $t}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $t}] $y2] [list [expr {$x2 - $t}] $y1 $x2 $y2]] {
        lassign $box a b c d
        lappend shapes(metal1) [list $net [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]]
    }
}

# rows of blocks

proc ota::row_blocks {spec} {
    set well [dict get $spec well]
    set wells [expr {[dict exists $spec wells] ? [dict get $spec wells] : {}}]
    set blocks {}
    foreach {side mirrored} {outer_left 0 left 0 centre 0 right 1 outer_right 0} {
        set key [expr {$side eq "right" ? "left" : $side}]
        if {![dict exists $spec $key]} continue
        set list [dict get $spec $key]
        if {$side eq "right"} {
            set list [lreverse $list]
        }
        foreach block $list {
            set parts [block_parts $block $mirrored]
            set name [dict get [lindex $parts 0 1] device]
            set net [expr {[dict exists $wells $name] ? [dict get $wells $name] : $well}]
            set own [string match cc:* [lindex $block 0]]
            lappend blocks [list $parts $net $own $side]
        }
    }
    return $blocks
}

proc ota::part_size {name plan} {
    set device [transistor [dict get $plan device]]
    set fingers [llength [dict get $plan gates]]
    set info [mos_cell [dict get $device model] [dict get $device w] [dict get $device l] $fingers]
    set width [expr {[dict get $info x2] - [dict get $info x1]}]
    set island [island $plan]
    if {[llength $island]} {
        set width [expr {$width + 2 * ([dict get $island x2] - [dict get $island x1] + [island_gap $info])}]
    }
    set bottom [dict get $info bottom]
    if {$fingers > 1 && [dict get $device l] < 0.26} {
        set bottom [expr {min($bottom, [dict get $info y1] - 0.66)}]
    }
    set height [expr {[dict get $info y2] + 0.66 - $bottom}]
    return [list [expr {$width + ($fingers > 1 && [dict get $device l] < 0.26 ? 0.6 : 0)}] $height]
}

proc ota::block_size {parts} {
    variable gap_part
    set width 0
    set height [expr {-$gap_part}]
    foreach part $parts {
        lassign [part_size {*}$part] w h
        set width [expr {max($width, $w)}]
        set height [expr {$height + $h + $gap_part}]
    }
    return [list $width $height]
}

# gap between neighbouring blocks
proc ota::block_gap {one other} {
    variable gap_block
    variable ring_margin
    lassign $one - net own
    lassign $other - net2 own2
    if {$net eq $net2 && !$own && !$own2} {
        return $gap_block
    }
    set rings [expr {2 * ($ring_margin + 0.17)}]
    if {$net ne $net2 && $net ne "vss" && $net2 ne "vss"} {
        return [expr {$rings + 1.7}]
    }
    return [expr {$rings + 0.6}]
}

# a row below y; returns its lower ring edge
proc ota::draw_row {row spec y} {
    variable gap_part
    variable ring_margin
    variable rowbox
    set blocks [row_blocks $spec]
    set sizes {}
    set height 0
    foreach block $blocks {
        set size [block_size [lindex $block 0]]
        lappend sizes $size
        set height [expr {max($height, [lindex $size 1])}]
    }

    # block x, mirrored core centred
    set core {}
    set n [llength $blocks]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $blocks $i 3] in {left centre right}} {
            lappend core $i
        }
    }
    set xs [lrepeat $n 0]
    if {[llength $core]} {
        set width 0
        set prev -1
        foreach i $core {
            if {$prev >= 0} {
                set width [expr {$width + [block_gap [lindex $blocks $prev] [lindex $blocks $i]]}]
            }
            set width [expr {$width + [lindex $sizes $i 0]}]
            set prev $i
        }
        set x [expr {-$width / 2}]
        set prev -1
        foreach i $core {
            if {$prev >= 0} {
                set x [expr {$x + [block_gap [lindex $blocks $prev] [lindex $blocks $i]]}]
            }
            lset xs $i $x
            set x [expr {$x + [lindex $sizes $i 0]}]
            set prev $i
        }
        set first [lindex $core 0]
        set last [lindex $core end]
    } else {
        set first $n
        set last -1
        lset xs 0 0
    }
    for {set i [expr {$first - 1}]} {$i >= 0} {incr i -1} {
        set gap [block_gap [lindex $blocks $i] [lindex $blocks $i+1]]
        lset xs $i [expr {[lindex $xs $i+1] - $gap - [lindex $sizes $i 0]}]
    }
    for {set i [expr {$last + 1}]} {$i < $n} {incr i} {
        if {$i == 0} continue
        set gap [block_gap [lindex $blocks $i-1] [lindex $blocks $i]]
        lset xs $i [expr {[lindex $xs $i-1] + [lindex $sizes $i-1 0] + $gap}]
    }

    # parts, top aligned
    set top [expr {$y - $ring_margin - 0.17}]
    set bottom [expr {$top - $height}]
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $blocks $i] parts net own side
        set bw [lindex $sizes $i 0]
        set py $top
        set index 0
        foreach part $parts {
            lassign $part name plan
            lassign [part_size $name $plan] pw ph
            set key "$row.$i.$index.$name"
            set mirrored [expr {$side eq "right"}]
            set order [expr {[dict exists $spec supply] ? [dict get $spec supply] : {}}]
            draw_part $key $name $plan [expr {[lindex $xs $i] + ($bw - $pw) / 2}] $py $mirrored $order $net
            set py [expr {$py - $ph - $gap_part}]
            incr index
        }
        set x1 [lindex $xs $i]
        set x2 [expr {$x1 + $bw}]
        if {$i > 0 && !$own && ![lindex $blocks $i-1 2] && [lindex $blocks $i-1 1] eq $net} {
            lset groups end 1 $x2
        } else {
            lappend groups [list $x1 $x2 $net]
        }
    }

    # rings and shared wells
    set grow [expr {$ring_margin + 0.17}]
    set wells {}
    foreach group $groups {
        lassign $group x1 x2 net
        set box [list [expr {$x1 - $grow}] [expr {$bottom - $grow}] [expr {$x2 + $grow}] [expr {$top + $grow}]]
        ring [expr {$net eq "vss" ? "p" : "n"}] {*}$box
        add_pin $row.ring $net metal1 {*}$box
        ring_shapes $net {*}$box
        if {$net ne "vss"} {
            if {[llength $wells] && [lindex $wells end 4] eq $net} {
                lset wells end 2 [lindex $box 2]
            } else {
                lappend wells [list {*}$box $net]
            }
        }
    }
    foreach well $wells {
        lassign $well x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
    set rowbox($row) [list [lindex $groups 0 0] $bottom [lindex $groups end 1] $top]
    return [expr {$bottom - $grow}]
}

# resistors

# each further segment adds a pair of heads (0.987 um of body in the
# kit's model at 0.35 um), so the body is shortened within LVS's 1%
proc ota::segment_length {name} {
    variable res
    foreach {resistor width length count a b} $res {
        if {$resistor eq $name} {
            set heads [expr {($count - 1) * 0.987}]
            set total [expr {$length - min($heads, 0.009 * $length)}]
            return [format %.2f [expr {$total / $count}]]
        }
    }
    error "no resistor $name"
}

proc ota::resistor {name} {
    variable res
    foreach {resistor width length count a b} $res {
        if {$resistor eq $name} {
            return [dict create w $width l $length n $count a $a b $b]
        }
    }
    error "no resistor $name"
}

proc ota::res_cell {w l n} {
    variable cells
    set key "res $w $l $n"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set type [string map {. p} [format %.2f $w]]
    set cell [device res_high_po_$type w $w l $l nx $n guard 0]
    select clear
    set here [cellname list self]
    load $cell
    box values -500um -500um 500um 500um
    select clear
    select area xhrpoly
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values [expr {$x1 - 1}]um ${y2}um [expr {$x2 + 1}]um [expr {$y2 + 5}]um
    select area metal1
    lassign [select bbox] - p1 - p2
    select clear
    load $here
    set pitch [expr {$n > 1 ? ($x2 - $x1 - $w) / ($n - 1) : 0}]
    set cells($key) [dict create cell $cell x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        pad [expr {$p1 - $y2}] padtop [expr {$p2 - $y2}] pitch $pitch w $w]
    return $cells($key)
}

# resistor groups, dummies tied to the ring
proc ota::res_size {segments} {
    set owner [lsearch -inline -not $segments dummy]
    set info [res_cell [dict get [resistor $owner] w] [segment_length $owner] [llength $segments]]
    variable ring_margin
    set grow [expr {$ring_margin + 0.17}]
    return [list [expr {[dict get $info x2] - [dict get $info x1] + 2 * $grow}] \
        [expr {[dict get $info y2] - [dict get $info y1] + 2 * [dict get $info padtop] + 2 * $grow}]]
}

proc ota::draw_res {key segments x y} {
    variable ring_margin
    set owner [lsearch -inline -not $segments dummy]
    set n [llength $segments]
    set info [res_cell [dict get [resistor $owner] w] [segment_length $owner] $n]
    set grow [expr {$ring_margin + 0.17}]
    set ox [expr {$x + $grow - [dict get $info x1]}]
    set oy [expr {$y + $grow + [dict get $info padtop] - [dict get $info y1]}]
    put [dict get $info cell] $ox $oy
    set w [dict get $info w]
    set pitch [dict get $info pitch]
    set bx1 [expr {$ox + [dict get $info x1]}]
    set by1 [expr {$oy + [dict get $info y1]}]
    set by2 [expr {$oy + [dict get $info y2]}]
    set half [expr {$w / 2 - 0.05}]
    set pad [dict get $info pad]
    set padtop [dict get $info padtop]
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set xc [expr {$bx1 + $w / 2 + $k * $pitch}]
        dict set ends $k top [list [expr {$xc - $half}] [expr {$by2 + $pad}] [expr {$xc + $half}] [expr {$by2 + $padtop}]]
        dict set ends $k bottom [list [expr {$xc - $half}] [expr {$by1 - $padtop}] [expr {$xc + $half}] [expr {$by1 - $pad}]]
    }
    set rx1 [expr {$bx1 - $grow}]
    set rx2 [expr {$bx1 + ($n - 1) * $pitch + $w + $grow}]
    set ry1 [expr {$by1 - $padtop - $grow}]
    set ry2 [expr {$by2 + $padtop + $grow}]
    ring p $rx1 $ry1 $rx2 $ry2

    # series links, over other segments on metal2
    set names [lsort -unique $segments]
    set level 0
    foreach name $names {
        set places [lsearch -all $segments $name]
        if {$name eq "dummy"} {
            foreach k $places {
                foreach end {top bottom} {
                    lassign [dict get $ends $k $end] a b c d
                    set edge [expr {$k == 0 ? $rx1 : $rx2}]
                    rect metal1 [expr {min($a, $edge)}] [expr {($b + $d) / 2 - 0.2}] \
                        [expr {max($c, $edge)}] [expr {($b + $d) / 2 + 0.2}]
                }
            }
            continue
        }
        set resistor [resistor $name]
        for {set j 0} {$j < [llength $places] - 1} {incr j} {
            set end [expr {$j % 2 ? "bottom" : "top"}]
            set k1 [lindex $places $j]
            set k2 [lindex $places $j+1]
            lassign [dict get $ends $k1 $end] a b c d
            lassign [dict get $ends $k2 $end] a2 b2 c2 d2
            if {$k2 == $k1 + 1} {
                rect metal1 $a [expr {$b + 0.2}] $c2 [expr {$b + 0.7}]
            } else {
                set yl [expr {$b + 0.5 + 0.6 * $level}]
                via via1 [expr {($a + $c) / 2}] $yl
                via via1 [expr {($a2 + $c2) / 2}] $yl
                rect metal2 [expr {($a + $c) / 2 - 0.185}] [expr {$yl - 0.185}] \
                    [expr {($a2 + $c2) / 2 + 0.185}] [expr {$yl + 0.185}]
                incr level
            }
        }
        set first [lindex $places 0]
        set last [lindex $places end]
        set tail [expr {[llength $places] % 2 ? "top" : "bottom"}]
        foreach net [list [dict get $resistor a] [dict get $resistor b]] k [list $first $last] \
                end [list bottom $tail] {
            lassign [dict get $ends $k $end] a b c d
            if {$net eq "vss"} {
                set edge [expr {$end eq "top" ? $ry2 : $ry1}]
                rect metal1 $a [expr {min($b, $edge)}] $c [expr {max($d, $edge)}]
            } else {
                add_pin $key $net metal1 $a $b $c $d
            }
        }
    }
    add_pin $key.ring vss metal1 $rx1 $ry1 $rx2 $ry2
    ring_shapes vss $rx1 $ry1 $rx2 $ry2
    return [list $rx1 $ry1 $rx2 $ry2]
}

# painted capacitors with a strip contact
proc ota::capacitor {name} {
    variable mim
    foreach {cap w l top bottom} $mim {
        if {$cap eq $name} {
            return [dict create w $w l $l top $top bottom $bottom]
        }
    }
    error "no capacitor $name"
}

proc ota::cap_size {name} {
    set cap [capacitor $name]
    return [list [expr {[dict get $cap w] + 2.0}] [expr {[dict get $cap l] + 3.5}]]
}

# x y is the plate's lower left corner
proc ota::draw_cap {name x y side} {
    set cap [capacitor $name]
    set w [dict get $cap w]
    set l [dict get $cap l]
    set strip 2.0
    set ledge 1.5
    set cx1 [expr {$x + 1.0}]
    set cx2 [expr {$cx1 + $w}]
    if {$side eq "top"} {
        set cy1 [expr {$y + 1.0 + $ledge}]
    } else {
        set cy1 [expr {$y + 1.0}]
    }
    set cy2 [expr {$cy1 + $l}]
    rect metal3 $x $y [expr {$cx2 + 1.0}] [expr {$y + $l + 2.0 + $ledge}]
    rect mimcap $cx1 $cy1 $cx2 $cy2
    variable shapes
    variable keepout
    lappend shapes(metal3) [list [dict get $cap bottom] $x $y [expr {$cx2 + 1.0}] [expr {$y + $l + 2.0 + $ledge}]]
    lappend keepout(metal3) [list [dict get $cap bottom] $cx1 $cy1 $cx2 $cy2 1.34]
    lappend keepout(metal4) [list [dict get $cap top] $cx1 $cy1 $cx2 $cy2 0.3]
    if {$side eq "top"} {
        set s1 [expr {$cy2 - 0.2 - $strip}]
        set s2 [expr {$cy2 - 0.2}]
        set ly1 $y
        set ly2 [expr {$y + $ledge}]
    } else {
        set s1 [expr {$cy1 + 0.2}]
        set s2 [expr {$cy1 + 0.2 + $strip}]
        set ly1 [expr {$cy2 + 1.0}]
        set ly2 [expr {$ly1 + $ledge}]
    }
    rect mimcc [expr {$cx1 + 0.2}] $s1 [expr {$cx2 - 0.2}] $s2
    rect metal4 [expr {$cx1 + 0.1}] [expr {$s1 - 0.1}] [expr {$cx2 - 0.1}] [expr {$s2 + 0.1}]
    add_pin $name [dict get $cap top] metal4 [expr {$cx1 + 0.1}] [expr {$s1 - 0.1}] [expr {$cx2 - 0.1}] [expr {$s2 + 0.1}]
    add_pin $name [dict get $cap bottom] metal3 $x $ly1 [expr {$cx2 + 1.0}] $ly2
}

# checked straps: every shape is tested against other nets first

proc ota::claim {layer net x1 y1 x2 y2 {join 1}} {
    variable shapes
    variable keepout
    set fill {}
    set space [dict get {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 via1 0.06 via2 0.12 via3 0.08} $layer]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {[info exists shapes($layer)]} {
        foreach shape $shapes($layer) {
            lassign $shape other c1 d1 c2 d2
            set dx [expr {max($c1 - $xb, $xa - $c2, 0)}]
            set dy [expr {max($d1 - $yb, $ya - $d2, 0)}]
            set gap [expr {hypot($dx, $dy)}]
            if {$gap >= $space - 1e-6} continue
            if {$other eq $net && $gap == 0 && ![string match via* $layer]} continue
            if {$other eq $net && [string match via* $layer] && \
                    abs($c1 - $xa) < 1e-6 && abs($d1 - $ya) < 1e-6} continue
            if {$other eq $net && ![string match via* $layer]} {
                if {!$join} continue
                # join close pieces of one net
                lappend fill [list [expr {min(max($xa, $c1), min($xb, $c2))}] \
                    [expr {min(max($ya, $d1), min($yb, $d2))}] \
                    [expr {max(min($xb, $c2), max($xa, $c1))}] \
                    [expr {max(min($yb, $d2), max($ya, $d1))}]]
                continue
            }
            error "$net on $layer at $xa $ya $xb $yb meets $other at $c1 $d1 $c2 $d2"
        }
    }
    if {[info exists keepout($layer)]} {
        foreach shape $keepout($layer) {
            lassign $shape owner c1 d1 c2 d2 space
            if {$owner ne $net && $xa < $c2 + $space && $c1 < $xb + $space && \
                    $ya < $d2 + $space && $d1 < $yb + $space} {
                error "$net on $layer at $xa $ya $xb $yb meets capacitor of $owner"
            }
        }
    }
    lappend shapes($layer) [list $net $xa $ya $xb $yb]
    foreach box $fill {
        lassign $box fx1 fy1 fx2 fy2
        # fill at least the minimum width
        set min [dict get {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} $layer]
        if {$fx2 - $fx1 < $min} {
            set c [expr {($fx1 + $fx2) / 2}]
            set fx1 [expr {$c - $min / 2}]
            set fx2 [expr {$c + $min / 2}]
        }
        if {$fy2 - $fy1 < $min} {
            set c [expr {($fy1 + $fy2) / 2}]
            set fy1 [expr {$c - $min / 2}]
            set fy2 [expr {$c + $min / 2}]
        }
        claim $layer $net $fx1 $fy1 $fx2 $fy2 0
        rect $layer $fx1 $fy1 $fx2 $fy2
    }
}

# left-half routes drawn again mirrored
proc ota::mirror {script} {
    variable flip
    variable inside
    set inside 1
    foreach flip {0 1} {
        uplevel 1 $script
    }
    set flip 0
    set inside 0
}

proc ota::X {x} {
    variable flip
    return [expr {$flip ? -$x : $x}]
}

proc ota::N {net} {
    variable flip
    set pairs {o1a o1b dna dnb dpa dpb gpa gpb g6a g6b nb6a nb6b cza czb sxa sxb
        outp outn senp senn inp inn}
    if {$flip} {
        set pairs [concat $pairs [lreverse $pairs]]
        if {[dict exists $pairs $net]} {
            return [dict get $pairs $net]
        }
    }
    return $net
}

proc ota::wire {layer net x1 y1 x2 y2 {width 0.5}} {
    set net [N $net]
    set x1 [X $x1]
    set x2 [X $x2]
    set h [expr {$width / 2}]
    if {$y1 == $y2} {
        set box [list [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]]
    } else {
        set box [list [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]]
    }
    claim $layer $net {*}$box
    rect $layer {*}$box
}

proc ota::stack {net x y a b {shape tall}} {
    variable shapes
    set net [N $net]
    set x [X $x]
    set layers {locali metal1 metal2 metal3 metal4}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set pads {{0.085 0.085} {0.13 0.16} {0.14 0.185} {0.25 0.25} {0.25 0.25}}
    if {$shape eq "flat"} {
        lset pads 1 {0.16 0.13}
    }
    for {set level [expr {max($a, 1)}]} {$level <= $b} {incr level} {
        lassign [lindex $pads $level] hx hy
        claim [lindex $layers $level] $net [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    for {set level $a} {$level <= $b} {incr level} {
        lassign [lindex $pads $level] hx hy
        rect [lindex $layers $level] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    for {set level $a} {$level < $b} {incr level} {
        set size [lindex $sizes $level]
        set half [expr {$size / 2}]

        # skip a cut beside one of the same net
        set near 0
        if {$level >= 1 && [info exists shapes(via$level)]} {
            foreach shape $shapes(via$level) {
                lassign $shape other c1 d1
                if {$other eq $net && abs($c1 + $half - $x) < 0.6 && abs($d1 + $half - $y) < 0.6} {
                    set near 1
                }
            }
        }
        if {$near} continue
        if {$level >= 1} {
            claim via$level $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        square [lindex $cuts $level] $x $y $size
    }
}

# a point on a pin: index counts pins from the top, at is l r c L R,
# a fraction or x=value
proc ota::pt {device net {index 0} {at c} {yat c}} {
    variable pins
    variable flip
    if {$flip} {
        set device [partner $device]
        set net [N $net]
        switch -glob -- $at {
            l { set at r }
            r { set at l }
            L { set at R }
            R { set at L }
            c {}
            x=* { set at "x=[expr {-[string range $at 2 end]}]" }
            default { set at [expr {1 - $at}] }
        }
    }
    set found {}
    dict for {key rects} $pins {
        lassign $key owner pnet
        if {$pnet ne $net} continue
        if {$owner ne $device && ![string match *.$device $owner]} continue
        lappend found {*}$rects
    }
    # pins of the half being drawn
    variable inside
    if {$inside && [partner $device] eq $device} {
        set found [lmap rect $found {
            lassign $rect - x1 - x2
            expr {abs($x1 + $x2) < 1.0 || ($x1 + $x2 > 0) == $flip ? $rect : [continue]}
        }]
    }
    if {![llength $found]} {
        error "no pin $net on $device"
    }
    set found [lsort -real -decreasing -index 4 [lsort -real -index 1 $found]]
    # b0 b1 bands only, g0 g1 gate straps only
    if {[string index $index 0] in {b g}} {
        set want [expr {[string index $index 0] eq "b" ? "metal2" : "metal1"}]
        set found [lsearch -all -inline -index 0 $found $want]
        set index [string range $index 1 end]
    }
    if {$index >= [llength $found]} {
        error "no pin $index of $net on $device"
    }
    lassign [lindex $found $index] layer x1 y1 x2 y2
    set level [dict get {metal1 1 metal2 2 metal3 3 metal4 4} $layer]
    set margin [expr {min(0.3, ($x2 - $x1) / 2)}]
    switch -glob -- $at {
        l { set x [expr {$x1 + $margin}] }
        r { set x [expr {$x2 - $margin}] }
        L { set x $x1 }
        R { set x $x2 }
        c { set x [expr {($x1 + $x2) / 2}] }
        x=* { set x [expr {max($x1 + $margin, min($x2 - $margin, [string range $at 2 end]))}] }
        default { set x [expr {$x1 + $margin + $at * ($x2 - $x1 - 2 * $margin)}] }
    }
    set y [expr {($y1 + $y2) / 2}]
    if {$y2 - $y1 > 0.9} {
        switch -- $yat {
            t { set y [expr {$y2 - 0.3}] }
            b { set y [expr {$y1 + 0.3}] }
        }
    }
    return [list [align [X $x]] [align $y] $level]
}

# pin to y on metal3, onto metal4
proc ota::drop {net point y {top 4}} {
    lassign $point x py level
    if {$level < 3} {
        stack $net $x $py $level 3
    }
    if {$level == 4} {
        stack $net $x $py 3 4
    }
    if {$py != $y} {
        wire metal3 $net $x $py $x $y
    }
    if {$top == 4} {
        stack $net $x $y 3 4
    }
}

# pin to x on metal4, onto metal3
proc ota::branch {net point x} {
    lassign $point px y level
    if {$level < 4} {
        stack $net $px $y $level 4
    }
    if {$px != $x} {
        wire metal4 $net $px $y $x $y
    }
    stack $net $x $y 3 4
}

proc ota::trunk {net y x1 x2 {width 0.5}} {
    wire metal4 $net $x1 $y $x2 $y $width
}

proc ota::spine {net x y1 y2 {width 0.5}} {
    wire metal3 $net $x $y1 $x $y2 $width
}

# channel tracks below a row

proc ota::chan {row k} {
    variable bottoms
    return [align [expr {[dict get $bottoms $row] - 0.55 - 0.85 * $k}]]
}

# supply trunk at the far side of a channel
proc ota::chan_end {row} {
    variable bottoms
    variable gaps
    return [align [expr {[dict get $bottoms $row] - [dict get $gaps $row] + 0.95}]]
}

# pins of a net on a row
proc ota::row_pins {row net {layer metal2}} {
    variable pins
    set found {}
    dict for {key rects} $pins {
        lassign $key owner pnet
        if {$pnet ne $net || ![string match $row.* $owner] || [string match *.ring $owner]} continue
        foreach rect $rects {
            if {[lindex $rect 0] eq $layer} {
                lappend found $rect
            }
        }
    }
    return [lsort -real -index 1 $found]
}

# comb of drops to a metal4 line
proc ota::comb {net y points {more {}}} {
    set xs $more
    foreach point $points {
        drop $net $point $y
        lappend xs [lindex $point 0]
    }
    trunk $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# metal3 riser between two metal4 lines
proc ota::riser {net x y1 y2} {
    stack $net $x $y1 3 4
    spine $net $x $y1 $y2
    stack $net $x $y2 3 4
}

proc ota::terminal {name layer x1 y1 x2 y2} {
    variable terminals
    dict set terminals $name [list $layer $x1 $y1 $x2 $y2]
}

# bands

proc ota::item_segments {what} {
    if {[string first , $what] >= 0} {
        return [split $what ,]
    }
    return [lrepeat [dict get [resistor $what] n] $what]
}

proc ota::item_size {item} {
    lassign [split [lindex $item 0] :] kind what
    if {$kind eq "cap"} {
        return [cap_size $what]
    }
    return [res_size [item_segments $what]]
}

proc ota::mirror_item {item} {
    lassign [split [lindex $item 0] :] kind what
    set names [lmap name [split $what ,] {partner $name}]
    return [list "$kind:[join $names ,]" {*}[lrange $item 1 end]]
}

proc ota::draw_item {item x top {dy 0}} {
    variable places
    set top [expr {$top + $dy}]
    lassign [split [lindex $item 0] :] kind what
    lassign [item_size $item] w h
    set key [lsearch -inline -not [split $what ,] dummy]
    if {$kind eq "cap"} {
        draw_cap $what $x [expr {$top - $h}] [lindex $item 1]
    } else {
        draw_res $key [item_segments $what] $x [expr {$top - $h}]
    }
    set places($key) [list $x [expr {$top - $h}] [expr {$x + $w}] $top]
}

proc ota::placed_items {spec half} {
    variable rowbox
    variable ring_margin
    if {[dict get $spec mode] ne "beside"} {
        return [band_items $spec $half]
    }
    set inner 0
    foreach row [dict get $spec rows] {
        lassign $rowbox($row) x1 - x2
        set inner [expr {max($inner, -$x1, $x2) + $ring_margin + 0.17}]
    }
    return [beside_items $spec $inner]
}

# band items left to right
proc ota::band_items {spec half} {
    variable gap_item
    set mode [dict get $spec mode]
    set left [dict get $spec left]
    set items {}
    set widths {}
    if {$mode eq "column"} {
        set y 0
        foreach item $left {
            lassign [item_size $item] w h
            lappend items [list $item [expr {-$half}] $y]
            set y [expr {$y - $h - $gap_item}]
        }
        set y 0
        foreach item [right_items $spec] {
            lassign [item_size $item] w h
            lappend items [list $item [expr {$half - $w}] $y]
            set y [expr {$y - $h - $gap_item}]
        }
        return $items
    }
    if {$mode eq "centre"} {
        set all [concat $left [lmap item [lreverse $left] {mirror_item $item}]]
        set total [expr {-$gap_item}]
        foreach item $all {
            set total [expr {$total + [lindex [item_size $item] 0] + $gap_item}]
        }
        set x [expr {-$total / 2}]
        foreach item $all {
            lappend items [list $item $x]
            set x [expr {$x + [lindex [item_size $item] 0] + $gap_item}]
        }
    } else {
        set x [expr {-$half}]
        foreach item $left {
            lappend items [list $item $x]
            set x [expr {$x + [lindex [item_size $item] 0] + $gap_item}]
        }
        if {$mode eq "edges"} {
            set x $half
            foreach item [right_items $spec] {
                set x [expr {$x - [lindex [item_size $item] 0]}]
                lappend items [list $item $x]
                set x [expr {$x - $gap_item}]
            }
        }
    }
    return $items
}

proc ota::right_items {spec} {
    if {[dict exists $spec right]} {
        return [dict get $spec right]
    }
    return [lmap item [dict get $spec left] {mirror_item $item}]
}

# items beside rows
proc ota::beside_items {spec inner} {
    variable gap_item
    set items {}
    set gap [expr {[dict exists $spec gap] ? [dict get $spec gap] : $gap_item}]
    set x [expr {-$inner - $gap}]
    foreach item [dict get $spec left] {
        set x [expr {$x - [lindex [item_size $item] 0]}]
        lappend items [list $item $x]
        set x [expr {$x - $gap_item}]
    }
    set x [expr {$inner + $gap}]
    foreach item [right_items $spec] {
        lappend items [list $item $x]
        set x [expr {$x + [lindex [item_size $item] 0] + $gap_item}]
    }
    return $items
}

proc ota::band_extent {spec half} {
    set x1 1e9
    set x2 -1e9
    set h 0
    foreach pair [placed_items $spec $half] {
        lassign $pair item x dy
        if {$dy eq ""} {
            set dy 0
        }
        lassign [item_size $item] w ih
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x + $w)}]
        set h [expr {max($h, $ih - $dy)}]
    }
    return [list $x1 $x2 $h]
}

# supplies

proc ota::supply_drops {row net y {top 4} {fractions 0.5}} {
    foreach pin [row_pins $row $net] {
        lassign $pin - x1 y1 x2 y2
        set yv [expr {($y1 + $y2) / 2}]
        if {$y2 - $y1 > 0.9} {
            set yv [expr {$y > $yv ? $y2 - 0.3 : $y1 + 0.3}]
        }
        set list $fractions
        if {$x2 - $x1 < 6.0} {
            set list [lindex $fractions 0]
        }
        foreach at $list {
            if {$x1 + $x2 > 0} {
                set at [expr {1 - $at}]
            }
            set x [expr {$x2 - $x1 > 0.6 ? $x1 + 0.3 + $at * ($x2 - $x1 - 0.6) : ($x1 + $x2) / 2}]
            drop $net [list [align $x] [align $yv] 2] $y $top
        }
    }
}

# ring ties of a row
proc ota::ring_drops {row net y side {top 4}} {
    variable pins
    if {![dict exists $pins "$row.ring $net"]} return
    set count [llength [dict get $pins "$row.ring $net"]]
    foreach rect [dict get $pins "$row.ring $net"] {
        lassign $rect - x1 y1 x2 y2
        set yr [expr {$side eq "top" ? $y2 - 0.085 : $y1 + 0.085}]
        foreach x [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
            # flat pad inside the ring metal1
            stack $net [align $x] [align $yr] 1 3 flat
            spine $net [align $x] [align $yr] $y
            if {$top == 4} {
                stack $net [align $x] $y 3 4
            }
        }
    }
}

proc ota::route_supplies {} {
    variable half
    variable bottoms
    variable rails
    variable places
    set left [expr {-$half - 4.5}]
    set right [expr {$half + 4.5}]
    set top 2.0
    set bottom [expr {[dict get $bottoms b2] - 2.0}]
    set rails [list $left [expr {$bottom - 3.0}] $right [expr {$top + 3.0}]]
    claim metal3 vdd $left $top $right [expr {$top + 3.0}]
    rect metal3 $left $top $right [expr {$top + 3.0}]
    claim metal3 vss $left [expr {$bottom - 3.0}] $right $bottom
    rect metal3 $left [expr {$bottom - 3.0}] $right $bottom
    set vdd_x [list [expr {-$half - 1.5}] [expr {$half + 1.5}]]
    set vss_x [list [expr {-$half - 3.5}] [expr {$half + 3.5}]]
    foreach x $vdd_x {
        wire metal3 vdd $x $top $x [expr {$bottom + 1.5}] 1.5
    }
    foreach x $vss_x {
        wire metal3 vss $x $bottom $x [expr {$top - 1.5}] 1.5
    }

    # vdd
    set rail [expr {$top + 1.5}]
    supply_drops p1 vdd $rail 3 {0.1 0.9}
    ring_drops p1 vdd $rail top 3
    set y [chan p0 10.9]
    set up [chan n3 15]
    set xl [lane p0 0]
    set xr [lane_right p0 0]
    trunk vdd $y $xl $xr 1.2
    trunk vdd $up [lindex $vdd_x 0] [lindex $vdd_x 1] 1.2
    foreach edge $vdd_x {
        stack vdd $edge $up 3 4
    }
    foreach x [list $xl $xr] {
        stack vdd $x $y 3 4
        wire metal3 vdd $x $y $x $up
        stack vdd $x $up 3 4
    }
    supply_drops p0 vdd $y 4 {0.1 0.9}
    ring_drops p0 vdd $y bottom

    # sp between the pfet rows
    set y [chan_end p1]
    lassign [row_span p2] x1 x2
    trunk sp $y $x1 $x2 1.2
    supply_drops p1 sp $y
    supply_drops p2 sp $y
    ring_drops p2 sp $y top

    # sn between the input rows
    set y [chan_end n1]
    lassign [row_span n1] x1 x2
    trunk sn $y $x1 $x2 1.2
    supply_drops n1 sn $y
    supply_drops n2 sn $y

    # vss below the output nfet row
    set y [chan n2 0.5]
    supply_trunk vss $y $vss_x
    supply_drops n2 vss $y 4 {0.2 0.8}
    supply_drops n3 vss $y 4 {0.5}
    ring_drops n2 vss $y bottom
    ring_drops n3 vss $y top

    # input row rings at their outer corners; the input pair's drops sit 1 um
    # in from its ring, clear of the output spines beside it
    variable pins
    foreach rect [dict get $pins "n1.ring vss"] {
        lassign $rect - x1 y1 x2 y2
        set inset [expr {$x1 < 0 && $x2 > 0 ? 1.0 : 0.4}]
        set corners [list [expr {$x1 + $inset}] [expr {$x2 - $inset}]]
        if {$x1 > 0} {
            set corners [lrange $corners 1 1]
        } elseif {$x2 < 0} {
            set corners [lrange $corners 0 0]
        }
        foreach x $corners {
            stack vss [align $x] [align [expr {$y1 + 0.085}]] 1 3 flat
            spine vss [align $x] [align [expr {$y1 + 0.085}]] $y
            stack vss [align $x] $y 3 4
        }
    }

    # vss below the first band
    set y [chan b1 1]
    trunk vss $y [lindex $vss_x 0] [lindex $vss_x 1] 1.2
    foreach x $vss_x {
        stack vss $x $y 3 4
    }
}

# trunk under the side capacitors on metal2
proc ota::supply_trunk {net y straps} {
    variable places
    set inner [expr {-[lindex $places(CMA) 2] - 2.0}]
    trunk $net $y [expr {-$inner}] $inner 1.2
    foreach side {-1 1} {
        set x [expr {$side * $inner}]
        set edge [expr {$side < 0 ? [lindex $straps 0] : [lindex $straps 1]}]
        stack $net $x $y 2 4
        stack $net [expr {$x - $side * 0.4}] $y 2 4
        wire metal2 $net $x $y $edge $y 1.2
        stack $net $edge $y 2 3
    }
}

proc ota::row_span {row} {
    variable rowbox
    variable ring_margin
    lassign $rowbox($row) x1 - x2
    set grow [expr {$ring_margin + 0.17}]
    return [list [expr {$x1 - $grow}] [expr {$x2 + $grow}]]
}

# lanes beside a row, the same distance on both sides
proc ota::lane {row i} {
    lassign [row_span $row] x1 x2
    return [align [expr {-max(-$x1, $x2) - 0.6 - 0.8 * $i}]]
}

proc ota::lane_right {row i} {
    return [expr {-[lane $row $i]}]
}

# whole-cell point outside a mirror block
proc ota::real {point} {
    lassign $point x y level
    return [list [X $x] $y $level]
}

proc ota::xof {point} {
    return [lindex $point 0]
}

proc ota::yof {point} {
    return [lindex $point 1]
}

# gate strap led out sideways on metal1
proc ota::stub {device net index side {length 1.1}} {
    set point [pt $device $net $index [expr {$side eq "l" ? "L" : "R"}]]
    set y [yof $point]
    set end [expr {$side eq "l" ? [xof $point] - $length : [xof $point] + $length}]
    wire metal1 $net [xof $point] $y $end $y 0.5
    return [list [align $end] $y 1]
}

# first stage output, compensation, output stage
proc ota::route_outputs {} {
    variable places
    mirror {
        # o1 between the cascode and steering pfets
        set x [expr {([xof [pt MPCA o1a 0 r]] + [xof [pt MPSA dpa 0 l]]) / 2}]
        set top [yof [pt MP5A o1a 0]]
        set y0 [chan p0 0]
        spine o1a $x $top $y0
        branch o1a [pt MP5A o1a 0 r] $x
        branch o1a [pt MP5A o1a 2 r] $x
        stack o1a $x [yof [pt MPJA o1a 0]] 2 3
        stack o1a $x [yof [pt MPJA o1a 1]] 2 3
        branch o1a [pt MPCA o1a 0 r] $x
        branch o1a [pt MPCA o1a 1 r] $x
        branch o1a [pt MNCA o1a 0 l] $x
        branch o1a [pt MNCA o1a 1 l] $x
        branch o1a [pt CC6A o1a 0 r] $x
        branch o1a [pt RZA o1a 0 0.9] $x
        set y [chan n3 8]
        stack o1a $x $y 3 4
        trunk o1a $y $x [xof [pt MPXA o1a 0 r]]
        drop o1a [pt MPXA o1a 0 r] $y
        stack o1a $x $y0 3 4
        set strip [pt CAA o1a 0 L]
        set ex [expr {[lindex $places(CAA) 0] - 1.8}]
        trunk o1a $y0 $ex $x
        riser o1a $ex $y0 [yof $strip]
        wire metal4 o1a $ex [yof $strip] [xof $strip] [yof $strip]
        drop o1a [pt RAA o1a 0 c b] $y0

        # outputs
        set x [expr {[lindex $places(CMA) 2] + 1.75}]
        set ledge [pt CMA outp 0 r]
        set low [yof [pt MN6A outp 1]]
        spine outp $x [yof [pt MP5A outp 0]] $low
        branch outp [pt MP5A outp 0 r] $x
        branch outp [pt MP5A outp 1 r] $x
        wire metal3 outp [xof $ledge] [yof $ledge] $x [yof $ledge]
        branch outp [pt MN6A outp 0 r] $x
        branch outp [pt MN6A outp 1 r] $x

        # output nfet gates
        set gx [xof [pt MN6A g6a 1 0.0]]
        set y [yof [pt MN6A g6a 2]]
        stack g6a $gx [yof [pt MN6A g6a 1]] 1 3
        stack g6a $gx $y 1 3
        spine g6a $gx [yof [pt MN6A g6a 1]] $y
        set lx [expr {[lindex $places(CMA) 2] + 0.8}]
        branch g6a [list $gx $y 3] $lx
        set ledge [pt CC6A g6a 0 r]
        spine g6a $lx $y [yof $ledge]
        wire metal3 g6a [xof $ledge] [yof $ledge] $lx [yof $ledge]
        set rb [pt RB6A g6a 0 c t]
        spine g6a [xof $rb] [yof $rb] [yof [pt CC6A g6a 0 c]]
        stack g6a [xof $rb] [yof $rb] 1 3

        # zero resistor to the Miller capacitor
        set cz [pt RZA cza 0 0.1]
        set y [expr {[lindex $places(CMA) 1] - 1.5}]
        drop cza $cz $y
        set sx [xof [pt CMA cza 0 r]]
        trunk cza $y $sx [xof $cz]
        wire metal4 cza $sx $y $sx [yof [pt CMA cza 0 r]]
    }

    # outputs leave through the top edge
    variable rails
    set edge [lindex $rails 3]
    set x [expr {[lindex $places(CMA) 2] + 1.75}]
    foreach net {outp outn} side {-1 1} {
        set xs [expr {$side * abs($x)}]
        set y [yof [pt MP5A outp 0]]
        wire metal4 $net $xs $y $xs $edge
        terminal $net metal4 [expr {$xs - 0.25}] [expr {$edge - 1.0}] [expr {$xs + 0.25}] $edge
    }
}

# input pair drains and tails
proc ota::route_first {} {
    mirror {
        set x [expr {([xof [pt MNCA dna 0 r]] + [xof [pt MNSA dna 0 l]]) / 2}]
        set points [list [pt MNCA dna 0 r] [pt MNCA dna 1 r] [pt MNSA dna 0 l] [pt MNSA dna 1 l] \
            [pt MNSA dna 2 l] [pt MNSA dna 3 l] [pt MN1 dna 0 l] [pt MN1 dna 1 l]]
        set ys [lmap point $points {yof $point}]
        spine dna $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
        foreach point $points {
            branch dna $point $x
        }

        set x [expr {([xof [pt MPSA dpa 0 r]] + [xof [pt MP3 dpa b0 l]]) / 2}]
        set points [list [pt MPSA dpa 0 r] [pt MPSA dpa 1 r] [pt MPSA dpa 2 r] [pt MPSA dpa 3 r] \
            [pt MP3 dpa b0 l] [pt MP3 dpa b1 l] [pt MPCA dpa 0 r] [pt MPCA dpa 1 r]]
        set ys [lmap point $points {yof $point}]
        spine dpa $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
        foreach point $points {
            branch dpa $point $x
        }
    }

    # coupled pfet gates
    set x [lane p2 1]
    set y [yof [pt MP3 gpa 0]]
    stack gpa {*}[lrange [pt MP3 gpa 0 0.5] 0 1] 1 4
    stack gpa {*}[lrange [pt MP3 gpa 1 0.5] 0 1] 1 4
    trunk gpa $y [xof [pt MP3 gpa 1 0.5]] $x
    drop gpa [pt MP3 gpa 2 0.1] $y
    stack gpa $x $y 3 4
    spine gpa $x $y [chan p0 4]
    stack gpa $x [chan p0 4] 3 4

    set x [lane_right p2 2]
    set y [yof [pt MP3 gpb 1]]
    stack gpb {*}[lrange [pt MP3 gpb 1 0.5] 0 1] 1 4
    stack gpb {*}[lrange [pt MP3 gpb 2 0.5] 0 1] 1 4
    trunk gpb $y [xof [pt MP3 gpb 1 0.5]] $x
    drop gpb [pt MP3 gpb 0 0.9] $y
    stack gpb $x $y 3 4
    spine gpb $x $y [chan p0 4]
    stack gpb $x [chan p0 4] 3 4
}

# bias mirrors and common-mode loop
proc ota::route_bias {} {
    variable places
    variable rails
    variable flip
    set left [lindex $rails 0]
    set right [lindex $rails 2]

    # bench current
    set y [chan n2 4]
    set bar [yof [pt MNB ibias g0 L]]
    wire metal1 ibias [xof [pt MNB ibias g0 L]] $bar [xof [pt MNE ibias g0 R]] $bar 0.5
    set x [expr {([xof [pt MNP1 ibias g0 R]] + [xof [pt MNP2 ibias g0 L]]) / 2}]
    set points [list [list [align $x] $bar 1]]
    set gate [pt MN0 ibias 0 0.0]
    stack ibias {*}[lrange [pt MN0 ibias 1 0.0] 0 1] 1 3
    lappend points $gate
    set x [lane p0 1]
    comb ibias $y $points $x
    riser ibias $x $y [chan p0 7]
    trunk ibias [chan p0 7] $left $x
    set yp [chan p0 7]
    terminal ibias metal4 $left [expr {$yp - 0.25}] [expr {$left + 1.0}] [expr {$yp + 0.25}]

    # pfet mirror reference pb
    comb pb [chan n3 0] [list [pt MPB pb b0 c t] [stub MPM7 pb g0 l] [stub MPSR pb g0 l] \
        [stub MBS pb g0 l] [pt MNP1 pb b0 c b]]

    # vbp network
    set x [lane p0 3]
    set y [chan n3 12]
    comb vbp $y [list [pt MNP2 vbp b0 c b] [pt RVB vbp 0 c]] $x
    riser vbp $x $y [chan p0 5]
    set dx [expr {[lindex $places(RBB) 2] + 1.2}]
    comb vbp [chan p0 5] [list [pt RBA vbp 0 c t] [pt RBB vbp 0 c t]] [list $x $dx]
    set yb [chan b1 5]
    riser vbp $dx [chan p0 5] $yb
    set cv [pt CVB vbp 0 c]
    trunk vbp $yb [xof $cv] $dx
    wire metal4 vbp [xof $cv] $yb [xof $cv] [yof $cv]

    # cascode gate levels
    mirror {
        set x [xof [pt MPCA vcp g0 0.02]]
        stack vcp $x [yof [pt MPCA vcp g1]] 1 3
        drop vcp [pt MPCA vcp g0 0.02] [chan p2 2]
    }
    set x [lane p0 10]
    set end [expr {-[xof [pt MPCA vcp g0 0.02]]}]
    trunk vcp [chan p2 2] [expr {min($x, -$end)}] $end
    riser vcp $x [chan p2 2] [chan n3 1]
    comb vcp [chan n3 1] [list [pt MNP3 vcp b0 c b] [pt RCP vcp 0 c]] $x

    mirror {
        drop vpx [pt MPCR vpx b0 c b] [chan p2 7]
    }
    set x [lane p0 11]
    set end [expr {-[xof [pt MPCR vpx b0 c b]]}]
    trunk vpx [chan p2 7] [expr {min($x, -$end)}] $end
    riser vpx $x [chan p2 7] [chan n2 2]
    comb vpx [chan n2 2] [list [pt RCP vpx 0 c]] $x

    mirror {
        set x [xof [pt MNCA vcn g0 0.5]]
        stack vcn $x [yof [pt MNCA vcn g1]] 1 3
        spine vcn $x [yof [pt MNCA vcn g1]] [yof [pt MNCA vcn g0]]
        drop vcn [pt MNCA vcn g0 0.5] [chan p2 5]
    }
    set x [lane p0 8]
    trunk vcn [chan p2 5] $x [expr {-[xof [pt MNCA vcn g0 0.5]]}]
    riser vcn $x [chan p2 5] [chan n3 3]
    stack vcn $x [chan n2 5] 3 4
    comb vcn [chan n2 5] [list [pt RCN vcn 0 c]] $x
    comb vcn [chan n3 3] [list [pt MPM7 vcn b0 c t]] $x

    set x [lane n1 2]
    branch vnx [pt MNCR vnx g0 L] $x
    riser vnx $x [yof [pt MNCR vnx g0 L]] [chan n3 4]
    comb vnx [chan n3 4] [list [pt RCN vnx 0 c]] $x

    mirror {
        set x [xof [pt MPSA vtap g0 0.25]]
        foreach index {1 2 3} {
            stack vtap $x [yof [pt MPSA vtap g$index]] 1 3
        }
        drop vtap [pt MPSA vtap g0 0.25] [chan p2 3]
    }
    set x [lane p0 7]
    trunk vtap [chan p2 3] $x [expr {-[xof [pt MPSA vtap g0 0.25]]}]
    riser vtap $x [chan p2 3] [chan n3 6]
    stack vtap $x [chan n2 6] 3 4
    comb vtap [chan n2 6] [list [pt RVB vtap 0 c]] $x
    comb vtap [chan n3 6] [list [pt RVA vtap 0 c]] $x

    # the diode's gates join its drain drop, because an even finger count
    # leaves no drain stripe at either end of a gate strap
    set points [lmap index {0 1 2} {pt MPV vpv b$index r t}]
    foreach index {0 1 2} {
        stack vpv [xof [lindex $points 0]] [yof [pt MPV vpv g$index]] 1 3
    }
    comb vpv [chan n2 13] [concat $points [list [pt RVA vpv 0 c]]]

    # steering reference
    set x [lane n1 0]
    comb vst [chan n3 2] [list [pt MPSR vst b0 c t] [pt MNSR vst b0 c b]] $x
    riser vst $x [chan n3 2] [chan p2 6]
    mirror {
        set x [xof [pt MNSA vst g0 0.8]]
        foreach index {1 2 3} {
            stack vst $x [yof [pt MNSA vst g$index]] 1 3
        }
        spine vst $x [yof [pt MNSA vst g3]] [yof [pt MNSA vst g0]]
        drop vst [pt MNSA vst g0 0.8] [chan p2 6]
    }
    trunk vst [chan p2 6] [lane n1 0] [expr {-[xof [pt MNSA vst g0 0.8]]}]
    comb ssr [chan n2 10] [list [pt MNSR ssr b0 c t] [pt RSR ssr 0 c]]

    # constant-gm reference
    set nbb {}
    set nba {}
    set sbb {}
    mirror {
        lappend nbb [real [stub MPT6A nbb g0 l]] [real [pt MBB nbb b0 c b]]
        lappend nba [real [stub MBB nba g0 l]]
        lappend sbb [real [pt MBB sbb b0 c t]]
    }
    lappend nbb [pt MBC nbb b0 c t] [stub MBC nbb g0 r] [stub MBD nbb g0 l]
    comb nbb [chan n3 10] $nbb
    lappend nba [pt MBA nba b0 c b] [pt MBD nba b0 c t] [pt MBS nba b0 c t]
    comb nba [chan n3 4] $nba
    lappend sbb [pt RBT sbb 0 c]
    comb sbb [chan n2 9] $sbb
    variable pins
    foreach net {sxa sxb} device {MPT6A MPT6B} pair {MPXA MPXB} at {l r} k {11 12} end {L R} {
        lassign [lindex [dict get $pins "p0.ring $net"] 0] - x1 y1 x2 y2
        set ring [list [align [expr {($x1 + $x2) / 2}]] [align [expr {$y2 - 0.085}]] 1]
        comb $net [chan n3 $k] [list [pt $device $net b0 c t] [pt $pair $net b0 $at t] $ring \
            [pt RX $net 0 $end]]
    }
    mirror {
        set x [lane p0 4]
        branch nb6a [pt MND6A nb6a b0 c t] $x
        riser nb6a $x [yof [pt MND6A nb6a b0 c t]] [chan p0 [expr {$flip ? 2 : 1}]]
    }
    comb nb6a [chan p0 1] [list [pt RB6A nb6a 0 c t] [pt MPXB nb6a b0 c b]] [lane p0 4]
    comb nb6b [chan p0 2] [list [pt RB6B nb6b 0 c t] [pt MPXA nb6b b0 c b]] [lane_right p0 4]

    # output replica
    set cmr {}
    mirror {
        lappend cmr [real [pt MP5RA cmr b0 c t]] [real [pt MNR cmr b0 c b]] \
            [real [stub MNRM cmr g0 r]]
    }
    comb cmr [chan n3 6] $cmr
    set om {}
    mirror {
        lappend om [real [pt MP5RA om g1 L]] [real [pt RAA om 0 c t]] [real [pt CAA om 0 c]]
    }
    comb om [chan p0 3] $om

    # error amplifier
    set x [lane p0 9]
    set e1 {}
    mirror {
        lappend e1 [real [pt MPG e1 g0 0.5]]
    }
    lappend e1 [pt MPEB e1 b0 c t] [pt MNEB e1 b0 c b]
    comb e1 [chan n3 9] $e1 $x
    riser e1 $x [chan n3 9] [chan p0 6]
    set dx [expr {[lindex $places(RBA) 0] - 1.2}]
    trunk e1 [chan p0 6] $dx $x
    riser e1 $dx [chan p0 6] [chan b1 4]
    set ce [pt CE e1 0 0.6]
    trunk e1 [chan b1 4] $dx [xof $ce]
    wire metal4 e1 [xof $ce] [chan b1 4] [xof $ce] [yof $ce]
    comb ed [chan n3 7] [list [pt MPEA ed b0 c t] [stub MPEA ed g0 l] [stub MPEB ed g0 r] \
        [pt MNEA ed b0 c b]]
    set cmo {}
    mirror {
        lappend cmo [real [pt MNRM cmo b0 l b]] [real [pt MPG cmo b0 r t]]
        set x [xof [pt MPD cmo b0 l]]
        stack cmo $x [yof [pt MPD cmo b0 l]] 2 3
        spine cmo $x [yof [pt MPD cmo b0 l]] [yof [pt MPG cmo b0 l]]
        stack cmo $x [yof [pt MPG cmo b0 l]] 2 3
    }
    # tail and pull-up gates
    set mx [xof [pt MP4 cmo 0 0.35]]
    foreach index {0 1} {
        set y [yof [pt MPJA cmo $index]]
        set end [xof [pt MPJA cmo $index R]]
        stack cmo [expr {$end - 0.3}] $y 1 4
        stack cmo [expr {0.3 - $end}] $y 1 4
        trunk cmo $y [expr {$end - 0.3}] [expr {0.3 - $end}]
        stack cmo $mx $y 3 4
    }
    foreach index {0 1 2 3} {
        stack cmo $mx [yof [pt MP4 cmo $index]] 1 3
    }
    spine cmo $mx [yof [pt MP4 cmo 0]] [yof [pt MP4 cmo 3]]
    set x [lane p0 13]
    comb cmo [chan n3 5] $cmo $x
    stack cmo $x [chan n3 5] 3 4
    spine cmo $x [chan n3 5] [yof [pt MPJA cmo 1]]
    stack cmo $x [yof [pt MPJA cmo 1]] 1 3
}

# inputs, coupled gates, sense network, ports
proc ota::route_io {} {
    variable places
    variable rails
    variable half
    variable flip
    lassign $rails left bottom right top

    # inputs and their coupling capacitors
    set x [lane p0 2]
    set y [chan p0 10]
    comb inp [chan p2 4] [list [pt MN1 inp 0 c] [pt MN1 inp 1 c] [pt MN1 inp 2 0.2]] $x
    riser inp $x [chan p2 4] $y
    trunk inp $y $left $x
    set strip [pt CINA inp 0 0.2]
    wire metal4 inp [xof $strip] $y [xof $strip] [yof $strip]
    terminal inp metal4 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]

    set x [lane_right p0 2]
    set y [chan p0 9]
    comb inn [chan n1 0] [list [pt MN1 inn 1 c] [pt MN1 inn 2 c] [pt MN1 inn 0 0.8]] $x
    riser inn $x [chan n1 0] $y
    set strip [pt CINB inn 0 0.8]
    trunk inn $y $left [expr {max($x, [xof $strip])}]
    wire metal4 inn [xof $strip] $y [xof $strip] [yof $strip]
    terminal inn metal4 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]

    # coupled gate far ends
    mirror {
        set dx [expr {[lindex $places(RBA) 0] - 2.0}]
        trunk gpa [chan p0 4] [lane p2 [expr {$flip ? 2 : 1}]] $dx
        riser gpa $dx [chan p0 4] [chan b1 3]
        comb gpa [chan b1 3] [list [pt RBA gpa 0 c b] [pt CINA gpa 0 0.5]] $dx
    }

    # capacitor plates on the supplies
    set ledge [pt CE vss 0 0.5]
    wire metal3 vss [xof $ledge] [yof $ledge] [xof $ledge] [expr {$bottom + 1.5}] 1.0
    set ledge [pt CVB vdd 0 0.5]
    set x [expr {$half + 1.5}]
    stack vdd [xof $ledge] [yof $ledge] 3 4
    trunk vdd [yof $ledge] [xof $ledge] $x 1.0
    stack vdd $x [yof $ledge] 3 4

    # sense network
    set yc [expr {[lindex $places(RSA) 1] - 1.2}]
    set ys [expr {$yc - 0.85}]
    set yn [expr {$yc - 1.7}]
    set xc [expr {([lindex $places(RSA) 2] + [lindex $places(CSB) 0]) / 2}]
    comb cms [chan n2 11] [list [pt MNEA cms g0 c]] [lane_right p0 1]
    riser cms [lane_right p0 1] [chan n2 11] [chan p0 7]
    trunk cms [chan p0 7] [lane_right p0 1] $xc
    riser cms $xc [chan p0 7] $yc
    comb cms $yc [list [pt RSA cms 0 c b] [pt RSA cms 1 c b] [pt CSA cms 0 0.5] [pt CSB cms 0 0.5]] $xc

    set xs [expr {[lindex $places(CSA) 2] + 1.5}]
    set strip [pt CSA senp 0 0.5]
    wire metal4 senp [xof $strip] [yof $strip] [xof $strip] [chan b1 7]
    trunk senp [chan b1 7] [xof $strip] $xs
    riser senp $xs [chan b1 7] $ys
    comb senp $ys [list [pt RSA senp 0 c b]] [list $xs $right]
    terminal senp metal4 [expr {$right - 1.0}] [expr {$ys - 0.25}] $right [expr {$ys + 0.25}]

    set xn [expr {$xs + 1.7}]
    set strip [pt CSB senn 0 0.5]
    wire metal4 senn [xof $strip] [yof $strip] [xof $strip] [chan b1 5]
    trunk senn [chan b1 5] $xn [xof $strip]
    riser senn $xn [chan b1 5] $yn
    comb senn $yn [list [pt RSA senn 0 c b]] [list $xn $right]
    terminal senn metal4 [expr {$right - 1.0}] [expr {$yn - 0.25}] $right [expr {$yn + 0.25}]

    # common-mode reference
    set x [lane_right p0 3]
    comb vcm [chan n2 12] [list [pt MNEB vcm g0 c]] $x
    riser vcm $x [chan n2 12] [chan p0 8]
    trunk vcm [chan p0 8] $x $right
    set y [chan p0 8]
    terminal vcm metal4 [expr {$right - 1.0}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]

    # resistor rings to the nearest supply
    variable pins
    dict for {key rects} $pins {
        lassign $key owner net
        if {$net ne "vss" || ![string match *.ring $owner] || [string match {[pn][0-9].ring} $owner]} continue
        set name [string range $owner 0 end-5]
        foreach rect $rects {
            lassign $rect - x1 y1 x2 y2
            if {$y1 > [lindex $places(RAA) 1] - 1 && $y2 < [lindex $places(RAA) 3] + 1} {
                set side bottom
                set to [chan b1 1]
            } elseif {$y2 < [lindex $places(RAA) 1]} {
                set side bottom
                set to [expr {$bottom + 1.5}]
            } else {
                set side top
                set to [chan n2 0.5]
            }
            set yr [expr {$side eq "top" ? $y2 - 0.085 : $y1 + 0.085}]
            # one tie, at the outer corner
            foreach x [list [expr {$x1 + $x2 < 0 ? $x1 + 0.4 : $x2 - 0.4}]] {
                stack vss [align $x] [align $yr] 1 3 flat
                spine vss [align $x] [align $yr] $to
                if {$to != $bottom + 1.5} {
                    stack vss [align $x] $to 3 4
                }
            }
        }
    }

    terminal vdd metal3 $left [expr {$top - 3.0}] $right $top
    terminal vss metal3 $left $bottom $right [expr {$bottom + 3.0}]
}

proc ota::route {} {
    route_supplies
    route_outputs
    route_first
    route_bias
    route_io
    route_degeneration
}

# degeneration pair below the sense network
proc ota::route_degeneration {} {
    variable places
    set l1 [expr {[lindex $places(CINB) 2] + 1.5}]
    set l2 [expr {$l1 + 0.8}]
    set l3 [expr {[lindex $places(RAB) 2] + 1.6}]

    # sources down the right side
    comb sea [chan n3 1] [list [pt MNEA sea b0 c b]] $l1
    riser sea $l1 [chan n3 1] [chan b1 4]
    comb sea [chan b1 4] [list [pt RSEA sea 0 c]] $l1
    comb seb [chan n3 3] [list [pt MNEB seb b0 c b]] $l2
    riser seb $l2 [chan n3 3] [chan b1 6]
    comb seb [chan b1 6] [list [pt RSEA seb 0 c]] $l2

    # the tail leaves the bias row in its one free column
    set jog [expr {[xof [pt MNRM cmo b0 l b]] + 1.15}]
    comb se [chan n3 3] [list [pt MNE se b0 c b]] $jog
    riser se $jog [chan n3 3] [chan n3 13]
    trunk se [chan n3 13] $jog $l3
    stack se $l3 [chan n3 13] 3 4
    set bar [yof [pt RSEA se 0 c]]
    spine se $l3 [chan n3 13] $bar
    stack se $l3 $bar 2 3
    stack se [xof [pt RSEA se 0 c]] $bar 1 2
    stack se [xof [pt RSEA se 1 c]] $bar 1 2
    wire metal2 se $l3 $bar [xof [pt RSEA se 1 c]] $bar
}

# every finger placed once
proc ota::check_fingers {} {
    variable rows
    variable mos
    set count {}
    foreach {row spec} $rows {
        foreach block [row_blocks $spec] {
            foreach part [lindex $block 0] {
                foreach name [dict get [lindex $part 1] devices] {
                    dict incr count $name
                }
            }
        }
    }
    foreach {device model width length fingers drain gate source} $mos {
        set placed [expr {[dict exists $count $device] ? [dict get $count $device] : 0}]
        if {$placed != $fingers} {
            error "$device has $fingers fingers and $placed placed"
        }
    }
}

proc ota::draw {} {
    variable rows
    variable bands
    variable gap_row
    variable gap_item
    variable rowbox
    variable ring_margin
    variable bottoms
    variable gaps
    variable half
    variable pins
    variable shapes
    variable keepout
    set pins {}
    set bottoms {}
    set gaps {}
    array unset shapes
    array unset keepout
    load ota
    box values 0 0 0 0
    foreach {row spec} $rows {
        foreach block [row_blocks $spec] {
            block_size [lindex $block 0]
        }
    }
    foreach {band spec} $bands {
        foreach item [concat [dict get $spec left] [right_items $spec]] {
            item_size $item
            item_size [mirror_item $item]
        }
    }
    check_fingers
    load ota

    # rows
    set grow [expr {$ring_margin + 0.17}]
    set y 0
    set half 0
    foreach {row spec} $rows {
        set bottom [draw_row $row $spec $y]
        dict set bottoms $row $bottom
        lassign $rowbox($row) x1 - x2
        set half [expr {max($half, -$x1 + $grow, $x2 + $grow)}]
        set gap [expr {[dict exists $spec gap] ? [dict get $spec gap] : $gap_row}]
        dict set gaps $row $gap
        set y [expr {$bottom - $gap}]
    }

    # cell width from the widest row or band
    foreach {band spec} $bands {
        if {[dict get $spec mode] eq "column"} {
            set inner 0
            foreach other [dict get $spec clear] {
                lassign [band_extent [dict get $bands $other] 0] x1 x2
                set inner [expr {max($inner, -$x1, $x2)}]
            }
            set width 0
            foreach item [concat [dict get $spec left] [right_items $spec]] {
                set width [expr {max($width, [lindex [item_size $item] 0])}]
            }
            set half [expr {max($half, $inner + $gap_item + $width)}]
        } elseif {[dict get $spec mode] eq "edges"} {
            set inner 0
            set top 1e9
            foreach anchor [dict get $spec below] {
                if {[dict exists $bottoms $anchor]} {
                    set top [expr {min($top, [dict get $bottoms $anchor] - $gap_row)}]
                }
            }
            set height 0
            foreach item [dict get $spec left] {
                set height [expr {max($height, [lindex [item_size $item] 1])}]
            }
            foreach {row -} $rows {
                lassign $rowbox($row) x1 y1 x2 y2
                if {$y2 + $grow > $top - $height && $y1 - $grow < $top} {
                    set inner [expr {max($inner, -$x1 + $grow, $x2 + $grow)}]
                }
            }
            set widths {}
            foreach list [list [dict get $spec left] [right_items $spec]] {
                set width [expr {-$gap_item}]
                foreach item $list {
                    set width [expr {$width + [lindex [item_size $item] 0] + $gap_item}]
                }
                lappend widths $width
            }
            lassign $widths wl wr
            if {$inner > 0} {
                set half [expr {max($half, $inner + $gap_item + max($wl, $wr))}]
            }
            set half [expr {max($half, ($wl + $wr + $gap_item) / 2)}]
        } elseif {[dict get $spec mode] eq "beside"} {
            lassign [band_extent $spec 0] x1 x2
            set half [expr {max($half, -$x1, $x2)}]
        } else {
            # a centred band keeps a riser lane outside its outer items
            lassign [band_extent $spec 0] x1 x2
            set half [expr {max($half, -$x1 + 4.0, $x2 + 4.0)}]
        }
    }

    foreach {band spec} $bands {
        set top 1e9
        set gap [expr {[dict exists $spec gap] ? [dict get $spec gap] : $gap_row}]
        if {[dict exists $spec at]} {
            set top [expr {[lindex $rowbox([dict get $spec at]) 3] + $grow}]
        } else {
            foreach anchor [dict get $spec below] {
                set top [expr {min($top, [dict get $bottoms $anchor] - $gap)}]
            }
        }
        lassign [band_extent $spec $half] - - height
        foreach pair [placed_items $spec $half] {
            draw_item {*}$pair $top
        }
        dict set bottoms $band [expr {$top - $height}]
        if {[dict exists $spec below]} {
            foreach anchor [dict get $spec below] {
                if {![dict exists $gaps $anchor]} {
                    dict set gaps $anchor $gap
                }
            }
        }
    }
    route

    # ports in the schematic's order
    variable terminals
    set ports {inp inn outp outn senp senn vcm ibias vdd vss}
    foreach name $ports {
        lassign [dict get $terminals $name] layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        pin $name $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }

    # inner nets named as in the schematic, so that the extraction keeps
    # the names for probes and for the schematic sections' wiring loads
    set named $ports
    foreach layer {metal1 metal2 metal3 metal4} {
        if {![info exists shapes($layer)]} continue
        foreach shape $shapes($layer) {
            lassign $shape net x1 y1 x2 y2
            if {$net in $named || [string match *.* $net]} continue
            lappend named $net
            pin $net $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0
        }
    }
}

# mim unit with its strip on one side and a tab

proc unit {x y s side reach} {
    global strip
    set t [expr {$strip * $s}]
    set a [expr {$x + $s}]
    set b [expr {$y + $s}]
    set cx [expr {$x + $s / 2.0}]
    set cy [expr {$y + $s / 2.0}]
    rect mimcap $x $y $a $b
    switch $side {
        n {
            set c [list [expr {$x + 0.2}] [expr {$b - 0.2 - $t}] [expr {$a - 0.2}] [expr {$b - 0.2}]]
            rect metal4 [expr {$cx - 0.25}] [lindex $c 1] [expr {$cx + 0.25}] [expr {$b + $reach}]
            set end [list $cx [expr {$b + $reach - 0.25}]]
        }
        s {
            set c [list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$a - 0.2}] [expr {$y + 0.2 + $t}]]
            rect metal4 [expr {$cx - 0.25}] [expr {$y - $reach}] [expr {$cx + 0.25}] [lindex $c 3]
            set end [list $cx [expr {$y - $reach + 0.25}]]
        }
        e {
            set c [list [expr {$a - 0.2 - $t}] [expr {$y + 0.2}] [expr {$a - 0.2}] [expr {$b - 0.2}]]
            rect metal4 [lindex $c 0] [expr {$cy - 0.25}] [expr {$a + $reach}] [expr {$cy + 0.25}]
            set end [list [expr {$a + $reach - 0.25}] $cy]
        }
        w {
            set c [list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $t}] [expr {$b - 0.2}]]
            rect metal4 [expr {$x - $reach}] [expr {$cy - 0.25}] [lindex $c 2] [expr {$cy + 0.25}]
            set end [list [expr {$x - $reach + 0.25}] $cy]
        }
    }

    # metal4 passes the cut field by 0.06 along the strip and 0.01 across it,
    # which KLayout needs on the narrowest strip
    lassign $c x1 y1 x2 y2
    if {$side in {n s}} {
        rect metal4 [expr {$x1 - 0.06}] [expr {$y1 - 0.01}] [expr {$x2 + 0.06}] [expr {$y2 + 0.01}]
    } else {
        rect metal4 [expr {$x1 - 0.01}] [expr {$y1 - 0.06}] [expr {$x2 + 0.01}] [expr {$y2 + 0.06}]
    }
    rect mimcc {*}$c
    return $end
}

# even spread of n marks
proc pattern {bit n cols} {
    set row {}
    for {set c 0} {$c < $cols} {incr c} {
        lappend row [expr {($c + 1) * $n / $cols > $c * $n / $cols ? $bit : "f"}]
    }
    return $row
}

# switch devices and their straps

proc switchdev {type w nf x ybit ytrunk yline} {
    global ytop yv

    # finger pitch and offsets of the generator's cells for these options
    if {$type eq "nfet_03v3_nvt"} {
        set p 0.79
        set half [expr {$nf * $p / 2 + 0.995}]
        set top [expr {$w / 2 + 1.135}]
        set dy 0.155
        set gy [expr {-$w / 2 - 0.12}]
        place [expr {$x + $half}] [expr {$ytop - $top}] $type w $w l 0.5 nf $nf guard 1 topc 0 botc 1 viagt 100
    } else {
        set p 0.64
        set half [expr {$nf * $p / 2 + 0.835}]
        set top [expr {$w / 2 + 0.92}]
        set dy 0.18
        set gy [expr {-$w / 2 - 0.14}]
        place [expr {$x + $half}] [expr {$ytop - $top}] $type w $w l 0.35 nf $nf guard 1 topc 0 botc 1 viagb 100
        foreach xs [list [expr {$x + 0.3}] [expr {$x + 2 * $half - 1.3}]] {
            rect metal1 $xs [expr {$yv + 1.0}] [expr {$xs + 1.0}] [expr {$ytop - $top - $w / 2 - 0.6}]
        }
    }
    set xc [expr {$x + $half}]
    set yc [expr {$ytop - $top}]
    set ymid [expr {$yc + $dy}]

    # bit stripes rise on metal2 to the bit's trunk and plate stripes on
    # metal3 to the plate's trunk, from the top end of the stripes, so that
    # the two combs run side by side as briefly as possible
    set yd [expr {max($ymid, $ymid + $w / 2 - 0.3)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xc + ($k - $nf / 2.0) * $p}]
        via via1 $xs $yd
        if {$k % 2 == 0} {
            rect metal2 [expr {$xs - 0.13}] $yd [expr {$xs + 0.13}] $ybit
            via via2 $xs $ybit
            via via3 $xs $ybit
        } else {
            via via2 $xs $yd
            rect metal3 [expr {$xs - 0.15}] $yd [expr {$xs + 0.15}] $ytrunk
            via via3 $xs $ytrunk
        }
    }

    set yg [expr {$yc + $gy}]
    set g0 [expr {$xc - ($nf - 1) * $p / 2.0}]

    # li and metal1 over every gate of the native switch, tied to the gate
    # strap: the gate's static level then stands between the bit and plate
    # stripes, whose direct coupling would add to the bank when the bit is
    # off (the pfet's finger pitch leaves no room for them)
    if {$type eq "nfet_03v3_nvt"} {
        for {set k 0} {$k < $nf} {incr k} {
            set xs [expr {$g0 + $k * $p}]
            rect locali [expr {$xs - 0.085}] [expr {$yg - 0.1}] [expr {$xs + 0.085}] [expr {$ymid + $w / 2 + 0.1}]
            rect metal1 [expr {$xs - 0.07}] [expr {$yg - 0.1}] [expr {$xs + 0.07}] [expr {$ymid + $w / 2 + 0.1}]
        }
    }
    rect metal1 [expr {$g0 - 0.2}] [expr {$yg - 0.115}] [expr {$g0 + ($nf - 1) * $p + 0.2}] [expr {$yg + 0.115}]
    via via1 $g0 $yg
    rect metal2 [expr {$g0 - 0.13}] $yg [expr {$g0 + 0.13}] $yline
    via via2 $g0 $yline
    return [list [expr {$x + 2 * $half}] $g0]
}

# resistor from its bottom head at yb; returns the top head's top
proc resistor {x yb l} {
    global rw
    set lb [expr {$l - 0.16}]
    place $x [expr {$yb + $lb / 2 + 2.1}] res_high_po_5p73 w $rw l $l guard 1 viagl 100 viagr 100
    return [expr {$yb + $lb + 4.2}]
}

proc gateline {j} { global yv; expr {$yv - 0.6 - 0.8 * $j} }
proc codeline {i} { global yv; expr {$yv - 9.0 - 1.0 * $i} }

# bit inverters: code to enb, enb to en
proc inverters {x bit} {
    global yv
    set yp [expr {$yv - 0.89}]
    set yn [expr {$yp - 2.8}]
    foreach xi [list $x [expr {$x + 2.2}]] {
        place $xi $yp pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 glc 0 grc 0 gbc 0 topc 0 botc 1 viagt 100
        place $xi $yn nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 glc 0 grc 0 gtc 0 topc 1 botc 0 viagb 100
        rect metal1 [expr {$xi - 0.145}] [expr {$yn + 0.215}] [expr {$xi + 0.145}] [expr {$yp - 0.445}]
        rect metal1 [expr {$xi - 0.335}] [expr {$yp + 0.5}] [expr {$xi - 0.105}] [expr {$yp + 1.0}]
        rect metal1 [expr {$xi - 0.335}] [expr {$yn - 0.8}] [expr {$xi - 0.105}] [expr {$yn - 0.3}]
        via via1 [expr {$xi + 0.22}] [expr {$yp + 0.18}]
        via via1 [expr {$xi + 0.22}] [expr {$yn - 0.155}]
    }

    # outputs on the gate lines
    foreach xo [list [expr {$x + 0.22}] [expr {$x + 2.42}]] j [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] {
        set yl [gateline $j]
        rect metal2 [expr {$xo - 0.13}] [expr {min($yl, $yn - 0.155)}] [expr {$xo + 0.13}] [expr {max($yl, $yp + 0.18)}]
        via via2 $xo $yl
    }

    # code in, enb to the second gate
    set yc [codeline $bit]
    rect metal1 [expr {$x - 0.9}] [expr {$yn + 0.215}] [expr {$x + 0.145}] [expr {$yn + 0.445}]
    via via1 [expr {$x - 0.75}] [expr {$yn + 0.33}]
    rect metal2 [expr {$x - 0.88}] $yc [expr {$x - 0.62}] [expr {$yn + 0.33}]
    via via2 [expr {$x - 0.75}] $yc
    set ym [expr {$yn + 1.285}]
    rect metal2 [expr {$x + 0.09}] [expr {$ym - 0.16}] [expr {$x + 1.36}] [expr {$ym + 0.16}]
    via via1 [expr {$x + 1.2}] $ym
    rect metal1 [expr {$x + 1.04}] [expr {$ym - 0.16}] [expr {$x + 2.345}] [expr {$ym + 0.16}]
    rect nwell [expr {$x - 1.1}] [expr {$yp - 1.34}] [expr {$x + 3.3}] [expr {$yp + 1.34}]
    return [list [expr {$x + 0.22}] [expr {$x + 2.42}]]
}

# one bank: unit array with a dummy ring, buses on the right, switches
# below; plan lists the lower half of the rows as {bit units ?mirror?};
# rim also brings the bottom plates out on metal5 over the buses. Without a
# rim the bit buses run on metal2 under a vss plane on metal3, so that the
# straps crossing them couple to vss: in a small bank each crossing is a
# sizeable part of a bit

proc bank {xl xmin s rows cols plan nl wn wb {rim 0}} {
    global ya ytop clear
    set px [expr {$s + 1.0}]
    set reach [expr {0.14 + $clear + 1.2}]
    set py [expr {$s + 2 * $reach + 1.1}]
    set pitch [expr {$wb + 1.3}]
    set nr [expr {$rows + 2}]
    set nc [expr {$cols + 2}]
    set wp [expr {0.42 * $nl}]

    # switch row width and shift
    set roww 24.0
    for {set i 0} {$i < 5} {incr i} {
        set nfn [expr {round(6.0 * $nl * (1 << $i) / $wn)}]
        set roww [expr {$roww + $nfn * 0.79 + 1.99 + (1 << $i) * 0.64 + 1.67 + 4.0}]
    }
    set span [expr {6.0 + ($nc - 1) * $px + $s + 1.9}]
    set xl [expr {max($xl, $xmin + $roww - $span)}]
    set xa [expr {$xl + 6.0}]
    set xe [expr {$xl + $span}]
    set yt [expr {$ya + ($nr - 1) * $py}]

    # unit map, point-symmetric
    set lower {}
    set upper {}
    foreach spec $plan {
        lassign $spec bit n m
        if {$m eq ""} { set m $n }
        lappend lower [pattern $bit $n $cols]
        set upper [linsert $upper 0 [lreverse [pattern $bit $m $cols]]]
    }
    set map [concat $lower $upper]

    # bottom-plate stripes and spine
    rect metal3 $xl [expr {$ya - 1.9}] [expr {$xa - 0.2}] [expr {$yt + $s + 1.9}]
    for {set r 0} {$r < $nr} {incr r} {
        set y [expr {$ya + $r * $py}]
        rect metal3 $xl [expr {$y - ($r == 0 ? 1.9 : 0.14)}] $xe [expr {$y + $s + ($r == $nr - 1 ? 1.9 : 0.14)}]
    }

    # units
    set first [dict create]
    for {set r 0} {$r < $nr} {incr r} {
        for {set c 0} {$c < $nc} {incr c} {
            set x [expr {$xa + $c * $px}]
            set y [expr {$ya + $r * $py}]
            if {$r == 0 || $r == $nr - 1 || $c == 0 || $c == $nc - 1} {
                set side [expr {$r == 0 ? "s" : $r == $nr - 1 ? "n" : $c == 0 ? "w" : "e"}]
                via via3 {*}[unit $x $y $s $side 1.7]
            } else {
                set net [lindex $map [expr {$r - 1}] [expr {$c - 1}]]
                unit $x $y $s [expr {$net eq "f" ? "s" : "n"}] $reach
                if {![dict exists $first "$r $net"]} { dict set first "$r $net" [expr {$x + $s / 2.0 - 0.25}] }
            }
        }
    }

    # stripe ends up to the rim
    set tx [expr {$xe + 4.0 + 5 * $pitch}]
    if {$rim} {
        set xd [expr {$xe - 1.9}]
        for {set r 0} {$r < $nr} {incr r} {
            set y [expr {$ya + $r * $py}]
            rect metal4 [expr {$xd + 0.5}] [expr {$y + 1.0}] [expr {$xe - 0.1}] [expr {$y + $s - 1.0}]
            link via3 [expr {$xd + 0.5}] [expr {$y + 1.0}] [expr {$xe - 0.1}] [expr {$y + $s - 1.0}]
            rect via4 [expr {$xd + 0.55}] [expr {$y + 1.5}] [expr {$xe - 0.15}] [expr {$y + $s - 1.5}]
        }
        rect metal5 [expr {$xd + 0.4}] [expr {$ya - 1.9}] [expr {$tx - 0.3}] [expr {$yt + $s + 1.9}]
    }

    # vss plane over the bit buses
    set xp [expr {$xe + 3.0}]
    set xq [expr {$xe + 4.0 + 4 * $pitch + $wb + 0.9}]
    if {!$rim} {
        rect metal3 $xp [expr {$ya - 2.0}] $xq [expr {$yt + 1.0}]
    }

    # straps to the buses
    dict for {key x} $first {
        lassign $key r net
        set y [expr {$ya + $r * $py}]
        if {$net eq "f"} {
            set k 5
            set y1 [expr {$y - $reach}]
        } else {
            set k $net
            set y1 [expr {$y + $s + 0.14 + $clear}]
        }
        set bx [expr {$xe + 4.0 + $k * $pitch}]
        rect metal4 $x $y1 [expr {$bx + $wb}] [expr {$y1 + 1.2}]
        if {$k < 5 && !$rim} {
            unpaint metal3 [expr {$bx - 0.4}] [expr {$y1 - 0.4}] [expr {$bx + $wb + 0.4}] [expr {$y1 + 1.6}]
            rect metal3 $bx $y1 [expr {$bx + $wb}] [expr {$y1 + 1.2}]
            link via2 $bx $y1 [expr {$bx + $wb}] [expr {$y1 + 1.2}]
        }
        link via3 $bx $y1 [expr {$bx + $wb}] [expr {$y1 + 1.2}]
    }

    # buses down to their trunks
    set trunk {}
    for {set k 0} {$k < 6} {incr k} {
        set bx [expr {$xe + 4.0 + $k * $pitch}]
        set yk [expr {$ya - 5.0 - $k * 2.7}]
        lappend trunk $yk
        if {$k < 5 && !$rim} {
            rect metal2 $bx [expr {$yk - 0.75}] [expr {$bx + $wb}] [expr {$yt - 0.2}]
            rect metal3 $bx [expr {$yk - 0.75}] [expr {$bx + $wb}] [expr {$yk + 0.75}]
            link via2 $bx [expr {$yk - 0.75}] [expr {$bx + $wb}] [expr {$yk + 0.75}]
        } else {
            rect metal3 $bx [expr {$yk - 0.75}] [expr {$bx + $wb}] [expr {$yt - 0.2}]
        }
        link via3 $bx [expr {$yk - 0.75}] [expr {$bx + $wb}] [expr {$yk + 0.75}]
    }

    # vss shields between the buses, between the trunks and in every row gap
    # (between a bit strap and the next row's fixed strap), so that a bit
    # couples to vss instead of to the plate its switch connects to or to
    # another bit
    set xv [expr {$xe - $roww + 23.5}]
    set shields {}
    for {set k 0} {$k < 5} {incr k} {
        set sx [expr {$xe + 4.0 + $k * $pitch + $wb + 0.65}]
        set sy [expr {[lindex $trunk $k] - 1.35}]
        lappend shields $sx
        rect [expr {$rim ? "metal3" : "metal2"}] [expr {$sx - 0.25}] [expr {$sy - 0.25}] [expr {$sx + 0.25}] [expr {$yt - 0.2}]
        rect metal4 [expr {$xv - 0.8}] [expr {$sy - 0.25}] [expr {$sx + 0.25}] [expr {$sy + 0.25}]
        if {!$rim} {
            via via2 $sx $sy
        }
        via via3 $sx $sy
    }
    rect metal4 [expr {$xv - 0.8}] [expr {$ytop + 0.15}] $xv [expr {[lindex $trunk 0] - 1.1}]
    foreach kind {via1 via2 via3} {
        via $kind [expr {$xv - 0.4}] [expr {$ytop + 0.4}]
    }
    for {set r 0} {$r < $nr - 1} {incr r} {
        set y [expr {$ya + $r * $py + $s + $reach + 0.55}]
        rect metal4 $xa [expr {$y - 0.25}] [expr {[lindex $shields end] + 0.25}] [expr {$y + 0.25}]
        foreach sx $shields {
            if {!$rim} {
                via via2 $sx $y
            }
            via via3 $sx $y
        }
    }

    # inverters and switches
    set x [expr {$xe - $roww + 1.0}]
    set xstart $x
    set gates {}
    for {set i 0} {$i < 5} {incr i} {
        lappend gates {*}[inverters [expr {$x + 1.0 + 4.4 * $i}] $i]
    }
    set x [expr {$x + 24.0}]
    for {set i 0} {$i < 5} {incr i} {
        set nfn [expr {round(6.0 * $nl * (1 << $i) / $wn)}]
        lassign [switchdev nfet_03v3_nvt $wn $nfn $x [lindex $trunk $i] [lindex $trunk 5] [gateline [expr {2 * $i + 1}]]] x gn
        lassign [switchdev pfet_01v8_lvt $wp [expr {1 << $i}] [expr {$x + 2.0}] [lindex $trunk $i] [lindex $trunk 5] [gateline [expr {2 * $i}]]] x gp
        set x [expr {$x + 2.0}]
        foreach j [list [expr {2 * $i}] [expr {2 * $i + 1}]] g [list $gp $gn] {
            set yl [gateline $j]
            rect metal3 [expr {[lindex $gates $j] - 0.2}] [expr {$yl - 0.2}] [expr {$g + 0.2}] [expr {$yl + 0.2}]
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set yk [lindex $trunk $k]
        rect metal4 [expr {$xstart + 24.0}] [expr {$yk - 0.75}] [expr {$xe + 4.0 + $k * $pitch + $wb}] [expr {$yk + 0.75}]
    }

    return [dict create right [expr {$tx + $wb}] spine [list $xl [expr {$xa - 0.2}]] \
        tbus [list $tx [expr {$tx + $wb}]] top [expr {$yt + $s + 1.9}] bustop [expr {$yt - 0.2}] \
        rim [list [expr {$xe - 1.5}] [expr {$tx - 0.3}]]]
}

# cells

ota::draw
if {$cell eq "ota"} {
    gds write build/layout/ota.gds
    quit -noprompt
}

proc flip {x0 x} { expr {$x0 - $x} }

# the n halves are mirrored cells, so both C1 halves face the middle
set c1plan {{4 20} {3 20} {4 20} {2 15} {4 20} {3 20} {f 0} {4 20} {1 15} {4 20} {3 20} {2 15} {4 20} {0 8 7}}
set c2plan {{4 4} {3 4} {4 4} {2 2} {1 1} {0 1 0}}
load c1n
set c1n [bank 5.0 5.0 20.0 28 32 $c1plan 15 15.0 5.0 1]
load c2n
set c2n [bank 0.0 0.0 7.2 12 5 $c2plan 1 6.0 2.0]
load $cell
box values 0 0 0 0
set c1p [bank 5.0 5.0 20.0 28 32 $c1plan 15 15.0 5.0 1]

# middle: C2 banks, A-node straps, resistors, amplifier
lassign [dict get $c1p tbus] tx1 tx2
set xm1 [expr {$tx2 + $widen}]
set xm2 [expr {$xm1 + $middle}]
set xc [expr {($xm1 + $xm2) / 2.0}]
set xr [expr {$xm2 + $widen + [lindex [dict get $c1n tbus] 1]}]
set right [expr {$xr - 0.5}]
getcell c1n h child 0 0 parent [align $xr]um 0um
set c2p [bank [expr {$xm1 + $flank}] [expr {$xm1 + $flank}] 7.2 12 5 $c2plan 1 6.0 2.0]
set x2n [expr {$xm2 - $flank}]
getcell c2n h child 0 0 parent [align $x2n]um 0um

set bustop [dict get $c1p bustop]
set ybase [expr {$ya - 1.9}]
set c2top [dict get $c2p top]
set yap1 [expr {$c2top + 11.0}]
set yap2 [expr {$yap1 + $strap}]
set yan1 [expr {$yap2 + 4.0}]
set yan2 [expr {$yan1 + $strap}]
set yb [expr {$yan2 + 5.0}]
set yo [expr {$yb + 47.0}]

# rails and code bus
set yn [expr {$yv - 3.69}]
rect metal1 0.5 [expr {$ytop - 0.35}] $right [expr {$ytop + 1.2}]
rect metal1 0.5 $yv $right [expr {$yv + 1.5}]
rect metal1 0.5 [expr {$yn - 1.9}] $right [expr {$yn - 0.8}]
rect metal2 1.0 [expr {$yn - 1.9}] 2.5 [expr {$ytop + 1.2}]
link via1 1.0 [expr {$yn - 1.9}] 2.5 [expr {$yn - 0.8}]
link via1 1.0 [expr {$ytop - 0.35}] 2.5 [expr {$ytop + 1.2}]
for {set i 0} {$i < 5} {incr i} {
    rect metal3 0.5 [expr {[codeline $i] - 0.25}] $right [expr {[codeline $i] + 0.25}]
}

# top-plate buses widened beside the middle; cuts stop short of the
# mirrored half, whose own cuts would not align
foreach {x1 x2 x3} [list $tx1 $xm1 $xm1 $xm2 [flip $xr $tx1] [flip $xr $tx2]] {
    rect metal3 $x1 $ybase $x2 $bustop
    rect metal4 $x1 $ybase $x2 $bustop
    link via3 $x1 $ybase $x3 $bustop
}
set rimp [dict get $c1p rim]
set rimn [lreverse [lmap x [dict get $c1n rim] {flip $xr $x}]]

# A-node straps; each crosses the other's column on metal5 alone
foreach {net y1 y2 x1 x2 rim1 rim2} [list ap $yap1 $yap2 $xm1 $xm2 [lindex $rimp 0] [expr {[lindex $rimn 0] - 1.6}] \
        an $yan1 $yan2 $xm1 $xm2 [expr {[lindex $rimp 1] + 1.6}] [lindex $rimn 1]] {
    set a [expr {$net eq "ap" ? $x1 + 0.5 : $x1}]
    set b [expr {$net eq "ap" ? $x2 : $x2 - 0.5}]
    rect metal3 $a $y1 $b $y2
    rect metal4 $a $y1 $b $y2
    link via3 $a $y1 $b $y2
    rect metal5 $rim1 $y1 $rim2 $y2
    link via4 [expr {$net eq "ap" ? $a : $rim1}] $y1 [expr {$net eq "ap" ? $rim2 : $b}] $y2
}

# resistor row; A-side heads drop to their straps
set rowplan {dummy -73.4 r2p -66.0 dummy -58.6 dummy -18.5 r1p -11.1 r3p -3.7
    r3n 3.7 r1n 11.1 dummy 18.5 dummy 58.6 r2n 66.0 dummy 73.4}
set length {r1p r1 r1n r1 r2p r2 r2n r2 r3p r3 r3n r3}
set heads {}
set xs {}
foreach {name dx} $rowplan {
    set x [expr {$xc + $dx}]
    set l [expr {$name eq "dummy" ? (abs($dx) > 40 ? $r2 : $r1) : [set [dict get $length $name]]}]
    set yh [resistor $x $yb $l]
    lappend xs $x
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - 3.4}] $yb [expr {$x + 3.4}] $yh
        continue
    }
    dict set heads $name [list $x $yh]
    set x1 [expr {$x - 2.845}]
    set x2 [expr {$x + 2.845}]
    link via1 $x1 [expr {$yh - 2.045}] $x2 $yh
    rect metal2 $x1 [expr {$yh - 2.045}] $x2 $yh
    set y1 [expr {[string index $name end] eq "p" ? $yap2 - 5.0 : $yan1 + 1.0}]
    set y2 [expr {$yb + 2.045}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    link via1 $x1 [expr {$y2 - 2.045}] $x2 $y2
    foreach kind {via1 via2 via3 via4} {
        link $kind $x1 $y1 $x2 [expr {$y1 + 4.0}]
    }
    rect metal3 $x1 $y1 $x2 [expr {$y1 + 4.0}]
}

# guard rings to vss
foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
    rect metal1 [expr {$a + 3.3}] [expr {$yb + 3.0}] [expr {$b - 3.3}] [expr {$yb + 4.0}]
}
via via1 $xc [expr {$yb + 3.5}]
rect metal2 [expr {$xc - 0.3}] [expr {$ytop - 0.35}] [expr {$xc + 0.3}] [expr {$yb + 3.5}]
via via1 $xc [expr {$ytop + 0.4}]

# output hubs
set xo [expr {abs([lindex [dict get $ota::terminals outp] 1] + 0.25)}]
set yhub1 [expr {$yb + 14.0}]
set yhub2 [expr {$yb + 38.0}]
set spine [dict get $c2p spine]
foreach side {-1 1} r2 {r2p r2n} {
    set hub [list [expr {$xc + $side * 132.0}] [expr {$xc + $side * 55.0}]]
    set drop [list [expr {$xc + $side * 132.0}] [expr {$xc + $side * 90.0}]]
    set inner [expr {$xc + $side * ($xc - [lindex $spine 0] - 0.3)}]
    lassign [lsort -real $hub] h1 h2
    lassign [lsort -real $drop] d1 d2
    lassign [lsort -real [list [expr {$xc + $side * 134.5}] $inner]] c1 c2
    rect metal4 $h1 $yhub1 $h2 $yhub2
    rect metal5 $h1 $yhub1 $h2 $yhub2
    link via4 $h1 $yhub1 $h2 $yhub2

    # C2 bottom plates, then under the A-node straps
    foreach layer {metal3 metal4 metal5} {
        rect $layer $c1 $ybase $c2 $c2top
    }
    rect metal3 $d1 $ybase $d2 $c2top
    link via3 $c1 $ybase $c2 $c2top
    link via4 $c1 $ybase $c2 $c2top
    foreach layer {metal1 metal2} {
        rect $layer $d1 [expr {$c2top - 30.0}] $d2 $yhub1
    }
    link via1 $d1 [expr {$c2top - 30.0}] $d2 [expr {$c2top - 0.5}]
    link via2 $c1 [expr {$c2top - 30.0}] $c2 [expr {$c2top - 0.5}]
    rect metal3 $d1 $c2top $d2 [expr {$yap1 - 0.5}]
    link via2 $d1 $c2top $d2 [expr {$yap1 - 0.5}]
    rect metal3 $d1 [expr {$yan2 + 0.5}] $d2 $yhub1
    rect metal4 $d1 [expr {$yan2 + 0.5}] $d2 $yhub1
    rect metal5 $d1 [expr {$yan2 + 1.7}] $d2 $yhub1
    link via1 $d1 [expr {$yan2 + 0.5}] $d2 $yhub1
    link via2 $d1 [expr {$yan2 + 0.5}] $d2 $yhub1
    link via3 $d1 [expr {$yan2 + 0.5}] $d2 $yhub1
    link via4 $d1 [expr {$yan2 + 1.7}] $d2 $yhub1

    # R2 up into the hub
    lassign [dict get $heads $r2] x yh
    rect metal2 [expr {$x - 2.845}] $yh [expr {$x + 2.845}] [expr {$yhub1 + 4.0}]
    rect metal3 [expr {$x - 2.845}] [expr {$yh + 2.0}] [expr {$x + 2.845}] [expr {$yhub1 + 4.0}]
    link via2 [expr {$x - 2.845}] [expr {$yh + 2.0}] [expr {$x + 2.845}] [expr {$yhub1 + 4.0}]
    link via3 [expr {$x - 2.845}] $yhub1 [expr {$x + 2.845}] [expr {$yhub1 + 4.0}]

    # amplifier output stub
    set xa [expr {$xc + $side * $xo}]
    rect metal4 [expr {$xa - 1.0}] [expr {$yhub2 + 0.5}] [expr {$xa + 1.0}] [expr {$yo - 4.0}]
}

# amplifier, upside down
getcell ota v child 0 0 parent [align $xc]um [align $yo]um
# the amplifier's edge, which the flank risers keep their clearance from
set oedge [lindex $ota::rails 2]
proc terminal {name} {
    global xc yo
    lassign [dict get $ota::terminals $name] layer x1 y1 x2 y2
    list [expr {$xc + $x1}] [expr {$yo - $y2}] [expr {$xc + $x2}] [expr {$yo - $y1}]
}

# virtual grounds; gp drives the inverting input
set ytap [expr {$c2top + 8.0}]
set xflank [expr {$xc - $oedge - 7.26}]
foreach side {-1 1} r3 {r3p r3n} input {inn inp} k {0 1} {
    set tbus [dict get [expr {$side < 0 ? $c2p : $c2n}] tbus]
    set xt [expr {$side < 0 ? [lindex $tbus 0] + 1.0 : [flip $x2n [lindex $tbus 0]] - 1.0}]
    set xd [expr {$xc + $side * 18.5}]
    set yt [expr {$yhub2 + 1.0 + 1.3 * $k}]
    set xf [expr {$xflank - 1.5 * $k}]
    rect metal3 [expr {$xt - 0.4}] [expr {[dict get $c2p bustop] - 1.0}] [expr {$xt + 0.4}] [expr {$ytap + 0.4}]
    rect metal3 [expr {min($xt, $xd) - 0.4}] [expr {$ytap - 0.4}] [expr {max($xt, $xd) + 0.4}] [expr {$ytap + 0.4}]
    via via2 $xd $ytap
    rect metal2 [expr {$xd - 0.3}] $ytap [expr {$xd + 0.3}] $yt
    via via2 $xd $yt
    lassign [dict get $heads $r3] x yh
    rect metal2 [expr {$x - 0.4}] [expr {$yh - 1.0}] [expr {$x + 0.4}] $yt
    via via2 $x $yt
    rect metal3 $xf [expr {$yt - 0.4}] [expr {max($x, $xd) + 0.4}] [expr {$yt + 0.4}]
    via via3 $xf $yt
    lassign [terminal $input] x1 y1 x2 y2
    set yi [expr {($y1 + $y2) / 2}]
    rect metal4 [expr {$xf - 0.4}] $yt [expr {$xf + 0.4}] [expr {$yi + 0.25}]
    rect metal4 [expr {$xf - 0.4}] [expr {$yi - 0.25}] $x2 [expr {$yi + 0.25}]
}

# sense inputs
foreach sense {senp senn} side {-1 1} k {0 1} {
    set xf [expr {$xc + $oedge + 5.76 + 1.5 * $k}]
    set yt [expr {$yb + 33.0 - 3.0 * $k}]
    set xh [expr {$xc + $side * 100.0}]
    lassign [terminal $sense] x1 y1 x2 y2
    set yi [expr {($y1 + $y2) / 2}]
    rect metal4 $x1 [expr {$yi - 0.25}] [expr {$xf + 0.4}] [expr {$yi + 0.25}]
    rect metal4 [expr {$xf - 0.4}] $yt [expr {$xf + 0.4}] [expr {$yi + 0.25}]
    via via3 $xf $yt
    rect metal3 $xh [expr {$yt - 0.4}] $xf [expr {$yt + 0.4}]
    via via3 $xh $yt
}

# supplies
set ylow [expr {$ytop + 2.0}]
lassign [terminal vdd] x1 y1 x2 y2
rect metal2 [expr {$xm1 + 1.0}] $yv [expr {$xm1 + 9.0}] $y2
rect metal1 [expr {$xm1 + 1.0}] $ylow [expr {$xm1 + 9.0}] $y2
link via1 [expr {$xm1 + 1.0}] $yv [expr {$xm1 + 9.0}] [expr {$yv + 1.5}]
link via1 [expr {$xm1 + 1.0}] [expr {$y2 - 10.0}] [expr {$xm1 + 9.0}] $y2
rect metal3 [expr {$xm1 + 1.0}] $y1 [expr {$x1 + 2.0}] $y2
link via2 [expr {$xm1 + 1.0}] $y1 [expr {$xm1 + 9.0}] $y2
lassign [terminal vss] x1 y1 x2 y2
rect metal2 [expr {$xm2 - 9.0}] [expr {$ytop - 0.35}] [expr {$xm2 - 1.0}] $y2
rect metal1 [expr {$xm2 - 9.0}] [expr {$ytop - 0.35}] [expr {$xm2 - 1.0}] $y2
link via1 [expr {$xm2 - 9.0}] [expr {$ytop - 0.35}] [expr {$xm2 - 1.0}] [expr {$ytop + 1.2}]
link via1 [expr {$xm2 - 9.0}] [expr {$y2 - 10.0}] [expr {$xm2 - 1.0}] $y2
rect metal3 [expr {$x2 - 2.0}] $y1 [expr {$xm2 - 1.0}] $y2
link via2 [expr {$xm2 - 9.0}] $y1 [expr {$xm2 - 1.0}] $y2

# bias and reference stubs
foreach name {ibias vcm} side {-1 1} {
    lassign [terminal $name] x1 y1 x2 y2
    set edge [expr {$side < 0 ? $x1 : $x2}]
    rect metal4 [expr {min($edge, $edge + $side * 2.0)}] $y1 [expr {max($edge, $edge + $side * 2.0)}] $y2
}

# inner net names
pin ap metal4 $xc [expr {($yap1 + $yap2) / 2}] 0
pin an metal4 $xc [expr {($yan1 + $yan2) / 2}] 0
pin gp metal3 [expr {$xc - 30.0}] [expr {$yhub2 + 1.0}] 0
pin gn metal3 [expr {$xc - 30.0}] [expr {$yhub2 + 2.3}] 0

# ports in the schematic's order
foreach name {r1p r1n} net {inp inn} {
    lassign [dict get $heads $name] x yh
    pin $net metal2 $x [expr {$yh - 1.0}]
}
foreach net {outp outn} side {-1 1} {
    pin $net metal4 [expr {$xc + $side * 120.0}] [expr {$yhub2 - 1.0}]
}
foreach net {otap otan} side {-1 1} {
    pin $net metal4 [expr {$xc + $side * $xo}] [expr {$yo - 5.5}]
}
for {set i 0} {$i < 5} {incr i} { pin code$i metal3 1.0 [codeline $i] }
foreach name {vcm ibias} side {1 -1} {
    lassign [terminal $name] x1 y1 x2 y2
    pin $name metal4 [expr {$side < 0 ? $x1 - 1.0 : $x2 + 1.0}] [expr {($y1 + $y2) / 2}]
}
pin vdd metal1 1.0 [expr {$yv + 0.75}]
pin vss metal1 1.0 [expr {$ytop + 0.4}]

gds write build/layout/$cell.gds
quit -noprompt
