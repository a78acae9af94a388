# ------------------------------------------------------------------------------
# ring.tcl                 Magic helpers for VIRES pad-ring cells
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row.tcl]

namespace eval ring {
    variable height 180.0
    variable width  0
    variable name   ""
    variable outdir "build/mag"

    # Shapes below Metal3 that the helpers drew, as {layer x1 y1 x2 y2}
    variable lower  {}

    # Rails of the sg13g2_io ring at the kit pads' positions; y = 0 is the
    # die edge. PC runs in the kit's empty gap, 1.64 um from the TopMetal1
    # neighbours (TM1.b).
    #   net     layer  bottom   top
    variable rails {
        iovss   m3       7.00    32.50
        iovss   m4       7.00    32.50
        iovss   m5       7.00    32.50
        iovss   m6       7.00    32.50
        iovss   m7       8.50    31.00
        iovss   m3      34.50    60.00
        iovss   m4      34.50    60.00
        iovss   m5      34.50    60.00
        iovss   m6      34.50    60.00
        iovss   m7      36.00    58.50
        iovdd   m3      66.00    91.50
        iovdd   m4      66.00    91.50
        iovdd   m5      66.00    91.50
        iovdd   m6      66.00    91.50
        iovdd   m7      67.50    90.00
        iovdd   m3      93.50   119.00
        iovdd   m4      93.50   119.00
        iovdd   m5      93.50   119.00
        iovdd   m6      93.50   119.00
        iovdd   m7      95.00   117.50
        iovss   m3     126.00   134.00
        iovss   m4     126.00   134.00
        iovss   m5     126.00   134.00
        iovss   m6     126.00   134.00
        iovss   m7     127.50   132.50
        vss     m3     140.00   158.00
        vdd     m4     140.00   155.80
        vdd     m5     140.00   158.00
        vdd     m6     140.00   158.00
        vdd     m3     160.00   178.00
        vss     m4     162.20   178.00
        vss     m5     160.00   178.00
        vss     m6     160.00   178.00
    }

    #   net     layer  bottom   top
    variable pcrail {
        PC      m3     120.00   125.00
        PC      m4     120.00   125.00
        PC      m5     120.00   125.00
        PC      m6     120.64   124.36
    }

    # Tap stripes that the kit's pads and fillers carry across their sides,
    # with the net that the kit's pads tie each to.
    #   net     tap    bottom   top
    variable stripes {
        iovdd   ntap     6.00    33.00
        iovdd   ntap    34.00    61.00
        iovss   ptap    65.00    89.56
        iovss   ptap    90.56   114.62
        iovss   ptap   115.62   140.17
        iovdd   ntap   148.35   148.65
        vss     ptap   156.85   157.15
        vdd     ntap   166.85   167.15
    }

    #   bottom   top
    variable wells {
         5.38    61.62
       147.73   149.27
       166.23   167.77
    }

    # Vias between adjacent rail layers: the cut inset from the overlap in y,
    # the inset from the cell sides, and the least patch width for one cut.
    #   via    lower  upper  inset   side   least
    variable vias {
        via3   m3     m4     0.10    0.30   0.20
        via4   m4     m5     0.10    0.30   0.20
        via5   m5     m6     0.50    0.50   0.62
        via6   m6     m7     0.00    0.10   1.90
    }
}

# ------------------------------------------------------------------------------
# Cell set-up
# ------------------------------------------------------------------------------

proc ring::start {cell cellwidth} {
    variable width
    variable name
    variable lower
    set name  $cell
    set width $cellwidth
    set lower {}
    snap internal
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

proc ring::rect {layer x1 y1 x2 y2} {
    variable lower
    box values $x1 $y1 $x2 $y2
    paint $layer
    if {$layer ni {m3 m4 m5 m6 m7 via3 via4 via5 via6}} {
        lappend lower [list $layer $x1 $y1 $x2 $y2]
    }
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# Labels on one spot of several layers defeat port make, so each layer's
# label takes its own fifth of the width, Metal3's the middle one, clear of
# the tie columns. They sit in the upper part of the band, above the via
# patches; lef write still takes the whole connected band.
proc ring::pin {pin layer y1 y2 usage} {
    variable width
    set slice  [expr {$width / 5.0}]
    set index  [lsearch {m4 m5 m3 m6 m7} $layer]
    set height [expr {$y2 - $y1}]
    box values [rounded [expr {($index + 0.1) * $slice}]] [rounded [expr {$y1 + 0.55 * $height}]] \
        [rounded [expr {($index + 0.9) * $slice}]] [rounded [expr {$y2 - 0.10 * $height}]]
    label $pin c $layer
    select area label
    port make
    port class inout
    port use $usage
    select clear
}

proc ring::rounded {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc ring::usage {net} {
    switch -- $net {
        iovdd - vdd { return power }
        iovss - vss { return ground }
        default     { return signal }
    }
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# Every band on every layer carries its own port label, as in the kit's
# LEF, so that pieces left apart in a narrow cell are still ports. With
# taps 0 the caller draws the stripes with ring::stripes over the spans
# that its devices leave free.
proc ring::rails {cellwidth {pc 1} {taps 1}} {
    variable width
    variable rails
    variable pcrail
    set width $cellwidth

    set bands $rails
    if {$pc} {
        lappend bands {*}$pcrail
    }
    # TopMetal bands of a narrow cell overhang its sides to the least width,
    # as in sg13g2_Filler200 (TM1.a, TM2.a)
    foreach {net layer y1 y2} $bands {
        set least [dict get {m3 0 m4 0 m5 0 m6 1.68 m7 2.0} $layer]
        set over  [expr {max(0.0, round(($least - $width) * 100) / 200.0)}]
        rect $layer [expr {-$over}] $y1 [expr {$width + $over}] $y2
    }

    links $bands
    crossings
    if {$taps} {
        stripes 0 $width
    }

    foreach {net layer y1 y2} $bands {
        pin $net $layer $y1 $y2 [usage $net]
    }
}

# One via patch, centred in the cell, in the lower 40% of every overlap of
# two adjacent layers of one net
proc ring::links {bands} {
    variable width
    variable vias
    foreach {via lower upper inset side least} $vias {
        set patch [expr {min($width - 2 * $side, 4.0)}]
        if {$patch < $least} {
            continue
        }
        set x1 [expr {($width - $patch) / 2}]
        set x2 [expr {$x1 + $patch}]
        foreach {net layer y1 y2} $bands {
            if {$layer ne $lower} {
                continue
            }
            foreach {other layer2 z1 z2} $bands {
                if {$other ne $net || $layer2 ne $upper} {
                    continue
                }
                set overlap1 [expr {max($y1, $z1)}]
                set overlap2 [expr {min($y2, $z2)}]
                set bottom   [expr {$overlap1 + $inset}]
                set top      [rounded [expr {min($overlap2 - $inset, $overlap1 + 0.4 * ($overlap2 - $overlap1))}]]
                if {$top - $bottom >= $least} {
                    rect $via $x1 $bottom $x2 $top
                }
            }
        }
    }
}

# vdd and vss swap between Metal3 and Metal4, so their bands never overlap.
# A Metal4 tab from each Metal4 band reaches under the same net's Metal3
# band, 1.2 um clear of the other net's Metal4.
proc ring::crossings {} {
    variable width
    if {$width < 4.6} {
        return
    }
    set middle [expr {$width / 2}]

    #   layer  x1                       y1       x2                       y2
    foreach {layer x1 y1 x2 y2} [list \
        m4     [expr {$middle - 1.4}]   155.80   [expr {$middle - 0.4}]   161.00 \
        via3   [expr {$middle - 1.3}]   160.10   [expr {$middle - 0.5}]   160.90 \
        m4     [expr {$middle + 0.4}]   157.00   [expr {$middle + 1.4}]   162.20 \
        via3   [expr {$middle + 0.5}]   157.10   [expr {$middle + 1.3}]   157.90] {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------------------------
# Tap stripes
# ------------------------------------------------------------------------------

# Taps are drawn as nsd and psd: Magic's ntap and ptap types add nBuLay in
# the GDS. Diffusion and Metal1 run to the span's ends so that they merge
# with the kit neighbours; the n-well reaches 0.62 um past them, as in
# sg13g2_Filler1000. Contacts keep 0.16 um from the ends, because the kit
# pads put theirs 0.09 um from their sides (Cnt.b1 0.20).
proc ring::stripes {x1 x2} {
    variable stripes
    variable wells

    foreach {y1 y2} $wells {
        rect nwell [expr {$x1 - 0.62}] $y1 [expr {$x2 + 0.62}] $y2
    }

    # Diffusion, Metal1 and contacts
    foreach {net tap y1 y2} $stripes {
        set diffusion [expr {$tap eq "ntap" ? "nsd" : "psd"}]
        set contact   [expr {$tap eq "ntap" ? "nsc" : "psc"}]
        set inner1    [expr {$y1 + 0.07}]
        set inner2    [expr {$y2 - 0.07}]
        rect $diffusion $x1 $y1 $x2 $y2
        if {$y2 - $y1 > 1.0} {
            rect m1 $x1 $y1 $x2 $y2
        } else {
            rect m1 $x1 $inner1 $x2 $inner2
        }
        rect $contact [expr {$x1 + 0.16}] $inner1 [expr {$x2 - 0.16}] $inner2
    }

    ties $x1 $x2
}

# Two Metal2 columns tie the stripes to their rails: the first carries iovdd
# from the guard taps and the thin n-well tap to the iovdd bands, the
# second carries iovss from the p-taps to the iovss bands, then vss and vdd
# stacks land on the thin taps under their Metal3 bands.
proc ring::ties {x1 x2} {
    set span [expr {$x2 - $x1}]
    if {$span >= 1.9} {
        set column 0.30
        set margin 0.50
    } elseif {$span >= 0.85} {
        set column 0.20
        set margin 0.12
    } else {
        error "ring::ties: span of $span um is too narrow for the tap ties"
    }
    set a1 [expr {$x1 + $margin}]
    set a2 [expr {$a1 + $column}]
    set b2 [expr {$x2 - $margin}]
    set b1 [expr {$b2 - $column}]

    # iovdd column
    rect m2   $a1   6.20  $a2 148.65
    rect via1 $a1   6.30  $a2  32.70
    rect via1 $a1  34.30  $a2  60.70
    rect m1   [expr {$a1 - 0.01}] 148.355 [expr {$a2 + 0.01}] 148.645
    rect via1 $a1 148.40  $a2 148.60
    rect via2 $a1  66.10  $a2  91.40
    rect via2 $a1  93.60  $a2 118.90

    # iovss column
    rect m2   $b1   7.00  $b2 139.97
    rect via1 $b1  65.30  $b2  89.26
    rect via1 $b1  90.86  $b2 114.32
    rect via1 $b1 115.92  $b2 139.87
    rect via2 $b1   7.10  $b2  32.40
    rect via2 $b1  34.60  $b2  59.90
    rect via2 $b1 126.10  $b2 133.90

    # vss and vdd stacks
    foreach y {157.00 167.00} {
        rect m1   [expr {$b1 - 0.01}] [expr {$y - 0.145}] [expr {$b2 + 0.01}] [expr {$y + 0.145}]
        rect m2   $b1 [expr {$y - 0.50}] $b2 [expr {$y + 0.50}]
        rect via1 $b1 [expr {$y - 0.10}] $b2 [expr {$y + 0.10}]
        rect via2 $b1 [expr {$y - 0.10}] $b2 [expr {$y + 0.10}]
    }
}

# ------------------------------------------------------------------------------
# Room for devices
# ------------------------------------------------------------------------------

# Y bands that full-width tap stripes leave free on every layer below
# Metal3, each stripe widened by margin (1 um covers NW.b, M1.f and Mn.f).
# Metal2 is free over the whole height but for the tie columns and stacks
# that ring::keepout lists with every other shape below Metal3.
proc ring::free {{margin 1.0}} {
    variable height
    variable stripes
    variable wells

    set busy {}
    foreach {y1 y2} $wells {
        lappend busy [list $y1 $y2]
    }
    foreach {net tap y1 y2} $stripes {
        if {$tap eq "ptap"} {
            lappend busy [list [expr {$y1 - 0.18}] [expr {$y2 + 0.18}]]
        }
    }

    set free {}
    set bottom 0.0
    foreach band [lsort -real -index 0 $busy] {
        lassign $band y1 y2
        set top [rounded [expr {$y1 - $margin}]]
        if {$top > $bottom} {
            lappend free [list $bottom $top]
        }
        set bottom [rounded [expr {max($bottom, $y2 + $margin)}]]
    }
    if {$bottom < $height} {
        lappend free [list $bottom $height]
    }
    return $free
}

proc ring::keepout {} {
    variable lower
    return $lower
}

# ------------------------------------------------------------------------------
# Abstract and save
# ------------------------------------------------------------------------------

proc ring::finish {{class "PAD SPACER"} {site sg13g2_ioSite}} {
    variable width
    variable height
    variable name
    variable outdir
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y R90"
    row::save_view $outdir $name
}
