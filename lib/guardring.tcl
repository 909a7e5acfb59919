# sic::guardring: wraps a drawn cell in a new cell with guard rings of tap diffusion
# and, optionally, a shield plate over its devices.
#   sic::guardring -around inp -kind pdiff_nwell -shield met1
#
# Kinds (the inner ring first):
#   pdiff_nwell  for pfet cells in their n-well: an n-tap ring inside the n-well,
#                which the wrapper extends to meet the cell's well, strapped on metal1
#                to the cell's body pin; and a p-tap ring on the substrate outside the
#                well, pin SUB.
#   ndiff_psub   for nfet cells on the substrate: a p-tap ring, strapped on metal1 to
#                the cell's body pin (the substrate); and an n-tap ring in its own
#                n-well ring outside it, pin NWELL (to the supply: it collects the
#                electrons injected into the substrate).
# Each ring is tap diffusion with a continuous row of contacts on each side, local
# interconnect and a closed metal1 loop.
# -shield met1|met2|met3|none: a plate on that metal over the cell's gates and
# diffusion (their bounding box grown by -shield_margin), pin SH. The command refuses a
# shield that would touch the cell's own metal on that layer.
# Pins, in order: the cell's pins, then SUB or NWELL, then SH.

namespace eval sic {}

sic::command sic::guardring -synopsis "sic::guardring -around CELL ?-option value ...?" \
    -draws "wraps a drawn cell in two guard rings of tap diffusion and an optional shield plate over its devices" \
    -pins "the wrapped cell's pins, then SUB (pdiff_nwell) or NWELL (ndiff_psub), then SH (with a shield)" \
    -spec {
        {around {} required "the cell to wrap, drawn before into [sic::outdir]: CELL.mag (drawn in Magic) and CELL.spice"}
        {kind pdiff_nwell {oneof pdiff_nwell ndiff_psub} "pdiff_nwell (pfet cells: n-tap ring in the n-well, p-tap ring outside) or ndiff_psub (nfet cells: p-tap ring, n-tap ring in an n-well ring)"}
        {shield none {oneof met1 met2 met3 none} "met1, met2, met3 or none: a plate on that metal over the cell's gates and diffusion, pin SH"}
        {body B any "the wrapped cell's body pin, with a label on metal1; the inner ring is strapped to it"}
        {gap {} any "um from the wrapped cell's outline to the inner ring, on the 0.005 um grid; default by -kind" "0.5 (pdiff_nwell), 1.2 (ndiff_psub)"}
        {shield_margin 0.1 posnum "um by which the plate overhangs the gates and diffusion"}
        {name {} any "cell name: letters, digits and _; default CELL_KIND_SHIELD" "CELL_KIND_SHIELD"}
    }

proc sic::guardring_options {arglist} {
    set o [sic::options sic::guardring [sic::spec sic::guardring] $arglist]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o around]]} {
        error "sic::guardring: option -around must be a cell name of letters, digits and _ (given: [dict get $o around])"
    }
    if {[dict get $o name] eq ""} {
        dict set o name "[dict get $o around]_[dict get $o kind]_[dict get $o shield]"
    }
    # default gap: 0.5 um for pdiff_nwell; 1.2 um for ndiff_psub, whose inner p-tap ring
    # faces the cell's body tap on the substrate: nearer than 1.07 um their thick-oxide
    # areas merge, and Magic's GDS writer reports "parent and child disagree on CIF"
    if {[dict get $o gap] eq ""} {
        dict set o gap [dict get {pdiff_nwell 0.5 ndiff_psub 1.2} [dict get $o kind]]
    } elseif {![sic::kit::isnum [dict get $o gap]] || [dict get $o gap] <= 0} {
        error "sic::guardring: option -gap must be a positive number in um (given: [dict get $o gap])"
    }
    foreach k {name around} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o $k]]} {
            error "sic::guardring: option -$k must be a cell name of letters, digits and _ (given: [dict get $o $k])"
        }
    }
    foreach k {gap shield_margin} {
        if {![sic::kit::ongrid [dict get $o $k]]} {
            error "sic::guardring: option -$k [dict get $o $k] is off the $sic::kit::grid um grid"
        }
    }
    if {[dict get $o around] eq [dict get $o name]} {
        error "sic::guardring: option -name [dict get $o name] is the cell it wraps"
    }
    return $o
}

# sic::guardring::ring LAYER... : the shapes of one closed ring whose outer edge is the
# box X0 Y0 X1 Y1, tap width TW.
namespace eval sic::guardring {}
proc sic::guardring::ring {tap tapc x0 y0 x1 y1 tw} {
    set shapes {}
    set c 0.17; set tin 0.12
    # tap loop: four sides
    sic::plan::R $tap $x0 $y0 $x1 [expr {$y0 + $tw}]
    sic::plan::R $tap $x0 [expr {$y1 - $tw}] $x1 $y1
    sic::plan::R $tap $x0 $y0 [expr {$x0 + $tw}] $y1
    sic::plan::R $tap [expr {$x1 - $tw}] $y0 $x1 $y1
    # the middle line of the band, inset tin from both edges
    set a0 [expr {$x0 + $tin}]; set a1 [expr {$x1 - $tin}]
    set b0 [expr {$y0 + $tin}]; set b1 [expr {$y1 - $tin}]
    # local interconnect and metal1 loops
    foreach {layer grow} {locali 0 metal1 0.06} {
        set g $grow
        sic::plan::R $layer [expr {$a0 - $g}] [expr {$b0 - $g}] [expr {$a1 + $g}] [expr {$b0 + $c + $g}]
        sic::plan::R $layer [expr {$a0 - $g}] [expr {$b1 - $c - $g}] [expr {$a1 + $g}] [expr {$b1 + $g}]
        sic::plan::R $layer [expr {$a0 - $g}] [expr {$b0 - $g}] [expr {$a0 + $c + $g}] [expr {$b1 + $g}]
        sic::plan::R $layer [expr {$a1 - $c - $g}] [expr {$b0 - $g}] [expr {$a1 + $g}] [expr {$b1 + $g}]
    }
    # contacts and mcon on each side, clear of the corners by 0.5 um
    set e 0.5
    foreach layer [list $tapc mcon] {
        sic::plan::R $layer [expr {$a0 + $e}] $b0 [expr {$a1 - $e}] [expr {$b0 + $c}]
        sic::plan::R $layer [expr {$a0 + $e}] [expr {$b1 - $c}] [expr {$a1 - $e}] $b1
        sic::plan::R $layer $a0 [expr {$b0 + $e}] [expr {$a0 + $c}] [expr {$b1 - $e}]
        sic::plan::R $layer [expr {$a1 - $c}] [expr {$b0 + $e}] $a1 [expr {$b1 - $e}]
    }
    return $shapes
}

# sic::guardring_plan OPTS MAG SPICE -> the plan of the wrapper: shapes, labels, pins,
# the inner cell's pins; MAG is the inner cell read by sic::magfile::read.
proc sic::guardring_plan {o mag} {
    set around [dict get $o around]
    set rects [dict get $mag rects]
    set kind [dict get $o kind]
    set hasn [expr {[dict exists $rects mvpdiff] || [dict exists $rects mvpmos]}]
    set hasp [expr {[dict exists $rects mvndiff] || [dict exists $rects mvnmos]}]
    set well [dict exists $rects nwell]
    if {$kind eq "pdiff_nwell" && !($hasn && $well && !$hasp)} {
        error "sic::guardring: option -kind pdiff_nwell needs a cell of pfet devices in an n-well ($around has none; an nfet cell takes ndiff_psub)"
    }
    if {$kind eq "ndiff_psub" && !($hasp && !$hasn)} {
        error "sic::guardring: option -kind ndiff_psub needs a cell of nfet devices ($around has none; a pfet cell takes pdiff_nwell)"
    }
    # the inner cell's ports, in order
    set ports {}
    foreach l [dict get $mag labels] {
        if {[lindex $l 6] > 0} { lappend ports [lindex $l 6] $l }
    }
    if {![llength $ports]} { error "sic::guardring: option -around $around: the cell has no ports" }
    set ports [lsort -integer -stride 2 -index 0 $ports]
    # a pin may carry several labels (a row's body: its tap and its track)
    set inner {}
    set body ""
    set bodyon {}
    foreach {i l} $ports {
        if {[lindex $l 5] ni $inner} { lappend inner [lindex $l 5] }
        if {[lindex $l 5] eq [dict get $o body]} {
            lappend bodyon [lindex $l 0]
            if {[lindex $l 0] eq "metal1" && $body eq ""} { set body $l }
        }
    }
    if {![llength $bodyon]} {
        error "sic::guardring: option -body [dict get $o body]: no such pin on $around ($inner)"
    }
    if {$body eq ""} {
        error "sic::guardring: option -body [dict get $o body]: the pin is on [join $bodyon {, }], not metal1"
    }

    set tw 0.41
    set gap [dict get $o gap]
    lassign [sic::magfile::bbox $rects] ix0 iy0 ix1 iy1
    set shapes {}
    set labels {}
    set pins $inner

    # inner ring
    set r1 [list [expr {$ix0 - $gap - $tw}] [expr {$iy0 - $gap - $tw}] [expr {$ix1 + $gap + $tw}] [expr {$iy1 + $gap + $tw}]]
    if {$kind eq "pdiff_nwell"} {
        lassign {mvnsd mvnsc mvpsd mvpsc SUB} t1 c1 t2 c2 pin2
        set wellgap 0.4
        set ringgap 1.0
    } else {
        lassign {mvpsd mvpsc mvnsd mvnsc NWELL} t1 c1 t2 c2 pin2
        set ringgap 1.0
    }
    lappend shapes {*}[sic::guardring::ring $t1 $c1 {*}$r1 $tw]
    # strap from the ring's lower side to the body pin's metal1
    lassign $body - bx0 by0 bx1 by1
    sic::plan::R metal1 $bx0 [expr {[lindex $r1 1] + 0.06}] [expr {$bx0 + 0.29}] [expr {$by0 + 0.1}]

    if {$kind eq "pdiff_nwell"} {
        # the wrapper's n-well: over the inner ring and everything inside it
        set w [list [expr {[lindex $r1 0] - $wellgap}] [expr {[lindex $r1 1] - $wellgap}] \
            [expr {[lindex $r1 2] + $wellgap}] [expr {[lindex $r1 3] + $wellgap}]]
        sic::plan::R nwell {*}$w
        set d [expr {$ringgap}]
        set r2 [list [expr {[lindex $w 0] - $d - $tw}] [expr {[lindex $w 1] - $d - $tw}] \
            [expr {[lindex $w 2] + $d + $tw}] [expr {[lindex $w 3] + $d + $tw}]]
        lappend shapes {*}[sic::guardring::ring $t2 $c2 {*}$r2 $tw]
    } else {
        set d [expr {$ringgap + 0.4}]
        set r2 [list [expr {[lindex $r1 0] - $d - $tw}] [expr {[lindex $r1 1] - $d - $tw}] \
            [expr {[lindex $r1 2] + $d + $tw}] [expr {[lindex $r1 3] + $d + $tw}]]
        lappend shapes {*}[sic::guardring::ring $t2 $c2 {*}$r2 $tw]
        # the n-well ring under the n-tap ring, 0.4 um beyond its edges
        lassign $r2 a b c e
        set q 0.4
        sic::plan::R nwell [expr {$a - $q}] [expr {$b - $q}] [expr {$c + $q}] [expr {$b + $tw + $q}]
        sic::plan::R nwell [expr {$a - $q}] [expr {$e - $tw - $q}] [expr {$c + $q}] [expr {$e + $q}]
        sic::plan::R nwell [expr {$a - $q}] [expr {$b - $q}] [expr {$a + $tw + $q}] [expr {$e + $q}]
        sic::plan::R nwell [expr {$c - $tw - $q}] [expr {$b - $q}] [expr {$c + $q}] [expr {$e + $q}]
    }
    lappend pins $pin2
    lassign $r2 a b
    lappend labels [list metal1 [sic::kit::snap [expr {$a + 0.06}]] [sic::kit::snap [expr {$b + 0.06}]] \
        [sic::kit::snap [expr {$a + 0.35}]] [sic::kit::snap [expr {$b + 0.35}]] $pin2]

    # the inner cell's pins, labelled again on their own metal in the wrapper: each once
    # (the body on its metal1), since two labels of one text on two pieces of the
    # wrapper's own paint make Magic warn of a label on unconnected nodes. A parent
    # reaches the inner cell's other labels with sic::pins on the inner cell, which the
    # wrapper places unmoved.
    set relabelled {}
    foreach {i l} $ports {
        lassign $l layer x0 y0 x1 y1 txt
        if {$txt in $relabelled} continue
        if {$txt eq [dict get $o body]} { lassign $body layer x0 y0 x1 y1 txt }
        lappend relabelled $txt
        sic::plan::R $layer $x0 $y0 $x1 $y1
        lappend labels [list $layer $x0 $y0 $x1 $y1 $txt]
    }

    # shield
    set sh [dict get $o shield]
    if {$sh ne "none"} {
        set layer [dict get {met1 metal1 met2 metal2 met3 metal3} $sh]
        set dev [sic::magfile::bbox $rects {mvpdiff mvndiff mvpdiffc mvndiffc mvpmos mvnmos}]
        set m [dict get $o shield_margin]
        lassign $dev dx0 dy0 dx1 dy1
        set plate [list [expr {$dx0 - $m}] [expr {$dy0 - $m}] [expr {$dx1 + $m}] [expr {$dy1 + $m}]]
        # wide-metal spacing: 0.28 um from every shape of the cell on that metal
        set keep 0.28
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                lassign $r x0 y0 x1 y1
                lassign $plate p0 q0 p1 q1
                if {$x0 < $p1 + $keep && $x1 > $p0 - $keep && $y0 < $q1 + $keep && $y1 > $q0 - $keep} {
                    error "sic::guardring: option -shield $sh: $around has $layer within $keep um of its devices (at $r)"
                }
            }
        }
        sic::plan::R $layer {*}$plate
        lassign $plate p0 q0
        lappend labels [list $layer [sic::kit::snap $p0] [sic::kit::snap $q0] \
            [sic::kit::snap [expr {$p0 + 0.3}]] [sic::kit::snap [expr {$q0 + 0.3}]] SH]
        lappend pins SH
    }
    return [dict create shapes $shapes labels $labels pins $pins inner $inner \
        bbox [lmap v $r2 {sic::kit::snap $v}]]
}

proc sic::guardring {args} {
    if {[sic::helpcall sic::guardring $args]} return
    set o [sic::guardring_options $args]
    set dir [sic::outdir]
    set around [dict get $o around]
    set magpath [file join $dir $around.mag]
    set sppath [file join $dir $around.spice]
    # the wrapped cell's layout and subcircuit, both drawn before into the folder
    if {![file readable $magpath]} {
        set how [expr {[sic::draw::inmagic] ? "draw $around first"
            : "in tclsh a command writes no .mag: draw $around in Magic first"}]
        error "sic::guardring: option -around $around: needs the wrapped cell's layout $magpath; $how"
    }
    if {![file readable $sppath]} {
        error "sic::guardring: option -around $around: needs the wrapped cell's subcircuit $sppath beside $magpath"
    }
    set plan [sic::guardring_plan $o [sic::magfile::read $magpath]]
    set name [dict get $o name]
    set f [open $sppath]; set inner_sp [read $f]; close $f
    set call [sic::views::call sic::guardring $o {around kind shield body gap shield_margin name}]
    set sp [sic::views::subckt $name [dict get $plan pins] $call \
        [list "X1 [join [dict get $plan inner] { }] $around"] $inner_sp]
    set uses [dict create B [expr {[dict get $o kind] eq "pdiff_nwell" ? "power" : "ground"}] \
        SUB ground NWELL power]
    return [sic::emit sic::guardring $name $plan $sp $uses [list [list $around [file join $dir $around.mag]]]]
}
