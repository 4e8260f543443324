# layout.tcl: build the leaf tiles and place them by abutment (runs inside Magic).
#
#   zt::layout::build_leaves root leaves
#                                    source leafspice + the scripts of the leaves given
#                                    (those the instance list names, instfile_leaves),
#                                    draw the leaf cells, check each against the tiling
#                                    contract
#   zt::layout::tile_size leaf       -> {w h} in um, from the leaf's params dict (heights
#                                    that follow the netlist are filled in by its draw)
#   zt::layout::place instfile gds   read the compiler's instance file, build the top cell,
#                                    label the top ports (and name the internal nets,
#                                    e.g. pd_<r>_<c>, by plain labels), write GDS
#   zt::layout::extract top outdir ?rcs?
#                                    flat <top>.lvs.spice, C-extracted <top>.pex.spice and
#                                    one <top>.pex.<corner>.spice per {corner style} in rcs
#   zt::layout::cleanup              remove this session's scratch folder (.mag/.ext)
#
# Magic trap: Magic's commands live in ::magic and are found from the global
# namespace only by fallback, so inside this namespace a proc named like a Magic
# command (extract, snap, find) shadows it; use ::magic::<command> where it matters.
# Leaf scripts are sourced at global level (they name namespaces from ::).
#
# The tiling contract (every leaf keeps it, so any stack of tiles connects by abutment):
#   - every tile is 10.0 um wide (the column pitch); its bounding box is exactly the tile;
#   - vss: Metal2 half-tracks 0.4 um wide on the left and right edges (full height) and
#     Metal3 half-rails 0.4 um tall on the bottom and top edges (full width), tied by Via2
#     at the four corners, so vss is one grid over the array;
#   - vertical signals on Metal2 at x = 2.5 (out/vr), 5.0 (col/in), 7.5 (pass/vs);
#     col/in ends at the bottom of the lower switch tile: the col_buf tile below it
#     carries vr and vs full height but has no Metal2 at x = 5.0 near its top edge;
#   - horizontal signals on Metal3 rails crossing the full tile width;
#   - Metal4 carries the pixel-row supplies vertically: vrst at x = 2.5 through the pixel
#     stack, vdd at x = 7.5 through the pixels and col_bias down to the switch tiles,
#     which carry it at both x = 2.5 and 7.5 (so a mirrored switch joins as well), and
#     on through col_buf (both tracks, full height; its current source takes vdd there);
#   - Metal5/TopMetal1 only for MIM caps: cds_caps (hold caps) and pix3t (its pd cap
#     Cpd, kept from the tile edges so pixels abut each other; col_bias holds none);
#   - FEOL (active, poly, wells, implants) stays >= 0.4 um inside the tile; other metal
#     stays clear of the edge tracks/rails by at least the wide-metal spacing;
#   - every NWell is on vdd except col_buf's follower well (on out): it keeps NW.b1 1.8 um
#     of PWell to any other NWell, across tile edges too (so it stays off col_buf's top
#     edge). The kit's KLayout deck does not enforce this here: its NWell nets run through
#     the PMOS channels (Activ is not cut at the gate), so it sees out and vdd as one net.
# Coordinates are in um and snapped to the 5 nm grid.

namespace eval zt::layout {
    variable W 10.0                 ;# tile width = column pitch (um)
    variable grid 0.005             ;# manufacturing grid (um)
    variable leaves {}              ;# the leaves drawn (build_leaves)
    variable root ""
    variable scratch ""
    # Shared edge contract (see header); the leaves read these.
    variable edge {
        vss_m2_half 0.4
        vss_m3_half 0.4
        corner_via  0.25
        feol_margin 0.4
        trk_out     2.5
        trk_col     5.0
        trk_pass    7.5
        trk_width   0.3
    }
    # Per leaf: port -> {layer x0 y0 x1 y1} of its label (tile coordinates).
    variable pins
    array set pins {}
}

# A dict written with comments: everything from "#" (or ";#") to the end of a line
# is dropped, so rule and parameter tables can say what each number is for.
proc zt::layout::cdict {text} {
    set out {}
    foreach line [split $text \n] {
        regsub {;?\s*#.*$} $line {} line
        append out $line \n
    }
    if {[catch {dict size $out}]} {error "zt::layout::cdict: not a dict: $out"}
    return [dict create {*}$out]
}

# ---------------------------------------------------------------- geometry helpers

proc zt::layout::snap {v} {
    variable grid
    return [format %.3f [expr {round(double($v) / $grid) * $grid}]]
}

proc zt::layout::setbox {x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc zt::layout::rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Rectangle centred on (x, y).
proc zt::layout::crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc zt::layout::cx {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc zt::layout::cy {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}
proc zt::layout::shift {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Map a rectangle through a Magic instance transform: "" (none), "90" (clockwise,
# (x,y) -> (y,-x)) or "h" (mirror x), then shift by the placement origin.
proc zt::layout::xform {r xf ox oy} {
    lassign $r x0 y0 x1 y1
    switch -- $xf {
        ""  {set q [list $x0 $y0 $x1 $y1]}
        90  {set q [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]}
        h   {set q [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]}
        default {error "zt::layout::xform: transform $xf not handled"}
    }
    return [shift $q $ox $oy]
}

# Via stack from metal `from` to metal `to` (1..6, 6 = TopMetal1) centred on (x, y).
# Via sizes in Magic's contact-area terms (the cut is the area less the border):
# via1..via4: 0.20 area (0.19 cut); via5 (TopVia1): 0.62 area (0.42 cut).
# Pads: 0.05 um metal beyond the via area on all sides (covers the 0.05 end-cap
# rules M1.c1..M5.c1/V*.c1), intermediate pads stretched to 0.5 um for the
# 0.144 um2 minimum area of Metal2..Metal5 (M2.d..M5.d).  TopVia1 gets a
# 1.64 um TopMetal1 pad (TM1.a) and the via area itself as Metal5 (TV1.c 0.10).
proc zt::layout::via_stack {x y from to {dir v} {m1pad 1}} {
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == 1} {
            # m1pad 0: landing on a device contact whose own Metal1 already encloses
            # the via (a wider pad would crowd the generator's spacing).
            if {$m1pad} {crect m1 $x $y 0.3 0.3}
        } elseif {$m == 6} {
            crect m6 $x $y 1.64 1.64
        } elseif {$m == 5 && $to == 6} {
            crect m5 $x $y 0.82 0.82
        } elseif {$m == $from || $m == $to} {
            crect m$m $x $y 0.3 0.3
        } elseif {$dir eq "v"} {
            crect m$m $x $y 0.3 0.5
        } else {
            crect m$m $x $y 0.5 0.3
        }
        if {$m < $to} {
            if {$m < 5} {crect via$m $x $y 0.2 0.2} else {crect via5 $x $y 0.62 0.62}
        }
    }
}

# Pin label on the given metal, made a port (Magic writes it as text on datatype 25
# and pin shapes on datatype 2, which KLayout's LVS reads).
proc zt::layout::pin {leaf name layer x0 y0 x1 y1} {
    variable pins
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    dict set pins($leaf) $name [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# Bounding box of the paint of `type` inside region {x0 y0 x1 y1} of `cell` (cell
# coordinates, um), or {} when there is none.  Loads `cell` for editing.
proc zt::layout::find {cell type region} {
    load $cell
    setbox {*}$region
    select clear
    select area $type
    set have [llength [lindex [what -list] 0]]
    set bb [expr {$have ? [select bbox] : {}}]
    select clear
    return $bb
}

# Make a device with a kit generator and measure it.  Returns a dict:
#   cell   generated cell name (kit naming: <device>_<hash of parameters>)
#   bbox   cell bounding box
#   d s    left and right source/drain contact areas (MOS), in cell coordinates
#          (with nf > 1: the left and right halves' contacts; use cols)
#   gt gb  top and bottom poly contact areas (MOS; {} when absent)
#   cols   the nf+1 source/drain contact columns, left to right (the generator
#          leaves them unwired: which are tied is the leaf's wiring)
#   gts gbs  the top and bottom poly contacts per finger, left to right ({} when absent)
#   ring   p+ guard-ring extent ({} without a guard ring)
proc zt::layout::mos {device args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    load $cell
    select top cell
    set bb [box values]
    lassign $bb bx0 by0 bx1 by1
    set dc [expr {[string match *pmos $device] ? "pdiffc" : "ndiffc"}]
    set g [dict create cell $cell bbox $bb]
    dict set g d  [find $cell $dc [list $bx0 $by0 0 $by1]]
    dict set g s  [find $cell $dc [list 0 $by0 $bx1 $by1]]
    dict set g gt [find $cell pc [list $bx0 0 $bx1 $by1]]
    dict set g gb [find $cell pc [list $bx0 $by0 $bx1 0]]
    # contact columns: evenly spaced between the outermost (pitch >= 0.5 um, so a
    # 0.3 um window holds one column)
    set nf [expr {[dict exists $args nf] ? int([dict get $args nf]) : 1}]
    lassign [find $cell $dc $bb] cx0 cy0 cx1 cy1
    set c0 [find $cell $dc [list $cx0 $cy0 [expr {$cx0 + 0.3}] $cy1]]
    set cw [expr {[lindex $c0 2] - [lindex $c0 0]}]
    set pitch [expr {$nf > 0 ? ($cx1 - $cx0 - $cw) / double($nf) : 0}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$cx0 + $cw / 2.0 + $i * $pitch}]
        lappend cols [find $cell $dc [list [expr {$xc - 0.15}] $cy0 [expr {$xc + 0.15}] $cy1]]
    }
    dict set g cols $cols
    # per-finger poly contacts: between neighbouring columns, above / below the centre
    foreach {key y0 y1} [list gts 0 $by1 gbs $by0 0] {
        set l {}
        for {set i 0} {$i < $nf} {incr i} {
            set a [lindex $cols $i]; set b [lindex $cols [expr {$i + 1}]]
            set r [find $cell pc [list [lindex $a 2] $y0 [lindex $b 0] $y1]]
            if {$r ne {}} {lappend l $r}
        }
        dict set g $key $l
    }
    # guard ring (p+ tap) extent, {} when drawn without one
    dict set g ring [find $cell psd $bb]
    return $g
}

# Devices of subckt `sub` in leaves/<leaf>/<leaf>.spice, as a dict name -> device
# (zt::leafspice form: name model nets params).
proc zt::layout::spice_devices {root leaf sub} {
    set d [zt::leafspice::parse [zt::leafspice::leaf_path $root $leaf]]
    if {![dict exists $d $sub]} {error "$leaf.spice has no subckt $sub"}
    set out [dict create]
    foreach dev [dict get $d $sub devices] {
        dict set out [dict get $dev name] $dev
    }
    return $out
}

# The one guarded device of a column leaf, from the leaf's netlist: the kit's
# generator cell with a p+ guard ring (the tile's substrate tie), plus the
# ring's diffusion and contact boxes. A device without its ring is an error.
proc zt::layout::guarded_mos {root leaf devname} {
    set dev [need_dev [spice_devices $root $leaf $leaf] $devname $leaf]
    return [guarded_gen $leaf $devname [dict get $dev model] {*}[mos_args $dev]]
}

# The same from generator arguments (w per finger, l, nf, m; they may also override
# the gate-contact defaults topc/botc): for a leaf that draws several netlist
# devices as the fingers of one generated cell.
proc zt::layout::guarded_gen {leaf what model args} {
    set g [mos $model guard 1 viasrc 0 viadrn 0 viagate 100 topc 1 botc 1 {*}$args]
    set cell [dict get $g cell]
    if {[dict get $g ring] eq {}} {error "$leaf layout: $what has no guard ring"}
    dict set g ringbox [find $cell psd {-50 -50 50 50}]
    dict set g ringcont [find $cell psc {-50 -50 50 50}]
    return $g
}

# Kit generator arguments for a MOS device line: SPICE w is the total width, Magic's
# w is per finger.  ng/m default to 1.
proc zt::layout::mos_args {dev} {
    set p [dict get $dev params]
    set ng [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}]
    set m  [expr {[dict exists $p m]  ? int([dict get $p m])  : 1}]
    set w [expr {[zt::leafspice::um [dict get $p w]] / $ng}]
    set l [zt::leafspice::um [dict get $p l]]
    return [list w [snap $w] l [snap $l] nf $ng m $m]
}

# Look up device `name` in a device dict; with `ng` a number, insist on that many
# fingers and m=1 (a leaf whose wiring assumes a finger count says so instead of
# drawing nonsense); ng "" checks nothing (a diode).
proc zt::layout::need_dev {devs name leaf {ng 1}} {
    if {![dict exists $devs $name]} {error "$leaf layout: device $name not in $leaf.spice"}
    set dev [dict get $devs $name]
    if {$ng ne ""} {
        set a [mos_args $dev]
        if {[dict get $a nf] != $ng || [dict get $a m] != 1} {
            error "$leaf layout: $name must have ng=$ng m=1 (got ng=[dict get $a nf] m=[dict get $a m])"
        }
    }
    return $dev
}

# Place a generated cell with its origin at (ox, oy) and transform xf ("", 90, h).
proc zt::layout::put {cell inst ox oy {xf ""}} {
    setbox $ox $oy $ox $oy
    if {$xf eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $xf child 0 0
    }
    identify $inst
    select clear
}

# Start (or restart) editing cell `name`: load it and remove everything in it.
proc zt::layout::fresh_cell {name} {
    variable pins
    load $name -silent
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear
    set pins($name) [dict create]
}

# The shared vss frame of a tile: edge half-tracks (Metal2), half-rails (Metal3),
# corner Via2s.  Also fixes the tile's bounding box to exactly {0 0 w h}.
proc zt::layout::vss_frame {leaf w h} {
    variable edge
    set t2 [dict get $edge vss_m2_half]
    set t3 [dict get $edge vss_m3_half]
    set cv [dict get $edge corner_via]
    rect m2 0 0 $t2 $h
    rect m2 [expr {$w - $t2}] 0 $w $h
    rect m3 0 0 $w $t3
    rect m3 0 [expr {$h - $t3}] $w $h
    foreach x [list $cv [expr {$w - $cv}]] {
        foreach y [list $cv [expr {$h - $cv}]] {
            crect via2 $x $y 0.2 0.2
        }
    }
    pin $leaf vss m3 0 0 $w $t3
}

# Tie Metal1 at height y to the vss edge tracks with Via1: from the left edge track
# to x0 and/or from x1 to the right edge track (sides: left, right or both).
proc zt::layout::vss_tie_m1 {w y x0 x1 {sides both} {hw 0.15}} {
    variable edge
    set cv [dict get $edge corner_via]
    if {$sides in {left both}} {
        rect m1 [expr {$cv - 0.15}] [expr {$y - $hw}] $x0 [expr {$y + $hw}]
        crect via1 $cv $y 0.2 0.2
        crect m1 $cv $y 0.3 [expr {max(0.3, 2*$hw)}]
    }
    if {$sides in {right both}} {
        rect m1 $x1 [expr {$y - $hw}] [expr {$w - $cv + 0.15}] [expr {$y + $hw}]
        crect via1 [expr {$w - $cv}] $y 0.2 0.2
        crect m1 [expr {$w - $cv}] $y 0.3 [expr {max(0.3, 2*$hw)}]
    }
}

# Check a drawn leaf against the tiling contract: its bounding box is the tile, and
# the vss edge tracks (the shield between neighbouring column lines) run the full
# height on both edges (probed in 1 um slices).  Errors name the leaf.
proc zt::layout::check_tile {leaf} {
    variable edge
    lassign [tile_size $leaf] w h
    load $leaf
    select top cell
    set bb [box values]
    select clear
    set want [list [snap 0] [snap 0] [snap $w] [snap $h]]
    if {[lmap v $bb {snap $v}] ne $want} {error "$leaf: bounding box $bb is not the tile $want"}
    set t2 [dict get $edge vss_m2_half]
    foreach {x0 x1} [list 0 $t2 [expr {$w - $t2}] $w] {
        for {set y 0.0} {$y < $h} {set y [expr {$y + 1.0}]} {
            setbox $x0 $y $x1 [expr {min($y + 1.0, $h)}]
            select clear
            select area m2
            set have [llength [lindex [what -list] 0]]
            select clear
            if {!$have} {error "$leaf: vss edge track (shield) missing at x=$x0..$x1 y=$y"}
        }
    }
    return
}

# Remove the Magic scratch folder (.mag/.ext files) of this session.
proc zt::layout::cleanup {} {
    variable scratch
    if {$scratch ne "" && [file isdirectory $scratch]} {file delete -force $scratch}
    set scratch ""
    return
}

# ---------------------------------------------------------------- leaves

proc zt::layout::build_leaves {rootdir used} {
    variable root
    variable leaves
    set root [file normalize $rootdir]
    if {![llength $used]} {error "build_leaves: no leaf to draw"}
    set leaves $used
    # sourced at global level: the files name their namespaces relative to ::
    uplevel #0 [list source [file join $root lib leafspice.tcl]]
    foreach leaf $leaves {
        set f [file join $root leaves $leaf $leaf.tcl]
        if {![file isfile $f]} {error "leaf $leaf has no layout script $f"}
        uplevel #0 [list source $f]
    }
    foreach leaf $leaves {
        zt::lay::${leaf}::draw $root
        check_tile $leaf
    }
    return
}

# The leaves an instance file's list names, in the order of first use.
proc zt::layout::instfile_leaves {instfile} {
    set out {}
    foreach i [dict get [read_instfile $instfile] instances] {
        if {[dict get $i leaf] ni $out} {lappend out [dict get $i leaf]}
    }
    return $out
}

# A leaf whose height follows its netlist (cds_caps) holds "auto" until it is drawn.
proc zt::layout::tile_size {leaf} {
    set p [set zt::lay::${leaf}::params]
    set h [dict get $p height]
    if {![string is double -strict $h]} {error "tile_size: $leaf not drawn yet (height $h)"}
    return [list [dict get $p width] $h]
}

# ---------------------------------------------------------------- placement

# Read the compiler's instance file in a throw-away interpreter.
proc zt::layout::read_instfile {path} {
    set f [open $path r]; set text [read $f]; close $f
    set i [interp create]
    try {
        $i eval $text
        set d [dict create top [$i eval {set zt_top}] ports [$i eval {set zt_ports}] \
                   instances [$i eval {set zt_instances}]]
    } finally {
        interp delete $i
    }
    return $d
}

proc zt::layout::scratch_dir {} {
    variable scratch
    if {$scratch eq "" || ![file isdirectory $scratch]} {
        set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $tmp zt_magic_[pid]]
        file mkdir $scratch
    }
    return $scratch
}

proc zt::layout::place {instfile gdsout} {
    variable W
    variable pins
    set d [read_instfile $instfile]
    set top [dict get $d top]
    set insts [dict get $d instances]

    # Tile heights per column, bottom to top, by stack index.
    set stacks [dict create]
    foreach inst $insts {
        set col [dict get $inst col]
        set leaf [dict get $inst leaf]
        if {![info exists pins($leaf)]} {error "place: leaf $leaf not built"}
        dict set stacks $col [dict get $inst stack] [lindex [tile_size $leaf] 1]
    }
    set ybase [dict create]
    dict for {col st} $stacks {
        set y 0.0
        foreach s [lsort -integer [dict keys $st]] {
            dict set ybase $col $s $y
            set y [expr {$y + [dict get $st $s]}]
        }
    }

    fresh_cell $top
    set placed [dict create]
    foreach inst $insts {
        dict with inst {
            set x0 [expr {$col * $W}]
            set y0 [dict get $ybase $col $stack]
            if {$flip} {
                put $leaf $name [expr {$x0 + $W}] $y0 h
            } else {
                put $leaf $name $x0 $y0
            }
            dict set placed $name [list $leaf $x0 $y0 $flip $conn]
        }
    }

    # Top-level port labels: for each top port, the first instance pin on that net.
    foreach port [dict get $d ports] {
        set done 0
        foreach inst $insts {
            set name [dict get $inst name]
            lassign [dict get $placed $name] leaf x0 y0 flip conn
            dict for {lp net} $conn {
                if {$net ne $port} continue
                if {![dict exists $pins($leaf) $lp]} {
                    error "place: leaf $leaf has no pin $lp (net $port)"
                }
                lassign [dict get $pins($leaf) $lp] layer px0 py0 px1 py1
                if {$flip} {
                    set r [list [expr {$x0 + $W - $px1}] $py0 [expr {$x0 + $W - $px0}] $py1]
                } else {
                    set r [list [expr {$x0 + $px0}] $py0 [expr {$x0 + $px1}] $py1]
                }
                set r [shift $r 0 $y0]
                setbox {*}$r
                label $port c $layer
                port make
                set done 1
                break
            }
            if {$done} break
        }
        if {!$done} {error "place: top port $port is on no instance"}
    }

    # Internal nets (not top ports, e.g. each pixel's pd_<r>_<c>): a plain text
    # label, not a port, on the first instance pin of the net, so the flat
    # extraction (flatten -dotoplabels keeps the top cell's labels) and KLayout
    # name the net; the top's port list does not change.
    set ports [dict get $d ports]
    set named [dict create]
    foreach inst $insts {
        set name [dict get $inst name]
        lassign [dict get $placed $name] leaf x0 y0 flip conn
        dict for {lp net} $conn {
            if {$net in $ports || [dict exists $named $net]} continue
            if {![dict exists $pins($leaf) $lp]} {
                error "place: leaf $leaf has no pin $lp (net $net)"
            }
            lassign [dict get $pins($leaf) $lp] layer px0 py0 px1 py1
            if {$flip} {
                set r [list [expr {$x0 + $W - $px1}] $py0 [expr {$x0 + $W - $px0}] $py1]
            } else {
                set r [list [expr {$x0 + $px0}] $py0 [expr {$x0 + $px1}] $py1]
            }
            # a point label at the pin's centre, so Magic writes a text only (an area
            # label also puts a box on the text datatype); sticky ("-layer"), since
            # the top cell has no paint of its own there and Magic would otherwise
            # attach the label to space
            lassign [shift $r 0 $y0] rx0 ry0 rx1 ry1
            set xc [expr {0.5 * ($rx0 + $rx1)}]
            set yc [expr {0.5 * ($ry0 + $ry1)}]
            setbox $xc $yc $xc $yc
            label $net c -$layer
            dict set named $net 1
        }
    }

    set here [pwd]
    cd [scratch_dir]
    try {
        writeall force
    } finally {
        cd $here
    }
    load $top
    gds write [file normalize $gdsout]
    return
}

# ---------------------------------------------------------------- extraction

# Flatten `cell` into a cell of its name (the hierarchical one renamed
# <cell>_hier, replacing any left by an earlier call; flatten -dotoplabels keeps
# only that cell's labels) and write its ext2spice lvs netlist (style ngspice())
# to path. Runs in the scratch folder the caller is in; leaves the flat cell
# loaded and extracted.
proc zt::layout::flat_lvs {cell path} {
    load $cell
    if {[cellname list exists ${cell}_hier] ne "0"} {cellname delete ${cell}_hier}
    cellname rename $cell ${cell}_hier
    flatten -dotoplabels $cell
    load $cell
    select top cell
    ext_style ngspice()
    ext2spice lvs
    ext2spice -o $path
}

# Flat extraction of the placed top cell.  The hierarchical cell is renamed
# <top>_hier and flattened into <top> (flatten -dotoplabels keeps only the top
# cell's labels: the ports and the internal-net labels place draws, e.g. pd_<r>_<c>;
# other internal nets get generated names), then with style ngspice():
#   <top>.lvs.spice  ext2spice lvs (X-prefixed kit devices, no parasitics) for netgen;
#   <top>.pex.spice  the same plus every coupling/ground capacitance (cthresh 0 after
#                    "ext2spice lvs", which resets it), MOS lines given pre_layout=0 since
#                    the extracted AS/AD/PS/PD and wiring C replace the model's estimate.
# rcs: optional list {corner style ...} (e.g. {tt ngspice() ss ngspice(hrhc)}): one
#   <top>.pex.<corner>.spice per corner, extracted with that RC-corner style.
# Resistance is not extracted: extresist segfaults on a cell holding a dantenna diode
# (kit-notes), so the .pex netlists are C-only.
# All .ext files go to the session's scratch folder.
proc zt::layout::extract {top outdir {rcs {}}} {
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set here [pwd]
    cd [scratch_dir]
    try {
        flat_lvs $top [file join $outdir $top.lvs.spice]
        pex_write $top [file join $outdir $top.pex.spice] ngspice()
        foreach {corner style} $rcs {
            if {$style ne "ngspice()"} {ext_style $style}
            pex_write $top [file join $outdir $top.pex.$corner.spice] $style
        }
        ext_style ngspice()
    } finally {
        cd $here
    }
    return
}

# Select a Magic extraction style and extract the loaded cell (to the cwd).  Magic's
# own command is ::magic::extract: inside this namespace "extract" is the proc above,
# and ::extract does not exist.
proc zt::layout::ext_style {style} {
    ::magic::extract style $style
    ::magic::extract all
}

# ext2spice with all capacitance, then give the MOS lines pre_layout=0.
proc zt::layout::pex_write {top path style} {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $path.tmp
    set f [open $path.tmp r]; set text [read $f]; close $f
    file delete $path.tmp
    # the style is named in the file, for the spec-consistency test
    set out [list "* zinnia-tiler: Magic extraction style $style"]
    foreach line [split $text \n] {
        if {[regexp {^X\S+ .* sg13_(lv|hv)_(n|p)mos } $line]} {
            append line " pre_layout=0"
        }
        lappend out $line
    }
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
}

# Flat extraction of each leaf cell on its own, for the leaf LVS (netgen's layout
# side): <outdir>/<leaf>.lvs.spice per leaf in `leaves`, ext2spice lvs with style
# ngspice(), the leaf's own port labels kept (flatten -dotoplabels). Run after
# place (and after extract: the leaf cell is renamed <leaf>_hier and flattened into
# a new cell of the leaf's name, so the top's hierarchy now uses <leaf>_hier).
# A leaf Magic writes no netlist for is an error.
proc zt::layout::extract_leaves {leaves outdir} {
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set here [pwd]
    cd [scratch_dir]
    try {
        foreach leaf $leaves {
            set path [file join $outdir $leaf.lvs.spice]
            file delete -force $path
            flat_lvs $leaf $path
            if {![file isfile $path]} {error "extract_leaves: Magic wrote no $leaf.lvs.spice"}
        }
    } finally {
        cd $here
    }
    return
}
