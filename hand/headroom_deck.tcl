# headroom_deck.tcl: the headroom study's decks: each variant's netlists
# (pix.spice and bias.spice in its run folder: edits of the milestone record
# hand/milestone_column.spice, or leaves/ as they are now), the diode section
# beside a MOS section, a point's control lines (they repeat per point; the
# probes and the devices they name are hand/headroom.tcl's), the deck
# (hand/bench_headroom.sp, filled by zt::fill) and what the decks under a
# folder ran.
namespace eval zt::hand::headroom {}

# The milestone column's record (hand/milestone_column.spice): the leaf
# netlists at the first milestone, which the study's variants edit.
proc zt::hand::headroom::record_path {} {
    return [file join $::zt::root hand milestone_column.spice]
}
# The text of the named subckts of a SPICE text, from each .subckt line to
# its .ends line, in the order asked.
proc zt::hand::headroom::subckt_text {text names} {
    set out {}
    foreach n $names {
        set on 0; set blk {}
        foreach l [split $text \n] {
            set w [regexp -all -inline {\S+} $l]
            if {!$on && [string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $n} { set on 1 }
            if {$on} { lappend blk $l }
            if {$on && [string equal -nocase [lindex $w 0] .ends]} break
        }
        if {![llength $blk]} { error "no .subckt $n" }
        lappend out [join $blk \n]
    }
    return [join $out \n\n]
}

# Text of the column's netlists for one variant: dict pix.spice, bias.spice.
# The base is the milestone record; an edit {base leaves} takes leaves/ as
# they are now instead (the built column).
proc zt::hand::headroom::circuit {edits} {
    set base record
    foreach e $edits { if {[lindex $e 0] eq "base"} { set base [lindex $e 1] } }
    switch -- $base {
        record {
            set rec [zt::read_file [record_path]]
            set pix [subckt_text $rec pix3t]\n
            set bias [subckt_text $rec {col_bias col_bias_ref}]\n
        }
        leaves {
            set pix [zt::read_file [zt::leafspice::leaf_path $::zt::root pix3t]]
            set bias [zt::read_file [zt::leafspice::leaf_path $::zt::root col_bias]]
        }
        default { error "headroom variant: unknown base $base" }
    }
    foreach e $edits {
        switch -- [lindex $e 0] {
            base continue
            add {
                # a bench-only device inside the pixel (the PMOS select's gate
                # inverter stands for the row driver's complementary line)
                set n [regsub {\n\.ends pix3t} $pix "\n[lindex $e 1]\n.ends pix3t" pix]
                if {$n != 1} { error "headroom variant edit {$e}: no .ends pix3t" }
                continue
            }
            active_low {
                # a pixel whose select port is active low (sel_n): the bench
                # drives every pixel's sel high to select it, so the port
                # becomes sel and the pixel's net the inverter's output selb
                lassign $e - port
                set out {}; set hit 0
                foreach l [split $pix \n] {
                    set w [regexp -all -inline {\S+} $l]
                    if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq "pix3t"} {
                        set i [lsearch -exact $w $port]
                        if {$i < 2} { error "headroom variant edit {$e}: pix3t has no port $port" }
                        set l [join [lreplace $w $i $i sel] { }]; incr hit
                    } elseif {[string match -nocase x* [lindex $w 0]]} {
                        set l [join [lmap t $w {expr {$t eq $port ? "selb" : $t}}] { }]
                    }
                    lappend out $l
                }
                set pix [join $out \n]
                continue
            }
        }
        set inst [lindex $e 1]
        set hit 0
        foreach v {pix bias} {
            set out {}
            foreach l [split [set $v] \n] {
                set w [regexp -all -inline {\S+} $l]
                if {[string equal -nocase [lindex $w 0] $inst]} {
                    set l [edit_line $w $e]
                    incr hit
                }
                lappend out $l
            }
            set $v [join $out \n]
        }
        if {$hit != 1} { error "headroom variant edit {$e}: $hit devices named $inst in the leaves" }
    }
    return [dict create pix.spice $pix bias.spice $bias]
}

# One device line with one edit applied.
proc zt::hand::headroom::edit_line {words edit} {
    set name [lindex $words 0]
    set nets {}; set params {}
    foreach t [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { lappend params [string tolower $k] $v } else { lappend nets $t }
    }
    set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
    switch -- [lindex $edit 0] {
        scale {
            lassign $edit - - p f
            if {![dict exists $params $p]} { error "$name has no $p" }
            set v [dict get $params $p]
            if {$p in {w l}} {
                dict set params $p [format %gu [expr {[zt::leafspice::um $v] * $f}]]
            } else {
                set n [expr {$v * $f}]
                if {$n != round($n) || $n < 1} { error "$name $p x $f is not a whole count" }
                dict set params $p [expr {int(round($n))}]
            }
        }
        nets { set nets [lindex $edit 2] }
        model { set model [lindex $edit 2] }
        default { error "unknown edit {$edit}" }
    }
    set l "$name [join $nets { }] $model"
    dict for {k v} $params { append l " $k=$v" }
    return $l
}

# The diode section paired with a MOS section in the spec's corners (the tt
# corner's for a MOS section no spec corner names: sf, fs).
proc zt::hand::headroom::dio_for {mos} {
    set cs [dict get [zt::spec] corners]
    dict for {c d} $cs { if {[dict get $d mos] eq $mos} { return [dict get $d dio] } }
    return [dict get $cs tt dio]
}
# The control text for one point (index i).
proc zt::hand::headroom::point_text {i vdd temp iref {selmodel sg13_lv_nmos}} {
    variable step
    set t "* point $i: vdd $vdd temp $temp\n"
    # reset forgets the save list: name the idle row's select current again
    append t "alterparam vdd=$vdd\nalterparam iref=$iref\nreset\noption temp=$temp\n"
    append t "save all [idle_ids $selmodel]\nop\n"
    append t "echo \"ZT p$i.point $vdd/$temp/$iref\"\n"
    foreach {k e} [probes $selmodel] {
        append t "let zz = $e\necho \"ZT p$i.$k \$&zz\"\n"
    }
    append t "dc vcx 0 $vdd $step\nwrdata sink_p$i.txt -i(vcx)\n"
    append t "dc vpd 0 $vdd $step\nwrdata xfer_p$i.txt v(colb) [idle_ids $selmodel]\n"
    return $t
}

# One deck: a MOS corner, points {vdd temp ?iref?}, a variant name.
proc zt::hand::headroom::deck {mos points variant} {
    set kit [zt::kit]
    set iref0 [dict get [zt::spec] column iref]
    set txt ""
    set i 0
    set sm [selmodel [devices [circuit [dict get [variant_edits] $variant]]]]
    foreach pt $points {
        lassign $pt v t ir
        append txt [point_text $i $v $t [expr {$ir eq "" ? $iref0 : $ir}] $sm]
        incr i
    }
    set map [list @MOS@ $mos @DIO@ [dio_for $mos] @VARIANT@ $variant \
        @MODELS@ [file join $kit libs.tech ngspice models] \
        @VDD0@ [lindex $points 0 0] @IREF@ $iref0 @POINTS@ $txt]
    return [zt::fill [file join $::zt::root hand bench_headroom.sp] $map]
}

# What the decks under a folder ran: dict mos/vdd/temp from the deck text,
# temp_sim from the temperatures ngspice reported its analyses at.
proc zt::hand::headroom::deck_grid {dir} {
    set used [dict create mos {} vdd {} temp {} temp_sim {}]
    foreach d [glob -nocomplain -directory $dir */deck.sp] {
        set t [zt::read_file $d]
        if {[regexp -line {^\.lib\s+\S+/cornerMOSlv\.lib\s+(\S+)} $t -> m]} { dict lappend used mos $m }
        foreach {- v} [regexp -all -line -inline {^alterparam vdd=(\S+)} $t] { dict lappend used vdd $v }
        foreach {- v} [regexp -all -line -inline {^option temp=(\S+)} $t] { dict lappend used temp $v }
        set o [file join [file dirname $d] ngspice.out]
        if {[file exists $o]} {
            foreach {- v} [regexp -all -line -inline {Doing analysis at TEMP = (\S+)} [zt::read_file $o]] {
                dict lappend used temp_sim [expr {round($v)}]
            }
        }
    }
    dict for {k v} $used {
        dict set used $k [expr {$k eq "mos" ? [lsort -unique $v] : [lsort -unique -real $v]}]
    }
    return $used
}
