# sens.tcl: the offset row's second opinion, computed and not drawn
# (bench_offset_sens): one column built from its leaves on the corner's
# nominal models; each mismatch parameter of each device that carries one
# sample and not the other moved by + and - one of the kit's sigmas, one
# transient each; per level the offset's sigma is the half-differences summed
# in power (the kit's mismatch propagated to first order). The Monte Carlo
# (lib/mc.tcl) draws the same parameters at random over the whole array.
namespace eval zt::sens {}
if {[info commands ::zt::mc::offset_meas] eq ""} { source [file join [file dirname [info script]] mc.tcl] }

# The kit's mismatch, read from its model files: dict nmos|pmos -> {delvto A
# factuo A dw S dl S} (A: 1 sigma times sqrt(W L m in um2); S: 1 sigma in m,
# whatever the device's size) and cap -> A (the MIM plate's relative sigma
# times sqrt(its area in um2)). Each form is checked against the model's own
# agauss line: a kit that draws otherwise is an error, not a wrong sigma.
proc zt::sens::kit_sigmas {} {
    set m [file join [zt::kit] libs.tech ngspice models]
    set par [zt::read_file [file join $m sg13g2_moslv_mismatch.lib]]
    set mod [zt::read_file [file join $m sg13g2_moslv_mod_mismatch.lib]]
    set one "(mm_ok != 1 ? 0 : 1))"
    set out [dict create]
    foreach t {nmos pmos} {
        foreach k {delvto factuo dw dl} {
            if {![regexp "\\.param\\s+sg13g2_lv_${t}_${k}_mm\\s*=\\s*(\\S+)" $par -> v]} { error "kit: no sg13g2_lv_${t}_${k}_mm" }
            dict set out $t $k $v
        }
        foreach form [list "delvto='agauss(0, sg13g2_lv_${t}_delvto_mm/sqrt(m*l*w*1e12), $one'" \
                           "factuo='agauss(1, sg13g2_lv_${t}_factuo_mm/sqrt(m*l*w*1e12), $one'" \
                           "w='agauss(w, sg13g2_lv_${t}_dw_mm, $one'" "l='agauss(l, sg13g2_lv_${t}_dl_mm, $one'"] {
            if {[string first $form $mod] < 0} { error "kit: sg13_lv_$t does not draw $form (its mismatch form changed)" }
        }
    }
    set cap [zt::read_file [file join $m capacitors_mod_mismatch.lib]]
    if {![regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+),\s*\(mm_ok != 1 \? 0 : 1\)\)'} $cap -> v]} { error "kit: no cap_carea_mm draw" }
    if {![regexp {\n\s*(C\w*)\s+\S+\s+MINUS\s+cmim_core\s[^\n]*scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'} $cap -> el]} {
        error "kit: cap_cmim does not scale its core by cap_carea_mm / sqrt(area)"
    }
    dict set out cap $v
    dict set out cap_element [string tolower $el]
    return $out
}

# The column the bench builds: the floorplan's instances of a 1 x 1 array of
# the style, each a leaf subckt of the compiled netlist. Returns {insts
# devices}: insts, lines "X<inst> <nets in the subckt's port order> <leaf>";
# devices, one dict a device {inst dev model kind w l m ng nets} (inst and
# dev as ngspice names them, xshs_0 and xms1; kind mos, cap or other; w and l
# in um; nets named as the bench names them: a port by its net, an inner net
# inst.net).
# drop: tiles left out (the ideal-source form leaves out pixel and bias).
proc zt::sens::column {netlist style {drop {}}} {
    set subs [zt::leafspice::parse $netlist]
    set lines {}; set devs {}
    set tiles [zt::floorplan::leaves $style]
    foreach i [zt::floorplan::instances 1 1 $style] {
        set leaf [dict get $i leaf]; set name [dict get $i name]
        set skip 0
        foreach t $drop { if {$leaf eq [dict get $tiles $t]} { set skip 1 } }
        if {$skip} continue
        if {![dict exists $subs $leaf]} { error "$netlist has no subckt $leaf" }
        set conn [dict get $i conn]
        set nets [lmap p [dict get $subs $leaf ports] {
            if {![dict exists $conn $p]} { error "instance $name leaves $leaf's port $p open" }
            dict get $conn $p
        }]
        lappend lines "X$name $nets $leaf"
        foreach d [dict get $subs $leaf devices] {
            set p [dict get $d params]
            set model [dict get $d model]
            switch -glob -- $model {
                sg13_lv_?mos { set kind mos }
                cap_cmim     { set kind cap }
                default      { set kind other }
            }
            set dn [lmap n [dict get $d nets] { expr {[dict exists $conn $n] ? [dict get $conn $n] : "[string tolower x$name].$n"} }]
            set w [expr {[dict exists $p w] ? [zt::leafspice::um [dict get $p w]] : 0}]
            set l [expr {[dict exists $p l] ? [zt::leafspice::um [dict get $p l]] : 0}]
            set mult [expr {[dict exists $p m] ? [dict get $p m] : 1}]
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            lappend devs [dict create inst [string tolower x$name] dev [string tolower [dict get $d name]] \
                model $model kind $kind w $w l $l m $mult ng $ng nets $dn]
        }
    }
    return [dict create insts $lines devices $devs]
}

# The devices that carry one sample and not the other: a MOS or a plate
# with a terminal on one sample's held node (vr_0, vs_0) or on an inner net
# of an instance that touches one held node and not the other (the T's
# middle). The rest (the pixel, the sink, the buffer's follower and its
# source, whose gate and output both levels share) is common to both samples
# and reaches vr - vs only through the levels' difference.
proc zt::sens::sample_devices {col} {
    set held {vr_0 vs_0}
    set one {}
    set touch [dict create]
    foreach d [dict get $col devices] {
        foreach n [dict get $d nets] { if {$n in $held} { dict set touch [dict get $d inst] $n 1 } }
    }
    foreach d [dict get $col devices] {
        set i [dict get $d inst]
        set inner 0
        if {[dict exists $touch $i] && [dict size [dict get $touch $i]] == 1} { set inner 1 }
        foreach n [dict get $d nets] {
            if {$n in $held || ($inner && [string match $i.* $n])} { lappend one $d; break }
        }
    }
    return [mos_and_plates $one]
}
proc zt::sens::mos_and_plates {devs} {
    return [lmap d $devs { expr {[dict get $d kind] eq "other" ? [continue] : $d} }]
}

# The parameters moved and one sigma of each: a list of {what path param
# nominal sigma}. A MOS: its delvto, factuo, w and l (ngspice's instance
# units), the kit's sigma at its size. The plates on one held node: one
# bank, every plate's scale moved together by the bank's sigma
# cap / sqrt(the bank's area): what its plates drawn one by one give in
# power, to first order.
proc zt::sens::params {devs kit} {
    set out {}
    set banks [dict create]; set area [dict create]
    foreach d $devs {
        set path "[dict get $d inst].[dict get $d dev]"
        if {[dict get $d kind] eq "mos"} {
            set t [string range [dict get $d model] end-3 end]
            set a [expr {[dict get $d w] * [dict get $d l] * [dict get $d m]}]
            set n "@n.$path.n[dict get $d model]"
            foreach {p nom sg} [list delvto 0 [expr {[dict get $kit $t delvto] / sqrt($a)}] \
                                     factuo 1 [expr {[dict get $kit $t factuo] / sqrt($a)}] \
                                     w [expr {[dict get $d w] * 1e-6}] [dict get $kit $t dw] \
                                     l [expr {[dict get $d l] * 1e-6}] [dict get $kit $t dl]] {
                lappend out [list $path [list $n] $p $nom $sg]
            }
        } else {
            set held [lindex [dict get $d nets] 0]
            dict lappend banks $held "@c.$path.[dict get $kit cap_element]"
            set a0 [expr {[dict exists $area $held] ? [dict get $area $held] : 0.0}]
            dict set area $held [expr {$a0 + [dict get $d w] * [dict get $d l] * [dict get $d m]}]
        }
    }
    dict for {held els} $banks {
        lappend out [list bank.$held $els scale 1 [expr {[dict get $kit cap] / sqrt([dict get $area $held])}]]
    }
    return $out
}

# The controls of one read with the buffer's phase (PWL, as cds_array's
# PULSE sources give the first read): row 0 held in reset, selected but while
# it would integrate, shs and shr open t_win each, then the buffer's reads;
# the held nodes on the column until t_init.
proc zt::sens::controls {tm} {
    set t ""
    dict with tm {
        foreach {n o} [list shs $o_shs shr $o_shr] {
            set d [expr {$s0 + $o}]
            append t "V$n $n 0 pwl(0 0 $d 0 [expr {$d + $t_edge}] {vdd} [expr {$d + $t_win}] {vdd} [expr {$d + $t_win + $t_edge}] 0)\n"
        }
        append t "Vrstn0 rst_n_0 0 0\n"
        set a [expr {$s0 + $o_desel}]; set b [expr {$s0 + $o_sel}]
        append t "Vseln0 sel_n_0 0 pwl(0 0 $a 0 [expr {$a + $t_edge}] {vdd} $b {vdd} [expr {$b + $t_edge}] 0)\n"
        set init "Vinit zt_init 0 pwl(0 1 $t_init 1 [expr {$t_init + $t_edge}] 0)\n"
        foreach n {vr vs} { append init "Binit_$n ${n}_0 col_0 I = 1e-3 * v(zt_init) * (v(${n}_0) - v(col_0))\n" }
    }
    append t [zt::cds::buffer_controls $tm 1]
    return [list $t $init]
}

# The deck of one level: the transient as it stands, then per parameter and
# sign. "ZT sens nom - 0 <offset_meas>", "ZT sens <path> <param> <k> ...",
# and before each, "ZT set <path> <param> <k> <value - nominal>" as the
# device holds it. vcol: "" for the column as built; a voltage puts the
# column on an ideal source there instead of its pixel and sink (the form of
# the pair bench the offset was held against before, for the comparison).
proc zt::sens::deck {netlist style corner level gain pars {vcol ""}} {
    set kit [zt::kit]
    set c [zt::corner $corner]
    set s [zt::spec]
    set tm [zt::cds::timing 1]
    set col [column $netlist $style [expr {$vcol eq "" ? {} : {pixel bias}}]]
    if {$vcol ne ""} { dict lappend col insts "Vcol col_0 0 $vcol" }
    set drop [dict get [zt::mc::levels] $level]
    set tran "tran [zt::cds::tstep $tm] [expr {[dict get $tm s0] + [dict get $tm period] + [dict get $tm t_gap]}]"
    set r "$tran\n[zt::mc::offset_meas $tm {sens nom - 0} vr_0 vs_0 out_0]"
    foreach q $pars {
        lassign $q path els p nom sg
        foreach k {1 -1} {
            foreach e $els { append r "alter $e\[$p\] = [format %.12g [expr {$nom + $k * $sg}]]\n" }
            append r "let zt_p = [lindex $els 0]\[$p\] - ([format %.12g $nom])\necho \"ZT set $path $p $k \$&zt_p\"\n"
            append r "$tran\n[zt::mc::offset_meas $tm "sens $path $p $k" vr_0 vs_0 out_0]"
        }
        foreach e $els { append r "alter $e\[$p\] = [format %.12g $nom]\n" }
    }
    lassign [controls $tm] ctl init
    return [zt::fill bench_offset_sens [list @CORNER@ $corner @LEVEL@ $level @RELTOL@ $zt::mc::reltol_default \
        @MODELS@ [file join $kit libs.tech ngspice models] @MOS@ [dict get $c mos] @CAP@ [dict get $c cap] @DIO@ [dict get $c dio] \
        @NETLIST@ [file normalize $netlist] @TEMP@ [dict get $c temp] @VDD@ [dict get $c vdd] \
        @VRST@ [zt::mc::level_vrst $corner $drop $gain] \
        @IREF@ [dict get $s column iref] @IREFB@ [dict get $s buffer iref] @LOAD@ [dict get $s buffer load_f] \
        @CONTROLS@ $ctl @INIT@ $init @COLUMN@ [join [dict get $col insts] \n] @RUNS@ $r]]
}

# Parse one level's output against the parameters it moved: {nominal {d db}
# terms {{path param sigma caps+ caps- buf+ buf-} ...} (uV, each the change
# from the nominal transient) sigma_caps sigma_buf (uV: the half-differences
# in power) bad {what went wrong}}.
proc zt::sens::parse {text pars} {
    set got [dict create]; set set [dict create]
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lrange $w 0 1] eq {ZT sens} && [llength $w] == 11} {
            lassign [lrange $w 2 end] path p k vr vs bs br d db
            dict set got $path,$p,$k [list $d $db]
        } elseif {[lrange $w 0 1] eq {ZT set} && [llength $w] == 6} {
            lassign [lrange $w 2 end] path p k v
            dict set set $path,$p,$k $v
        }
    }
    set bad {}
    set num {x {expr {[string is double -strict [lindex $x 0]] && [string is double -strict [lindex $x 1]]}}}
    if {![dict exists $got nom,-,0] || ![apply $num [dict get $got nom,-,0]]} {
        return [dict create bad {"no nominal transient"}]
    }
    lassign [dict get $got nom,-,0] d0 b0
    set terms {}; set s2c 0.0; set s2b 0.0
    foreach q $pars {
        lassign $q path els p nom sg
        set row [list $path $p $sg]
        set ok 1
        foreach k {1 -1} {
            if {![dict exists $got $path,$p,$k] || ![apply $num [dict get $got $path,$p,$k]]} { lappend bad "$path $p $k: no transient"; set ok 0; continue }
            if {![dict exists $set $path,$p,$k] || ![string is double -strict [dict get $set $path,$p,$k]] || \
                abs([dict get $set $path,$p,$k] - $k * $sg) > 1e-4 * $sg} { lappend bad "$path $p $k: not set to [expr {$k * $sg}]"; set ok 0 }
        }
        if {!$ok} continue
        lassign [dict get $got $path,$p,1] dp bp
        lassign [dict get $got $path,$p,-1] dm bm
        lappend row [expr {1e6 * ($dp - $d0)}] [expr {1e6 * ($dm - $d0)}] [expr {1e6 * ($bp - $b0)}] [expr {1e6 * ($bm - $b0)}]
        lappend terms $row
        set s2c [expr {$s2c + (1e6 * ($dp - $dm) / 2.0) ** 2}]
        set s2b [expr {$s2b + (1e6 * ($bp - $bm) / 2.0) ** 2}]
    }
    return [dict create nominal [list [expr {1e6 * $d0}] [expr {1e6 * $b0}]] terms $terms \
        sigma_caps [expr {sqrt($s2c)}] sigma_buf [expr {sqrt($s2b)}] bad $bad]
}

# The second opinion at a corner: per level (the spec's mismatch levels, one
# ngspice run each, spread over the cores) {sigma_caps sigma_buf nominal
# terms bad} in uV, and figure, the worse level's sigma_buf in mV (the
# offset row's unit and rule: the Monte Carlo's figure is its worse level
# through the buffer). which: sample (the devices that carry one sample),
# all (every MOS and plate of the column: the common ones' share).
# gain: as the Monte Carlo's (bench_inl's, nominal). coltop: "" for the
# column as built; the column's reset level (bench_read's) puts the column on
# an ideal source at each level's drop under it instead (deck's vcol).
proc zt::sens::run {netlist style corner gain rundir {which sample} {coltop ""}} {
    set col [column $netlist $style [expr {$coltop eq "" ? {} : {pixel bias}}]]
    switch -- $which {
        sample  { set devs [sample_devices $col] }
        all     { set devs [mos_and_plates [dict get $col devices]] }
        default { error "zt::sens::run: which is sample or all, got '$which'" }
    }
    set pars [params $devs [kit_sigmas]]
    set tasks {}
    foreach level [dict keys [zt::mc::levels]] {
        set vcol [expr {$coltop eq "" ? "" : [format %.4f [expr {$coltop - [dict get [zt::mc::levels] $level]}]]}]
        lappend tasks [list $level [file join $rundir sens_${corner}_$level] \
            [deck $netlist $style $corner $level $gain $pars $vcol] [dict create bench_refs.spice [zt::bench::refs_text]]]
    }
    set res [zt::bench::pool $tasks]
    set out [dict create pars [llength $pars] devices [dict create]]
    foreach d $devs { dict set out devices "[dict get $d inst].[dict get $d dev]" $d }
    set fig ""
    foreach level [dict keys [zt::mc::levels]] {
        set r [parse [zt::read_file [file join [dict get $res $level rundir] ngspice.out]] $pars]
        dict set out $level $r
        if {[llength [dict get $r bad]]} { set fig failed; continue }
        set f [expr {1e-3 * [dict get $r sigma_buf]}]
        if {$fig ne "failed" && ($fig eq "" || $f > $fig)} { set fig $f; dict set out worst_level $level }
    }
    dict set out figure $fig
    return $out
}

# ------------------------------------------------------------------ extraction

# The array's deck (bench_offset_sens_array) around a level's runs.
proc zt::sens::array_deck {corner view level runs} {
    return [zt::fill bench_offset_sens_array [list @CORNER@ $corner @VIEW@ $view @LEVEL@ $level \
        @RELTOL@ $zt::mc::reltol_default @RUNS@ $runs]]
}

# The instances of an extracted netlist that draw a schematic device's
# mismatch, column by column: Magic extracts each finger of a device as an
# instance of its own (each drawing its own delvto, factuo, w and l).
# pexdevs: the devices of the extraction's top subckt (zt::leafspice); devs:
# the schematic column's (zt::sens::column, column 0's nets); cols: the
# array's columns. A finger takes its device's model, gate, body and L, and
# its source and drain nets: a port net of the column (col, vr, vs, out)
# renamed to the column's, any other port net as it is, an inner net of the
# schematic the one extracted net the device's fingers agree on (consistent
# over the instance's devices; a device whose fingers could sit in more than
# one place waits until another device of its instance fixes the net).
# Returns dict path -> column -> {fingers {names} w {their w, um}}; every
# device placed in every column, its fingers' w summing to its W, or an error.
proc zt::sens::fingers {pexdevs ports devs cols} {
    set out [dict create]
    set pend {}
    foreach d $devs { if {[dict get $d kind] eq "mos"} { lappend pend $d } }
    for {set c 0} {$c < $cols} {incr c} {
        set inner [dict create]
        set left $pend
        while {[llength $left]} {
            set next {}
            foreach d $left {
                lassign [dict get $d nets] dn gn sn bn
                set cand {}; set binds {}
                foreach e $pexdevs {
                    if {[dict get $e model] ne [dict get $d model]} continue
                    set p [dict get $e params]
                    if {![dict exists $p l] || abs([zt::leafspice::um [dict get $p l]] - [dict get $d l]) > 1e-6} continue
                    lassign [dict get $e nets] ed eg es eb
                    foreach {x y} [list $ed $es $es $ed] {
                        set b [dict create]; set ok 1
                        foreach sn_ [list $dn $gn $sn $bn] en [list $x $eg $y $eb] {
                            set want [net_in_col $sn_ $ports $c]
                            if {$want ne ""} { if {$en ne $want} { set ok 0; break } ; continue }
                            if {[dict exists $inner $sn_]} { if {$en ne [dict get $inner $sn_]} { set ok 0; break } ; continue }
                            if {$en in $ports || ([dict exists $b $sn_] && [dict get $b $sn_] ne $en)} { set ok 0; break }
                            dict set b $sn_ $en
                        }
                        if {$ok} { lappend cand [dict get $e name]; lappend binds $b; break }
                    }
                }
                set path "[dict get $d inst].[dict get $d dev]"
                if {![llength $cand]} { error "extraction: no instance of $path in column $c" }
                if {[llength [lsort -unique $binds]] > 1} { lappend next $d; continue }
                dict for {k v} [lindex $binds 0] { dict set inner $k $v }
                set ws {}
                foreach n $cand { foreach e $pexdevs { if {[dict get $e name] eq $n} { lappend ws [zt::leafspice::um [dict get $e params w]] } } }
                set sum 0.0; foreach w $ws { set sum [expr {$sum + $w}] }
                if {abs($sum - [dict get $d w] * [dict get $d m]) > 1e-6 * $sum} {
                    error "extraction: $path in column $c: fingers [join $cand ,] of w [join $ws +] um, not its [dict get $d w] um"
                }
                dict set out $path $c [dict create fingers $cand w $ws]
            }
            if {[llength $next] == [llength $left]} {
                error "extraction: cannot place [join [lmap d $next {string cat [dict get $d inst] . [dict get $d dev]}] {, }] in column $c"
            }
            set left $next
        }
    }
    return $out
}
# A schematic column net (column 0 of the 1 x 1 names) in column c of the
# array: a column port (col_0, vr_0, vs_0, out_0) as column c's, any other
# port as it is, an inner net "".
proc zt::sens::net_in_col {net ports c} {
    if {[regexp {^(col|vr|vs|out)_0$} $net -> g]} { return ${g}_$c }
    if {$net in $ports} { return $net }
    return ""
}

# One finger's step for a parameter of its device: the finger's own kit
# sigma over sqrt(fingers): the fingers moved together then give what their
# independent draws give in power, each finger carrying its share of the
# device (delvto and factuo: the device's sigma; l: the device's over
# sqrt(n); w: its fingers' widths add, sqrt(n) x a finger's).
proc zt::sens::finger_step {kit model w l m param n} {
    set t [string range $model end-3 end]
    switch -- $param {
        delvto { set s [expr {[dict get $kit $t delvto] / sqrt($w * $l * $m)}] }
        factuo { set s [expr {[dict get $kit $t factuo] / sqrt($w * $l * $m)}] }
        w      { set s [dict get $kit $t dw] }
        l      { set s [dict get $kit $t dl] }
    }
    return [expr {$s / sqrt($n)}]
}

# The extraction's second opinion at one level: the schematic's terms
# (zt::sens::run's result sch) that carry share of its power at the level
# (largest first, through the buffer), each recomputed on the extraction (its
# device's fingers in column 0 moved by + and in column 1 by - the step, one
# transient each; the term is half the columns' difference less half their
# difference as they stand); every other term carried from the schematic with
# the extraction's fingers: l over sqrt(n), w times sqrt(n), the rest as it
# is. Returns {sigma_caps sigma_buf (uV) terms {{path param caps buf} ...}
# recomputed N carried N share_recomputed S fingers {...} bad {...}}.
proc zt::sens::extracted {pexnet top style corner level gain sch rundir {share 0.95}} {
    set kit [kit_sigmas]
    set r [dict get $sch $level]
    set half [lmap t [dict get $r terms] {
        lassign $t path p sg cp cm bp bm
        list $path $p [expr {($cp - $cm) / 2.0}] [expr {($bp - $bm) / 2.0}]
    }]
    set half [lsort -real -decreasing -index 4 [lmap h $half {linsert $h end [expr {abs([lindex $h 3])}]}]]
    set tot 0.0; foreach h $half { set tot [expr {$tot + [lindex $h 3] ** 2}] }
    set pick {}; set rest {}; set acc 0.0
    foreach h $half {
        if {$acc < $share * $tot && ![string match bank.* [lindex $h 0]]} {
            lappend pick $h; set acc [expr {$acc + [lindex $h 3] ** 2}]
        } else { lappend rest $h }
    }
    set devs [dict values [dict get $sch devices]]
    set subs [zt::leafspice::parse $pexnet]
    if {![dict exists $subs $top]} { error "$pexnet has no subckt $top" }
    set ports [dict get $subs $top ports]
    set cols [zt::bench::cols_of $ports]
    if {$cols < 2} { error "zt::sens::extracted: needs two columns, $top has $cols" }
    set fg [fingers [dict get $subs $top devices] $ports $devs 2]
    # the runs
    set tm [zt::cds::timing 1]
    set tran "tran [zt::cds::tstep $tm] [expr {[dict get $tm s0] + [dict get $tm period] + [dict get $tm t_gap]}]"
    set meas ""
    foreach c {0 1} { append meas [zt::mc::offset_meas $tm "sensx @TAG@ $c" vr_$c vs_$c out_$c] }
    set runs "alterparam per = 1\nalterparam vrst = [zt::mc::level_vrst $corner [dict get [zt::mc::levels] $level] $gain]\nreset\n$tran\n[string map {@TAG@ nom} $meas]"
    set steps [dict create]
    foreach h $pick {
        lassign $h path p
        set d [dict get $sch devices $path]
        set n [llength [dict get $fg $path 0 fingers]]
        foreach c {0 1} k {1 -1} {
            foreach e [dict get $fg $path $c fingers] w [dict get $fg $path $c w] {
                set el "@n.x1.[string tolower $e].n[dict get $d model]"
                set nom [dict get [dict create delvto 0 factuo 1 w [expr {$w * 1e-6}] l [expr {[dict get $d l] * 1e-6}]] $p]
                set st [finger_step $kit [dict get $d model] $w [dict get $d l] [dict get $d m] $p $n]
                dict set steps $path,$p $st
                append runs "alter $el\[$p\] = [format %.12g [expr {$nom + $k * $st}]]\n"
                append runs "let zt_p = $el\[$p\] - ([format %.12g $nom])\necho \"ZT set $path $p $c $e \$&zt_p\"\n"
                lappend restore($path,$p) "alter $el\[$p\] = [format %.12g $nom]"
            }
        }
        append runs "$tran\n[string map [list @TAG@ $path,$p] $meas][join $restore($path,$p) \n]\n"
    }
    set files [zt::cds::run_files $corner extracted $pexnet $top [dict create buf 1 hold_reset 1]]
    set deck [array_deck $corner extracted $level $runs]
    set res [zt::bench::pool [list [list x [file join $rundir sensx_${corner}_$level] $deck $files]]]
    set text [zt::read_file [file join [dict get $res x rundir] ngspice.out]]
    # parse
    set got [dict create]; set bad {}
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lrange $w 0 1] eq {ZT sensx} && [llength $w] == 10} {
            lassign [lrange $w 2 end] tag c vr vs bs br dd db
            if {[string is double -strict $dd] && [string is double -strict $db]} { dict set got $tag,$c [list $dd $db] }
        } elseif {[lrange $w 0 1] eq {ZT set} && [llength $w] == 7} {
            lassign [lrange $w 2 end] path p c e v
            set want [expr {($c == 0 ? 1 : -1) * [dict get $steps $path,$p]}]
            if {![string is double -strict $v] || abs($v - $want) > 1e-4 * abs($want)} { lappend bad "$path $p $e: not set to $want ($v)" }
        }
    }
    foreach c {0 1} { if {![dict exists $got nom,$c]} { lappend bad "no transient as it stands (column $c)" } }
    set terms {}; set s2c 0.0; set s2b 0.0
    foreach h $pick {
        lassign $h path p
        if {![dict exists $got $path,$p,0] || ![dict exists $got $path,$p,1] || [llength $bad]} { lappend bad "$path $p: no transient"; continue }
        lassign [dict get $got $path,$p,0] d0 b0
        lassign [dict get $got $path,$p,1] d1 b1
        lassign [dict get $got nom,0] n0 m0
        lassign [dict get $got nom,1] n1 m1
        set tc [expr {1e6 * (($d0 - $d1) - ($n0 - $n1)) / 2.0}]
        set tb [expr {1e6 * (($b0 - $b1) - ($m0 - $m1)) / 2.0}]
        lappend terms [list $path $p $tc $tb recomputed]
        set s2c [expr {$s2c + $tc ** 2}]; set s2b [expr {$s2b + $tb ** 2}]
    }
    foreach h $rest {
        lassign $h path p tc tb
        set k 1.0
        if {![string match bank.* $path] && $p in {w l}} {
            set n [llength [dict get $fg $path 0 fingers]]
            set k [expr {$p eq "l" ? 1.0 / sqrt($n) : sqrt($n)}]
        }
        lappend terms [list $path $p [expr {$k * $tc}] [expr {$k * $tb}] carried]
        set s2c [expr {$s2c + ($k * $tc) ** 2}]; set s2b [expr {$s2b + ($k * $tb) ** 2}]
    }
    set nf [dict create]
    dict for {path byc} $fg { dict set nf $path [llength [dict get $byc 0 fingers]] }
    return [dict create sigma_caps [expr {sqrt($s2c)}] sigma_buf [expr {sqrt($s2b)}] terms $terms \
        recomputed [llength $pick] carried [llength $rest] share_recomputed [expr {$tot > 0 ? $acc / $tot : 0}] \
        fingers $nf bad $bad]
}
