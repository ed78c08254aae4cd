# ------------------------------------------------------------------------------
# pfdcp.tcl : drawn detector and charge pump
# ------------------------------------------------------------------------------
# Every device is one finger of a kit generator, and all of them stand in one
# row with their diffusion bottoms on y = 0 and their gates contacted below.
# Under the row runs one channel of horizontal metal3 tracks. Gates drop to
# their track on metal1, sources and drains step aside on metal2 and drop
# beside them, so no wire runs over a device. Two strips that face each other
# and carry a net of their own are joined by a metal1 bridge.
#
# Source and drain strips are left in local interconnect with metal1 only at
# their foot. A full metal1 strip couples to its neighbour across the gate and
# cost 1 fF on each 6 um device of the detector loop.

set out_gds build/gds/pfdcp.gds

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------

set gap_same    0.34
set gap_type    0.70
set gap_well    1.70
set track_top  -1.00
set track_pitch 0.64
set track_width 0.34
set part_max    8.0
set tap_pitch   12.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc fmt {v} { return [format "%.3fum" $v] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

array set model {
    n  sky130_fd_pr__nfet_01v8
    p  sky130_fd_pr__pfet_01v8
    pt sky130_fd_pr__pfet_01v8
}

proc devdef {name params} {
    set p [dict merge [sky130::${name}_defaults] $params]
    catch {set p [sky130::${name}_check $p]}
    set def ${name}_[magic::get_gencell_hash $p]
    if {[cellname list exists $def] == 0} {
        cellname create $def
        pushstack $def
        sky130::${name}_draw $p
        property library sky130
        property gencell $name
        property parameters $p
        popstack
    }
    return $def
}

# ------------------------------------------------------------------------------
# Row of devices
# ------------------------------------------------------------------------------
# A line of the row is "TYPE NAME LEFT GATE RIGHT W L" with TYPE n, p or pt
# (PMOS in the well of net tp), "tap TYPE" for an extra body tie, or "cap NAME
# TOP BOTTOM W L" for a MIM capacitor. A change of type starts a new group,
# which opens with a body tie, and ties repeat every tap_pitch. A device wider
# than part_max is split into equal parallel fingers.

array set body {p vdd pt tp}

set terms [dict create]
set xcur 0.0
set last_tap 0.0
set kind ""
set wells {}
set well_start 0.0
set well_top 0.6

proc term {net kind x y} {
    global terms
    dict lappend terms $net [list $kind $x $y]
}

proc close_well {} {
    global kind wells well_start well_top xcur
    if {$kind ne "n" && $kind ne ""} {
        lappend wells [list [expr {$well_start - 0.18}] -0.53 [expr {$xcur + 0.18}] $well_top]
    }
}

proc open_group {type} {
    global kind xcur gap_same gap_type gap_well well_start well_top
    set want $type
    if {$kind eq $want} {
        set xcur [expr {$xcur + $gap_same}]
        return
    }
    if {$kind ne ""} {
        close_well
        set step [expr {$kind ne "n" && $want ne "n" ? $gap_well : $gap_type}]
        set xcur [expr {$xcur + $step}]
    }
    set kind $want
    set well_start $xcur
    set well_top 0.78
    draw_tap
    set xcur [expr {$xcur + $gap_same}]
}

proc place_fet {type name left gate right w l} {
    global model xcur well_top last_tap tap_pitch gap_same
    open_group $type
    if {$xcur + $l + 0.6 - $last_tap > $tap_pitch} {
        draw_tap
        set xcur [expr {$xcur + $gap_same}]
    }
    set def [devdef $model($type) [list w $w l $l nf 1 guard 0 botc 1 topc 0 viasrc 0 viadrn 0]]
    set half [expr {$l / 2.0 + 0.29}]
    set cx [expr {$xcur + $half}]
    if {$type eq "n"} {
        set cy [expr {$w / 2.0 - 0.155}]
        set gy -0.275
    } else {
        set cy [expr {$w / 2.0 - 0.18}]
        set gy -0.32
        set well_top [expr {max($well_top, $w + 0.31)}]
    }
    box 0 0 0 0
    getcell $def child 0 0 parent [fmt $cx] [fmt $cy]
    identify $name
    set sx [expr {$l / 2.0 + 0.145}]
    term $left  sd   [expr {$cx - $sx}] -1
    term $gate  gate $cx $gy
    term $right sd   [expr {$cx + $sx}] 1
    set xcur [expr {$cx + $half}]
}

proc draw_tap {} {
    global kind xcur last_tap
    set cx [expr {$xcur + 0.25}]
    set last_tap $cx
    if {$kind eq "n"} {
        set diff psubdiff ; set cont psubdiffcont ; set net vss
    } else {
        set diff nsubdiff ; set cont nsubdiffcont ; set net $::body($kind)
    }
    rect $diff [expr {$cx - 0.25}] 0.0 [expr {$cx + 0.25}] 0.60
    square $cont $cx 0.285 0.085
    rect locali [expr {$cx - 0.085}] 0.12 [expr {$cx + 0.085}] 0.45
    square viali $cx 0.285 0.085
    rect metal1 [expr {$cx - 0.13}] 0.125 [expr {$cx + 0.13}] 0.445
    term $net tap $cx 0.285
    set xcur [expr {$cx + 0.25}]
}

proc place_tap {type} {
    global kind xcur gap_same
    if {$kind ne $type} {
        open_group $type
    } else {
        set xcur [expr {$xcur + $gap_same}]
        draw_tap
    }
}

# MIM capacitor with its bottom plate on y = 0
proc place_cap {name top bottom w l} {
    global xcur kind
    close_well
    set kind ""
    set p [list w $w l $l]
    set def [devdef sky130_fd_pr__cap_mim_m3_1 $p]
    set xcur [expr {$xcur + 1.5}]
    set cx [expr {$xcur + $w / 2.0 + 0.93}]
    set cy [expr {$l / 2.0 + 0.2}]
    box 0 0 0 0
    getcell $def child 0 0 parent [fmt $cx] [fmt $cy]
    identify $name
    term $top    m4 [expr {$cx - $w / 2.0 + 1.0}] 0.6
    term $bottom m4 [expr {$cx + $w / 2.0 + 0.67}] 0.3
    set xcur [expr {$cx + $w / 2.0 + 0.93}]
}

proc row {lines} {
    global part_max
    foreach line [split $lines "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            tap { place_tap [lindex $fields 1] }
            cap { place_cap {*}[lrange $fields 1 end] }
            default {
                lassign $fields type name left gate right w l
                set parts [expr {int(ceil($w / $part_max - 1e-9))}]
                while {abs($w * 200.0 / $parts - round($w * 200.0 / $parts)) > 1e-6} { incr parts }
                set wp [expr {$w / $parts}]
                for {set k 1} {$k <= $parts} {incr k} {
                    set suffix [expr {$parts > 1 ? "_$k" : ""}]
                    if {$k % 2} {
                        place_fet $type $name$suffix $left $gate $right $wp $l
                    } else {
                        place_fet $type $name$suffix $right $gate $left $wp $l
                    }
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Tracks are listed from the row downward. Nets that share a track must not
# overlap along it, "-" leaves a track free and "wide" makes a supply track.
# A net with no track must be a pair of facing strips.

proc span {net} {
    global terms
    set xs {}
    foreach t [dict get $terms $net] { lappend xs [lindex $t 1] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc bridge {net} {
    global terms
    set list [dict get $terms $net]
    if {[llength $list] != 2} { error "net $net has no track" }
    lassign [lindex $list 0] k0 x0
    lassign [lindex $list 1] k1 x1
    if {$k0 ne "sd" || $k1 ne "sd"} { error "net $net has no track" }
    set lo [expr {min($x0, $x1)}]
    set hi [expr {max($x0, $x1)}]
    dict for {other ts} $terms {
        if {$other eq $net} continue
        foreach t $ts {
            set x [lindex $t 1]
            if {$x > $lo - 0.01 && $x < $hi + 0.01} { error "net $net: bridge crosses $other" }
        }
    }
    square viali $lo 0.20 0.085
    square viali $hi 0.20 0.085
    rect metal1 [expr {$lo - 0.13}] 0.04 [expr {$hi + 0.13}] 0.36
}

# Drop from a terminal to its track, returning the x of its metal2 landing
proc stub {kind x arg ytrack} {
    if {$kind eq "sd"} {
        set jx [expr {$x + 0.135 * $arg}]
        square viali $x 0.20 0.085
        rect metal1 [expr {$x - 0.13}] 0.04 [expr {$x + 0.13}] 0.36
        square via1 $x 0.20 0.13
        rect metal2 [expr {min($x - 0.13, $jx - 0.07)}] 0.04 [expr {max($x + 0.13, $jx + 0.07)}] 0.36
        rect metal2 [expr {$jx - 0.07}] $ytrack [expr {$jx + 0.07}] 0.36
        return $jx
    } elseif {$kind eq "tap"} {
        square via1 $x $arg 0.13
        rect metal2 [expr {$x - 0.13}] [expr {$arg - 0.16}] [expr {$x + 0.13}] [expr {$arg + 0.16}]
        rect metal2 [expr {$x - 0.07}] $ytrack [expr {$x + 0.07}] $arg
        return $x
    } elseif {$kind eq "m4"} {
        rect metal4 [expr {$x - 0.165}] [expr {$ytrack - 0.165}] [expr {$x + 0.165}] $arg
        square via3 $x $ytrack 0.16
        return ""
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$ytrack - 0.16}] [expr {$x + 0.13}] $arg
        square via1 $x $ytrack 0.13
        return $x
    }
}

# Landings of one net on its track: a via2 each, and where two lie closer than
# via2 spacing allows, one via and a metal2 strap
proc land {net xs y} {
    if {$xs eq ""} { error "net $net does not land on its track" }
    set prev ""
    set via ""
    foreach x [lsort -real $xs] {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        if {$prev ne "" && $x - $prev < 0.6} {
            rect metal2 $prev [expr {$y - 0.185}] $x [expr {$y + 0.185}]
        }
        if {$via eq "" || $x - $via >= 0.45} {
            square via2 $x $y 0.14
            set via $x
        }
        set prev $x
    }
}

proc channel {tracks} {
    global terms track_top track_pitch track_width trackof
    set y $track_top
    foreach nets $tracks {
        if {$nets eq "-"} {
            set y [expr {$y - $track_pitch}]
            continue
        }
        set width $track_width
        if {[lindex $nets 0] eq "wide"} {
            set width 0.8
            set nets [lrange $nets 1 end]
            set y [expr {$y - 0.25}]
        }
        set used {}
        foreach net $nets {
            if {![dict exists $terms $net]} { error "track net $net has no terminal" }
            lassign [span $net] lo hi
            set lo [expr {$lo - 0.4}]
            set hi [expr {$hi + 0.4}]
            foreach u $used {
                if {$lo < [lindex $u 1] + 0.35 && $hi > [lindex $u 0] - 0.35} { error "track of $net overlaps [lindex $u 2]" }
            }
            lappend used [list $lo $hi $net]
            rect metal3 $lo [expr {$y - $width / 2.0}] $hi [expr {$y + $width / 2.0}]
            set landings {}
            foreach t [dict get $terms $net] {
                lassign $t kind x arg
                set jx [stub $kind $x $arg $y]
                if {$jx ne ""} { lappend landings $jx }
            }
            land $net $landings $y
            set trackof($net) [list $lo $y]
        }
        if {$width > $track_width} {
            set y [expr {$y - 0.25}]
        }
        set y [expr {$y - $track_pitch}]
    }
    dict for {net ts} $terms {
        if {![info exists trackof($net)]} { bridge $net }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc ports {names} {
    global trackof
    foreach net $names {
        if {![info exists trackof($net)]} { error "port $net has no track" }
        lassign $trackof($net) x y
        box [fmt $x] [fmt [expr {$y - 0.15}]] [fmt [expr {$x + 0.3}]] [fmt [expr {$y + 0.15}]]
        label $net c metal3
        port make
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load pfdcp
select top cell

row {
    # first stages, mirrored about the reset C-element
    n  XDS1    vss     vss     vss     8     0.15
    n  XMN4    x1      ref     ea1     8     0.15
    n  XMN5    ea1     a       vss     8     0.15
    n  XMN1    vss     rst     a       8     0.15
    p  XMP2    x1      a       vdd     8     0.15
    p  XMP1    a       ref     pa      8     0.15
    p  XMP1a   pa      rst     vdd     8     0.15
    p  XMP5    vdd     x1b     x1      0.42  0.5
    p  XIx1p   x1b     x1      vdd     8     0.15

    p  XMC1    vdd     x1      rp1     6     0.15
    p  XMC2    rp1     x2      rst     6     0.15
    p  XMC4    rst     x1      rp2     6     0.15
    p  XMC3    rp2     x2      vdd     6     0.15
    p  XMCkp   vdd     rst     rstb    0.84  0.15
    p  XMCfp   vdd     rstb    rst     0.42  1
    n  XMCfn   rst     rstb    vss     0.42  1
    n  XMCkn   vss     rst     rstb    0.42  0.15
    n  XMC5    rst     x1      rn1     4     0.15
    n  XMC6    rn1     x2      vss     4     0.15
    n  XMC8    vss     x1      rn2     4     0.15
    n  XMC7    rn2     x2      rst     4     0.15
    n  XIx1n   vss     x1      x1b     4     0.15

    p  XMP3a   vdd     rst     pb      8     0.15
    p  XMP3    pb      fb      b       8     0.15
    p  XMP4    vdd     b       x2      8     0.15
    n  XMN6    b       rst     vss     8     0.15
    n  XMN10   vss     b       eb1     8     0.15
    n  XMN9    eb1     fb      x2      8     0.15
    n  XIx2n   vss     x2      x2b     4     0.15
    n  XDS2    vss     vss     vss     8     0.15
    p  XMP7    x2      x2b     vdd     0.42  0.5
    p  XIx2p   vdd     x2      x2b     8     0.15

    # arbiter requests, then the arbiter and early flag, each mirrored about
    # the middle
    p  XRa1p   vdd     x1b     rd1     0.42  1
    p  XRb1p   req1    rd1     vdd     4     0.15
    p  XRb2p   vdd     rd2     req2    4     0.15
    p  XRa2p   rd2     x2b     vdd     0.42  1
    n  XRa1n   vss     x1b     rd1     2     0.15
    n  XRb1n   req1    rd1     vss     2     0.15
    n  XRb2n   vss     rd2     req2    2     0.15
    n  XRa2n   rd2     x2b     vss     2     0.15
    p  XMGa1   g1      o1      o2      1     0.15
    p  XMXa1   o1      req1    vdd     2     0.15
    p  XMXa2   vdd     o2      o1      2     0.15
    p  XMXb2   o2      o1      vdd     2     0.15
    p  XMXb1   vdd     req2    o2      2     0.15
    p  XMGb1   o1      o2      g2      1     0.15
    p  XMLp1   q       qb      vdd     0.42  0.15
    p  XMLp2   vdd     q       qb      0.42  0.15
    p  XIerp   early   qb      vdd     1     0.15
    n  XIern   vss     qb      early   0.5   0.15
    n  XMLn2   qb      q       vss     0.42  0.15
    n  XMLn1   vss     qb      q       0.42  0.15
    n  XMSb1   q       g2      ms2     1     0.15
    n  XMSb2   ms2     req1    vss     1     0.15
    n  XMSa2   vss     req2    ms1     1     0.15
    n  XMSa1   ms1     g1      qb      1     0.15
    tap n
    n  XMGa2   g1      o1      vss     0.42  0.15
    n  XMXa3   o1      req1    mx1     2     0.15
    n  XMXa4   mx1     o2      vss     2     0.15
    n  XMXb4   vss     o1      mx2     2     0.15
    n  XMXb3   mx2     req2    o2      2     0.15
    n  XMGb2   vss     o2      g2      0.42  0.15

    # UP sources beside their switches, interdigitated, with dummies
    p  XUM1    vdd     vdd     vdd     4     2
    p  XUb_1   vdd     pm      su0     4     2
    p  XUbc_1  su0     pm      du      4     0.5
    p  XUbc_2  du      pm      su0     4     0.5
    p  XUb_2   su0     pm      vdd     4     2
    p  XU3     vdd     gt3     su3     4     2
    p  XU3c    su3     gt3     du      4     0.5
    p  XU2c    du      gt2     su2     2     0.5
    p  XU2     su2     gt2     vdd     2     2
    p  XU1     vdd     gt1     su1     1     2
    p  XU1c    su1     gt1     du      1     0.5
    p  XU0c    du      gt0     sux     0.5   0.5
    p  XU0     sux     gt0     vdd     0.5   2
    p  XUb_3   vdd     pm      su0     4     2
    p  XUbc_3  su0     pm      du      4     0.5
    p  XUbc_4  du      pm      su0     4     0.5
    p  XUb_4   su0     pm      vdd     4     2
    p  XUM2    vdd     vdd     vdd     4     2
    tap p

    # switches, drivers and falling-edge delay: UP half, DN half mirrored,
    # the delay PMOS pair interdigitated in the middle
    n  XSun    cpout   up      du      2     0.15
    n  XSudn   du      up_b    vdum    1.5   0.15
    n  XIubn   up_b    u1      vss     1     0.15
    n  XIupn   vss     upg     up      1     0.15
    n  XIu1n   u1      dl1     vss     0.5   0.15
    n  XPupn   dl1     vdd     upg     0.5   0.15
    n  XMD1c   vss     dl1     vss     0.5   0.5
    n  XMD1n   dl1     x1b     dz1     8     0.15
    n  XMD1e   dz1     pump_en vss     16    0.15
    n  XDD3    vss     vss     vss     4     0.15
    p  XSup    cpout   up_b    du      2     0.15
    p  XSudp   du      up      vdum    2     0.15
    p  XIubp   up_b    u1      vdd     2     0.15
    p  XIupp   vdd     upg     up      2     0.15
    p  XIu1p   u1      dl1     vdd     1     0.15
    p  XPupp   dl1     vss     upg     1     0.15
    p  XMD1o   vdd     pump_en dl1     0.42  0.15
    p  XMD1s   vdd     vss     ds1     0.42  1
    p  XMD1f   ds1     cal     vdd     2     0.15
    p  XMD1p   ds1     x1b     dl1     2     0.15
    p  XDD1    vdd     vdd     vdd     2     0.15
    p  XDD2    vdd     vdd     vdd     2     0.15
    p  XMD2p   dl2     x2b     ds2     2     0.15
    p  XMD2f   vdd     cal     ds2     2     0.15
    p  XMD2s   ds2     vss     vdd     0.42  1
    p  XMD2o   dl2     pump_en vdd     0.42  0.15
    p  XPdnp   dng     vss     dl2     1     0.15
    p  XId1p   vdd     dl2     d1      1     0.15
    p  XIdnp   dn      dng     vdd     2     0.15
    p  XIdbp   vdd     d1      dn_b    2     0.15
    p  XSddp   vdum    dn      dd      2     0.15
    p  XSdp    dd      dn_b    cpout   2     0.15
    n  XDD4    vss     vss     vss     4     0.15
    n  XMD2e   vss     pump_en dz2     16    0.15
    n  XMD2n   dz2     x2b     dl2     8     0.15
    n  XMD2c   vss     dl2     vss     0.5   0.5
    n  XPdnn   dng     vdd     dl2     0.5   0.15
    n  XId1n   vss     dl2     d1      0.5   0.15
    n  XIdnn   dn      dng     vss     1     0.15
    n  XIdbn   vss     d1      dn_b    1     0.15
    n  XSddn   vdum    dn_b    dd      1.5   0.15
    n  XSdn    dd      dn      cpout   2     0.15

    # DN sources beside their switches, interdigitated, with dummies
    n  XDN1    vss     vss     vss     3.26  2
    n  XD3_1   vss     gm3     sd3     3.26  2
    n  XD3c_1  sd3     gm3     dd      3.26  0.5
    n  XD2c    dd      gm2     sd2     3.26  0.5
    n  XD2     sd2     gm2     vss     3.26  2
    n  XD0     vss     gm0     sd0     4.56  2
    n  XD0c    sd0     gm0     dd      4.56  0.5
    n  XD1c    dd      gm1     sd1     1.63  0.5
    n  XD1     sd1     gm1     vss     1.63  2
    n  XD3_2   vss     gm3     sd3     3.26  2
    n  XD3c_2  sd3     gm3     dd      3.26  0.5
    n  XDN2    vss     vss     vss     3.26  2

    # pump mirror bank: the NMOS that feed the UP mirror, and the reference
    n  XDM1    vss     vss     vss     3.26  2
    n  XMm3_1  vss     gm3     sm3     3.26  2
    n  XMm3c_1 sm3     gm3     pm      3.26  0.5
    n  XMm2c   pm      gm2     sm2     3.26  0.5
    n  XMm2    sm2     gm2     vss     3.26  2
    n  XMref   vss     iref    sr      4     2
    n  XMrefc  sr      iref    iref    4     0.5
    n  XMm0c   pm      gm0     sm0     4.56  0.5
    n  XMm0    sm0     gm0     vss     4.56  2
    n  XMm1    vss     gm1     sm1     1.63  2
    n  XMm1c   sm1     gm1     pm      1.63  0.5
    n  XMm3c_2 pm      gm3     sm3     3.26  0.5
    n  XMm3_2  sm3     gm3     vss     3.26  2
    n  XDM2    vss     vss     vss     3.26  2
    tap n
    n  XGp0    iref    pump_en gm0     0.42  0.15
    n  XGo0    gm0     en_b    vss     0.42  0.15
    n  XGp1    iref    e1      gm1     0.42  0.15
    n  XGo1    gm1     e1_b    vss     0.42  0.15
    n  XGp2    iref    e2      gm2     0.42  0.15
    n  XGo2    gm2     e2_b    vss     0.42  0.15
    n  XGp3    iref    e3      gm3     0.42  0.15
    n  XGo3    gm3     e3_b    vss     0.42  0.15

    # pump current select
    n  XIenn   vss     pump_en en_b    0.42  0.15
    n  XNs1c   e1_b    pump_en ns1     0.84  0.15
    n  XNs1d   ns1     icp0    vss     0.84  0.15
    n  XIe1n   vss     e1_b    e1      0.42  0.15
    n  XNs2c   e2_b    pump_en ns2     0.84  0.15
    n  XNs2d   ns2     icp1    vss     0.84  0.15
    n  XIe2n   vss     e2_b    e2      0.42  0.15
    n  XNs3c   e3_b    pump_en ns3     0.84  0.15
    n  XNs3d   ns3     icp2    vss     0.84  0.15
    n  XIe3n   vss     e3_b    e3      0.42  0.15
    n  XIt3n   vss     trim3   t3_b    0.42  0.15
    n  XIt2n   vss     trim2   t2_b    0.42  0.15
    n  XIt1n   vss     trim1   t1_b    0.42  0.15
    n  XIt0n   vss     trim0   t0_b    0.42  0.15
    tap n
    p  XIenp   vdd     pump_en en_b    0.84  0.15
    p  XNs1a   e1_b    pump_en vdd     0.84  0.15
    p  XNs1b   vdd     icp0    e1_b    0.84  0.15
    p  XIe1p   e1      e1_b    vdd     0.84  0.15
    p  XNs2a   vdd     pump_en e2_b    0.84  0.15
    p  XNs2b   e2_b    icp1    vdd     0.84  0.15
    p  XIe2p   vdd     e2_b    e2      0.84  0.15
    p  XNs3a   e3_b    pump_en vdd     0.84  0.15
    p  XNs3b   vdd     icp2    e3_b    0.84  0.15
    p  XIe3p   e3      e3_b    vdd     0.84  0.15

    # UP trim select
    p  XIt3p   vdd     trim3   t3_b    0.84  0.15
    p  XIt2p   t2_b    trim2   vdd     0.84  0.15
    p  XIt1p   vdd     trim1   t1_b    0.84  0.15
    p  XIt0p   t0_b    trim0   vdd     0.84  0.15
    p  XTo3    vdd     trim3   gt3     0.42  0.15
    p  XTp3    gt3     t3_b    pm      0.42  0.15
    p  XTp2    pm      t2_b    gt2     0.42  0.15
    p  XTo2    gt2     trim2   vdd     0.42  0.15
    p  XTo1    vdd     trim1   gt1     0.42  0.15
    p  XTp1    gt1     t1_b    pm      0.42  0.15
    p  XTp0    pm      t0_b    gt0     0.42  0.15
    p  XTo0    gt0     trim0   vdd     0.42  0.15
    p  XMpoff  vdd     pump_en pm      0.42  0.15
    tap p

    # UP mirror diode, five fingers between dummies
    p  XPM1    vdd     vdd     vdd     4     2
    p  XMpm_1  vdd     pm      spm     4     2
    p  XMpmc_1 spm     pm      pm      4     0.5
    p  XMpmc_2 pm      pm      spm     4     0.5
    p  XMpm_2  spm     pm      vdd     4     2
    p  XMpm_3  vdd     pm      spm     4     2
    p  XMpmc_3 spm     pm      pm      4     0.5
    p  XMpmc_4 pm      pm      spm     4     0.5
    p  XMpm_4  spm     pm      vdd     4     2
    p  XMpm_5  vdd     pm      spm     4     2
    p  XMpmc_5 spm     pm      pm      4     0.5
    p  XPM2    vdd     vdd     vdd     4     2
    tap p

    # dummy node buffer, bias, PMOS half and output device
    p  XBp     vdd     vbp     sbp     4     2
    p  XBpc    sbp     vbp     vbp     4     0.5
    p  XTp     vdd     vbp     stp     8     2
    p  XTpc    stp     vbp     tp      8     0.5
    p  XSp1    vdd     vbp     fp1     12    2
    p  XSp1c   fp1     vbp     ol      12    0.5
    p  XSp2    vdd     vbp     fp2     12    2
    p  XSp2c   fp2     vbp     bo      12    0.5
    p  XOp     vdd     bo      vdum    24    0.3
    pt XAp1_1  fn1     vdum    tp      4     0.5
    pt XAp2_1  tp      cpout   fn2     4     0.5
    pt XAp2_2  fn2     cpout   tp      4     0.5
    pt XAp1_2  tp      vdum    fn1     4     0.5
    pt XAp1_3  fn1     vdum    tp      4     0.5
    pt XAp2_3  tp      cpout   fn2     4     0.5
    pt XAp2_4  fn2     cpout   tp      4     0.5
    pt XAp1_4  tp      vdum    fn1     4     0.5
    tap pt

    # dummy node buffer, NMOS half and output sink
    n  XBn     vss     iref    sbn     4     2
    n  XBnc    sbn     iref    vbp     4     0.5
    n  XTn     vss     iref    stn     8     2
    n  XTnc    stn     iref    tn      8     0.5
    n  XAn1_1  fp1     vdum    tn      4     0.5
    n  XAn2_1  tn      cpout   fp2     4     0.5
    n  XAn2_2  fp2     cpout   tn      4     0.5
    n  XAn1_2  tn      vdum    fp1     4     0.5
    n  XSn1    vss     ol      fn1     8     2
    n  XSn1c   fn1     ol      ol      8     0.5
    n  XSn2    vss     ol      fn2     8     2
    n  XSn2c   fn2     ol      bo      8     0.5
    n  XOn     vss     iref    son     48    2
    n  XOnc    son     iref    vdum    48    0.5

    cap XCc   bo   vdum 20 20
    cap XCdum vdum vss 24 24
}
close_well
foreach w $wells {
    rect nwell {*}$w
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# Tracks from the row down. The loop nodes of the detector take the first rows,
# kept apart by free tracks. The nets of the delay cells and switch drivers,
# which also time the end of UP and DN, fill those rows beside the loop. The
# supplies follow, then the slower nets of the pump, its select and the trim.
channel {
    {x1      b       rd1     o1}
    {upg     dng}
    {a       rd2     o2      dl1     dl2}
    {u1      d1}
    {rst     req1    up      dn}
    {x2      dz1     ds1     ds2     dz2}
    {req2}
    {rstb    g1      up_b    dn_b}
    -
    {x1b}
    {wide vdd}
    {x2b}
    {wide vss}
    {g2}
    -
    {q}
    {ref     fb      su0     cal     sd3     ns1     icp1    spm     vbp     stn     son}
    {qb      pump_en stp     fp1}
    {pm      tp      tn}
    {gt3     ol}
    {gt2     fp2}
    {gt1     bo}
    {su1     gt0}
    {gm3     icp0}
    {early   gm2     icp2}
    {gm0     e3}
    {gm1     e2}
    {sm3     en_b}
    {cpout}
    {du      dd      e1      fn1}
    {vdum}
    {sd2     e1_b    fn2}
    {iref}
    {sr      sm0     e2_b}
    {e3_b}
    {trim3}
    {t3_b}
    {trim2}
    {t2_b}
    {trim1}
    {t1_b}
    {trim0}
    {t0_b}
}

ports {ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref cpout early vdd vss}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
