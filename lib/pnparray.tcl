# sic::pnparray: a matched array of vertical pnp units for a bandgap's dVbe.
#   sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8
#
# Each unit is drawn by the library: a square emitter of p+ diffusion (-emitter 3p40,
# the default, 3.40 um; or 0p68, 0.68 um) in its own n-base (Magic type pnp), an
# n-tap ring inside the base as the base contact, and a p-tap grid on the substrate
# (the collector) around every unit. Magic extracts each unit as
# sky130_fd_pr__pnp_05v5_W3p40L3p40 (or _W0p68L0p68).
# Pattern 1-in-N: an s x s grid (s odd, s*s = N + 1) with the single unit in the
# middle (pin E1) and the N others around it (pin EN); -dummies K adds K rings of
# dummy units, emitter on the base. Bases are common (pin B), the collector grid
# is common (pin C).
# Wiring: each row's emitters on metal2 at the row's centre line, split where the
# role changes; the EN runs meet a metal3 spine at the left through a metal3 bridge
# under the centre line; E1 rises on metal3 out of the top; each row's bases on a
# metal2 track along the base rings' lower sides, out to a metal3 spine at the right.
# Pins, in order: E1 EN B C (EN is E8 for 1-in-8, E24 for 1-in-24).

namespace eval sic {}

namespace eval sic::kit {
    # The two emitters of the kit's pnp_05v5. The 3.40 um emitter's model has an
    # emission coefficient nf of 1.0009 (the 0.68 um one: 1.028, which alone moves
    # dVbe 2.8 % off (kT/q) ln 8), and 40 times less emitter resistance.
    variable pnp [dict create \
        pnp_05v5 [dict create 3p40 [dict create model sky130_fd_pr__pnp_05v5_W3p40L3p40 emitter 3.40] \
                              0p68 [dict create model sky130_fd_pr__pnp_05v5_W0p68L0p68 emitter 0.68]] \
    ]
}

sic::command sic::pnparray -synopsis "sic::pnparray -dev DEVICE ?-option value ...?" \
    -draws "a 1-in-N array of vertical pnp units: one unit in the middle of an s x s grid, N around it" \
    -pins "E1 EN B C (the single emitter, the N emitters, common base, common collector; EN is E8 for 1-in-8)" \
    -spec [list \
        [list dev {} required "[join [dict keys $sic::kit::pnp] {, }]"] \
        {n 8 posint "N, the units around the single one: N + 1 the square of an odd number of 3 or more (8, 24, 48)"} \
        {pattern 1-in-8 any "1-in-N, N equal to -n"} \
        {dummies 0 nonneg_int "rings of dummy units (emitter on the base) around the grid, at most 2"} \
        {emitter 3p40 {oneof 3p40 0p68} "3p40 (3.40 um emitter) or 0p68 (0.68 um)"} \
        {name {} any "cell name: letters, digits and _; default pnparray_DEV_1inN(_dDUMMIES)(_e0p68)" "from the parameters"} \
    ]

proc sic::pnparray_options {arglist} {
    set o [sic::options sic::pnparray [sic::spec sic::pnparray] $arglist]
    set dev [dict get $o dev]
    if {![dict exists $sic::kit::pnp $dev]} {
        error "sic::pnparray: option -dev $dev is not a pnp of sky130A drawn by sicmatch (known: [join [dict keys $sic::kit::pnp] {, }])"
    }
    set p [dict get $o pattern]
    if {![regexp {^1-in-([1-9][0-9]*)$} $p -> pn]} {
        error "sic::pnparray: option -pattern must read 1-in-N (given: $p)"
    }
    set n [dict get $o n]
    if {$pn ne $n} {
        error "sic::pnparray: option -n $n does not match -pattern $p"
    }
    set s [expr {int(round(sqrt($n + 1)))}]
    if {$s * $s != $n + 1 || $s % 2 == 0 || $s < 3} {
        error "sic::pnparray: option -n $n: 1-in-N needs N + 1 to be the square of an odd number of 3 or more (8, 24, 48)"
    }
    if {[dict get $o dummies] > 2} {
        error "sic::pnparray: option -dummies [dict get $o dummies]: at most 2 rings"
    }
    if {[dict get $o name] eq ""} {
        dict set o name "pnparray_${dev}_1in${n}[expr {[dict get $o dummies] ? "_d[dict get $o dummies]" : ""}][expr {[dict get $o emitter] eq "3p40" ? "" : "_e0p68"}]"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o name]]} {
        error "sic::pnparray: option -name must be a cell name of letters, digits and _ (given: [dict get $o name])"
    }
    return $o
}

# sic::pnparray_roles S K -> row-major roles of an (S+2K)-square grid: 1, N or D.
proc sic::pnparray_roles {s k} {
    set t [expr {$s + 2 * $k}]
    set c [expr {$t / 2}]
    set roles {}
    for {set i 0} {$i < $t} {incr i} {
        for {set j 0} {$j < $t} {incr j} {
            if {$i < $k || $j < $k || $i >= $t - $k || $j >= $t - $k} {
                lappend roles D
            } elseif {$i == $c && $j == $c} {
                lappend roles 1
            } else {
                lappend roles N
            }
        }
    }
    return $roles
}

proc sic::pnparray_plan {o} {
    set d [dict get $sic::kit::pnp [dict get $o dev] [dict get $o emitter]]
    set n [dict get $o n]
    set s [expr {int(round(sqrt($n + 1)))}]
    set k [dict get $o dummies]
    set t [expr {$s + 2 * $k}]
    set roles [sic::pnparray_roles $s $k]
    set en E$n
    # unit geometry from the emitter: emitter to base ring 0.55 um, ring 0.41 um, base
    # 0.2 um beyond the ring, 2.0 um between bases (the collector strip in the middle)
    set e [dict get $d emitter]
    set half [expr {$e / 2.0}]
    set hr [expr {$half + 0.96}]
    set hb [expr {$hr + 0.2}]
    set P [expr {2 * $hb + 2.0}]
    set ec [expr {$half - 0.085}]
    set shapes {}
    set labels {}
    set units {}
    set X [expr {$t * $P}]
    set xspl -1.2; set xspr [expr {$X + 1.2}]
    # collector: the outer ring with its metal1, and the inner grid of p-tap strips
    lappend shapes {*}[sic::guardring::ring psd psc -0.205 -0.205 [expr {$X + 0.205}] [expr {$X + 0.205}] 0.41]
    for {set i 1} {$i < $t} {incr i} {
        set v [expr {$i * $P}]
        foreach {x0 y0 x1 y1} [list 0 [expr {$v - 0.205}] $X [expr {$v + 0.205}] \
                                    [expr {$v - 0.205}] 0 [expr {$v + 0.205}] $X] {
            sic::plan::R psd $x0 $y0 $x1 $y1
        }
        sic::plan::R locali 0 [expr {$v - 0.085}] $X [expr {$v + 0.085}]
        sic::plan::R locali [expr {$v - 0.085}] 0 [expr {$v + 0.085}] $X
        for {set j 0} {$j < $t} {incr j} {
            set a [expr {$j * $P + 0.7}]; set b [expr {($j + 1) * $P - 0.7}]
            sic::plan::R psc $a [expr {$v - 0.085}] $b [expr {$v + 0.085}]
            sic::plan::R psc [expr {$v - 0.085}] $a [expr {$v + 0.085}] $b
        }
    }
    # units
    for {set i 0} {$i < $t} {incr i} {
        for {set j 0} {$j < $t} {incr j} {
            set role [lindex $roles [expr {$i * $t + $j}]]
            set cx [expr {($j + 0.5) * $P}]; set cy [expr {($i + 0.5) * $P}]
            sic::plan::R pnp [expr {$cx - $hb}] [expr {$cy - $hb}] [expr {$cx + $hb}] [expr {$cy + $hb}]
            sic::plan::R pdiff [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
            sic::plan::R pdiffc [expr {$cx - $ec}] [expr {$cy - $ec}] [expr {$cx + $ec}] [expr {$cy + $ec}]
            sic::plan::R locali [expr {$cx - $ec}] [expr {$cy - $ec - 0.08}] [expr {$cx + $ec}] [expr {$cy + $ec + 0.08}]
            sic::plan::R mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            sic::plan::R metal1 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
            sic::plan::R via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
            # base contact ring inside the base; its lower side carries the B track
            lappend shapes {*}[sic::guardring::ring nsd nsc [expr {$cx - $hr}] [expr {$cy - $hr}] \
                [expr {$cx + $hr}] [expr {$cy + $hr}] 0.41]
            set yb [expr {$cy - $hr + 0.205}]
            sic::plan::R via1 [expr {$cx - 0.13}] [expr {$yb - 0.13}] [expr {$cx + 0.13}] [expr {$yb + 0.13}]
            switch -- $role {
                1 { lappend units [list 1 C B E1] }
                N { lappend units [list N C B $en] }
                D {
                    lappend units [list D C B B]
                    # dummy: emitter on the base, by metal2 down to the B track
                    sic::plan::R metal2 [expr {$cx - 0.15}] $yb [expr {$cx + 0.15}] $cy
                }
            }
        }
        # this row's metal2: emitter runs at the centre line, the B track below
        set cy [expr {($i + 0.5) * $P}]
        set yb [expr {$cy - $hr + 0.205}]
        sic::plan::R metal2 [expr {0.5 * $P - 1.2}] [expr {$yb - 0.15}] [expr {$xspr + 0.2}] [expr {$yb + 0.15}]
        sic::plan::R via2 [expr {$xspr - 0.14}] [expr {$yb - 0.14}] [expr {$xspr + 0.14}] [expr {$yb + 0.14}]
        set runs {}
        set j 0
        while {$j < $t} {
            set role [lindex $roles [expr {$i * $t + $j}]]
            set j0 $j
            while {$j < $t && [lindex $roles [expr {$i * $t + $j}]] eq $role} { incr j }
            lappend runs [list $role $j0 [expr {$j - 1}]]
        }
        set ybr [expr {$cy - 0.75}]
        set xlast ""
        foreach r $runs {
            lassign $r role j0 j1
            set x0 [expr {($j0 + 0.5) * $P - 1.0}]; set x1 [expr {($j1 + 0.5) * $P + 1.0}]
            sic::plan::R metal2 $x0 [expr {$cy - 0.15}] $x1 [expr {$cy + 0.15}]
            if {$role eq "N"} {
                # the run's left end: via2 and a metal3 stub down to the bridge
                set xv [expr {$x0 + 0.3}]
                sic::plan::R via2 [expr {$xv - 0.14}] [expr {$cy - 0.14}] [expr {$xv + 0.14}] [expr {$cy + 0.14}]
                sic::plan::R metal3 [expr {$xv - 0.2}] [expr {$ybr - 0.2}] [expr {$xv + 0.2}] [expr {$cy + 0.2}]
                set xlast $xv
            } elseif {$role eq "1"} {
                set xc [expr {($j0 + 0.5) * $P}]
                sic::plan::R via2 [expr {$xc - 0.14}] [expr {$cy - 0.14}] [expr {$xc + 0.14}] [expr {$cy + 0.14}]
                sic::plan::R metal3 [expr {$xc - 0.2}] [expr {$cy - 0.2}] [expr {$xc + 0.2}] [expr {$X + 1.2}]
                lappend labels [list metal3 [sic::kit::snap [expr {$xc - 0.15}]] [sic::kit::snap [expr {$X + 0.9}]] \
                    [sic::kit::snap [expr {$xc + 0.15}]] [sic::kit::snap [expr {$X + 1.2}]] E1]
            }
        }
        if {$xlast ne ""} {
            sic::plan::R metal3 [expr {$xspl - 0.2}] [expr {$ybr - 0.2}] [expr {$xlast + 0.2}] [expr {$ybr + 0.2}]
        }
    }
    # spines
    sic::plan::R metal3 [expr {$xspl - 0.2}] 0.5 [expr {$xspl + 0.2}] [expr {$X - 0.5}]
    sic::plan::R metal3 [expr {$xspr - 0.2}] 0.5 [expr {$xspr + 0.2}] [expr {$X - 0.5}]
    lappend labels [list metal3 [sic::kit::snap [expr {$xspl - 0.15}]] 0.500 [sic::kit::snap [expr {$xspl + 0.15}]] 0.800 $en]
    lappend labels [list metal3 [sic::kit::snap [expr {$xspr - 0.15}]] 0.500 [sic::kit::snap [expr {$xspr + 0.15}]] 0.800 B]
    lappend labels [list metal1 -0.145 -0.145 0.145 0.145 C]
    return [dict create shapes $shapes labels $labels pins [list E1 $en B C] units $units \
        roles $roles side $t model [dict get $d model]]
}

proc sic::pnparray {args} {
    if {[sic::helpcall sic::pnparray $args]} return
    set o [sic::pnparray_options $args]
    set plan [sic::pnparray_plan $o]
    set name [dict get $o name]
    set lines {}
    set i 0
    foreach u [dict get $plan units] {
        lassign $u role c b e
        lappend lines "XQ${role}_$i $c $b $e [dict get $plan model]"
        incr i
    }
    set call [sic::views::call sic::pnparray $o {dev n pattern dummies emitter name}]
    return [sic::emit sic::pnparray $name $plan [sic::views::subckt $name [dict get $plan pins] $call $lines] {C ground}]
}
