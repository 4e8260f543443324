# fill.tcl: the one template filler. Every deck template (benches/<name>.sp,
# hand/*.sp, a leaf's bench) is filled here: each @KEY@ field replaced from a
# map in one pass, and a field the map leaves unfilled, or a map key the
# template does not hold, is an error (a typo cannot pass silently).
namespace eval zt {}

# Fill a template with a map {@KEY@ value ...}. name: a bench under benches/
# (bench_read), or a path to a template file (it holds a / or ends in .sp).
# The text "@KEY@" itself is the templates' name for their fields (each
# header says "Template: @KEY@ fields are filled by ..."): never a field.
proc zt::fill {name map} {
    if {[string first / $name] >= 0 || [string match *.sp $name]} {
        set path $name
    } else {
        set path [file join $::zt::root benches $name.sp]
    }
    if {![file isfile $path]} { error "fill: no template $path" }
    return [zt::fill_text $path [zt::read_file $path] $map]
}

# The same on a template's text; what names it in an error.
proc zt::fill_text {what text map} {
    if {[llength $map] % 2} { error "fill $what: the map has an odd number of words" }
    set keys [dict create]
    foreach {k v} $map {
        if {![regexp {^@[A-Z][A-Z0-9_]*@$} $k]} { error "fill $what: map key '$k' is not an @KEY@ field" }
        if {$k eq "@KEY@"} { error "fill $what: @KEY@ names the fields, it is not one" }
        if {[dict exists $keys $k]} { error "fill $what: map key $k given twice" }
        dict set keys $k 1
        if {[string first $k $text] < 0} { error "fill $what: map key $k is not in the template" }
    }
    set left {}
    foreach f [lsort -unique [regexp -all -inline {@[A-Z][A-Z0-9_]*@} $text]] {
        if {$f ne "@KEY@" && ![dict exists $keys $f]} { lappend left $f }
    }
    if {[llength $left]} { error "fill $what: field[expr {[llength $left] > 1 ? "s" : ""}] [join $left {, }] left unfilled" }
    return [string map $map $text]
}
