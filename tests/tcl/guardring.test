# Tests of sic::guardring (lib/guardring.tcl sic::guardring_options, sic::guardring_plan,
# sic::guardring): bad calls (a Tcl error naming the option and the value, no new or
# changed file in the outdir), the default -gap of each kind, the views of the
# wrapper (pins, the inner subcircuit in the .spice, the .mag use line), and the
# feedback entries of Magic's `gds write` on each wrapper.
# Every test needs cells drawn in Magic: one Magic run (temporary folder) draws the
# inner cells, the wrappers and the bad calls; a second run loads a wrapper from a
# copy of its folder. Without magic on PATH the tests fail.
#
# Inner cells (folder cells/):
#   inp                 sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp
#   mirror_nfet_...     sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid
#   mirror_small        sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small
#   metal1_over_diff    tests/cases/guardring: mvndiff under metal1, pin B (copied in)
# Wrappers (folder views/, a copy of cells/):
#   inp_pdiff_nwell_met1   -around inp -kind pdiff_nwell -shield met1 (the reference)
#   gr_mirror              -around mirror_nfet_... -kind ndiff_psub -shield none
#   gr_mirror_met2         -around mirror_nfet_... -kind ndiff_psub -shield met2
#   gr_small               -around mirror_small -kind pdiff_nwell -shield none
#   gr_fixture_met2        -around metal1_over_diff -kind ndiff_psub -shield met2
#   gr_mirror_gap1p05      -around mirror_nfet_... -kind ndiff_psub -shield none -gap 1.05
#                          (0.05 um nearer than the 1.1 um at which Magic's GDS writer
#                          stops reporting "parent and child disagree on CIF" for HVI)

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::guardringtest {
    namespace import ::tcltest::*

    # the reference mirror's default name, from the library's own option parser
    variable mirror [dict get [sic::mirror_options {-dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid}] name]
    variable fixture [file normalize [file join $sictest::here .. cases guardring]]

    variable inner [list \
        inp          {-dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp} \
        $mirror      {-dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid} \
        mirror_small {-dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small} \
    ]

    # Wrappers: name, call, inner cell, pins.
    variable wrappers [list \
        inp_pdiff_nwell_met1 {-around inp -kind pdiff_nwell -shield met1} inp \
            {DA DB GA GB S B SUB SH} \
        gr_mirror [list -around $mirror -kind ndiff_psub -shield none -name gr_mirror] $mirror \
            {D0 D1 D2 G S B NWELL} \
        gr_mirror_met2 [list -around $mirror -kind ndiff_psub -shield met2 -name gr_mirror_met2] $mirror \
            {D0 D1 D2 G S B NWELL SH} \
        gr_small {-around mirror_small -kind pdiff_nwell -shield none -name gr_small} mirror_small \
            {D0 D1 G S B SUB} \
        gr_fixture_met2 {-around metal1_over_diff -kind ndiff_psub -shield met2 -name gr_fixture_met2} \
            metal1_over_diff {B NWELL SH} \
        gr_mirror_gap1p05 [list -around $mirror -kind ndiff_psub -shield none -gap 1.05 -name gr_mirror_gap1p05] \
            $mirror {D0 D1 D2 G S B NWELL} \
    ]

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the option alone), the tcltest constraints.
    variable bad [list \
        kind-unknown    {-kind nokind}                        [list -around $mirror -kind nokind]      {{-kind nokind}}  {} \
        shield-unknown  {-shield met9}                        [list -around $mirror -kind ndiff_psub -shield met9] {{-shield met9}} {} \
        around-nocell   {-around a cell not in the outdir}    {-around nocell -kind ndiff_psub}        {{-around nocell}} {} \
        around-missing  {no -around}                          {-kind ndiff_psub -shield met1}          {{-around {}}}    {} \
        kind-p-on-n     {-kind pdiff_nwell around an nfet cell} [list -around $mirror -kind pdiff_nwell] {{-kind pdiff_nwell}} {} \
        kind-n-on-p     {-kind ndiff_psub around a pfet cell} {-around mirror_small -kind ndiff_psub}  {{-kind ndiff_psub}} {} \
        shield-on-metal {-shield met1 on a cell with metal1 over its diffusion} \
            {-around metal1_over_diff -kind ndiff_psub -shield met1}                                   {{-shield met1}}  {} \
        name-is-around  {-name equal to -around}              {-around inp -kind pdiff_nwell -name inp} {{-name inp}}    {} \
        around-badname  {-around 9cell, not a cell name}      {-around 9cell -kind ndiff_psub}         {{-around 9cell}} {} \
        gap-zero        {-gap 0, not a positive length}       [list -around $mirror -kind ndiff_psub -gap 0]   {{-gap 0}}   {} \
        gap-word        {-gap wide, not a number}             [list -around $mirror -kind ndiff_psub -gap wide] {{-gap wide}} {} \
    ]

    # --- Magic run 1: inner cells, wrappers, bad calls ---

    variable magic {}
    proc magic {} {
        variable magic
        variable inner
        variable wrappers
        variable bad
        variable fixture
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir guardring]
        set cells [file join $root cells]
        set views [file join $root views]
        set body "    file mkdir [list $cells]\n    sic::outdir [list $cells]\n"
        foreach {name call} $inner {
            append body "    sictest_out inner-$name \[sic::[expr {[string match mirror* $name] ? "mirror" : "pair"}] $call\]\n"
        }
        foreach f [glob -directory $fixture *] {
            append body "    file copy [list $f] [list $cells]\n"
        }
        append body "    file mkdir [list $views]\n"
        append body "    foreach f \[glob -directory [list $cells] *\] { file copy \$f [list $views] }\n"
        foreach {name what args checks cons} $bad {
            set dir [file join $root bad $name]
            append body "    file mkdir [list $dir]\n"
            append body "    foreach f \[glob -directory [list $cells] *\] { file copy \$f [list $dir] }\n"
            append body "    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::guardring $args} msg\]\n"
            append body "    sictest_out bad-$name \[list \$rc \$msg\]\n"
        }
        append body "    sic::outdir [list $views]\n"
        foreach {name call in pins} $wrappers {
            append body "    sictest_out wrapper-$name \[sic::guardring $call\]\n"
        }
        # each wrapper written to GDS: the count of Magic's feedback entries
        set gds [file join $root gds]
        append body "    file mkdir [list $gds]\n"
        foreach {name call in pins} $wrappers {
            append body "    load $name -silent\n    select top cell\n    feedback clear\n"
            append body "    gds write [list [file join $gds $name.gds]]\n"
            append body "    sictest_out gds-feedback-$name \[feedback count\]\n"
        }
        append body "    units microns\n    load inp -silent\n    select top cell\n"
        append body "    sictest_out inp-bbox \[box values\]\n"
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        dict set magic cells $cells
        dict set magic views $views
        return $magic
    }

    # view NAME EXT: the text of NAME.EXT in the wrappers' folder.
    proc view {name ext} {
        return [sictest::read [file join [dict get [magic] views] $name.$ext]]
    }

    # --- options (tclsh) ---

    test guardring-name-1 {reference call: default name inp_pdiff_nwell_met1} -body {
        dict get [sic::guardring_options {-around inp -kind pdiff_nwell -shield met1}] name
    } -result inp_pdiff_nwell_met1

    test guardring-options-1 {defaults: -kind pdiff_nwell -shield none -body B -gap 0.5 -shield_margin 0.1} -body {
        set o [sic::guardring_options {-around inp}]
        lmap k {kind shield body gap shield_margin name} {dict get $o $k}
    } -result {pdiff_nwell none B 0.5 0.1 inp_pdiff_nwell_none}

    test guardring-options-2 {default -gap by kind: pdiff_nwell 0.5 um, ndiff_psub 1.2 um; a -gap given is kept} -body {
        lmap a {{-kind pdiff_nwell} {-kind ndiff_psub} {-kind ndiff_psub -gap 0.5} {-kind pdiff_nwell -gap 1.2}} {
            dict get [sic::guardring_options [concat -around inp $a]] gap
        }
    } -result {0.5 1.2 0.5 1.2}

    # --- bad calls in tclsh, on copies of the cells Magic drew ---

    variable outdir0 [sic::outdir]

    foreach {name what args checks cons} $bad {
        test guardring-call-$name-1 "$what: error names [join $checks {, }]; no new or changed file" \
                -constraints $cons -body {
            set cells [dict get [magic] cells]
            set dir [sictest::copy_cells $cells [file join [sictest::tmpdir guardring-call] out]]
            sic::outdir $dir
            set rc [catch {sic::guardring {*}$args} msg]
            sictest::bad_call $rc $msg $checks $dir [sictest::snapshot $cells]
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test guardring-call-tclsh-good-1 {the reference call in tclsh: the wrapper's .spice and .sym as Magic writes them, no .mag; the other files unchanged} -body {
        set cells [dict get [magic] cells]
        set dir [sictest::copy_cells $cells [file join [sictest::tmpdir guardring-call] out]]
        sic::outdir $dir
        set rc [catch {sic::guardring -around inp -kind pdiff_nwell -shield met1} msg]
        set after [sictest::snapshot $dir]
        set new [lmap f [dict keys $after] {expr {[dict exists [sictest::snapshot $cells] $f] ? [continue] : $f}}]
        list $rc $msg $new [expr {[dict remove $after {*}$new] eq [sictest::snapshot $cells]}] \
            [lmap ext {spice sym} {expr {[dict get $after inp_pdiff_nwell_met1.$ext] eq [view inp_pdiff_nwell_met1 $ext]}}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {0 inp_pdiff_nwell_met1 {inp_pdiff_nwell_met1.spice inp_pdiff_nwell_met1.sym} 1 {1 1}}

    test guardring-call-tclsh-nomag-1 {in tclsh, the wrapped cell's .spice without its .mag: error naming the .mag and Magic; no new file} -body {
        set cells [dict get [magic] cells]
        set dir [sictest::copy_cells $cells [file join [sictest::tmpdir guardring-call] out]]
        file delete [file join $dir inp.mag]
        set before [sictest::snapshot $dir]
        sic::outdir $dir
        set rc [catch {sic::guardring -around inp -kind pdiff_nwell -shield met1} msg]
        list $rc [string match "sic::guardring: option -around inp: needs the wrapped cell's layout [file join $dir inp.mag]; *Magic*" $msg] \
            [expr {[sictest::snapshot $dir] eq $before}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1 1}

    # --- bad calls in Magic ---

    foreach {name what args checks cons} $bad {
        test guardring-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no new or changed file" \
                -constraints $cons -body {
            lassign [dict get [magic] bad-$name] rc msg
            sictest::bad_call $rc $msg $checks [file join [dict get [magic] root] bad $name] \
                [sictest::snapshot [dict get [magic] cells]]
        } -result {}
    }

    # --- wrappers' views (Magic) ---

    test guardring-files-1 {in Magic, each wrapper call returns its name and writes .mag .spice .sym} -body {
        set bad {}
        set listing [sictest::listing [dict get [magic] views]]
        foreach {name call in pins} $wrappers {
            if {[dict get [magic] wrapper-$name] ne $name} { lappend bad "$name: returned [dict get [magic] wrapper-$name]" }
            foreach ext {mag spice sym} {
                if {"$name.$ext" ni $listing} { lappend bad "$name.$ext missing" }
            }
        }
        set bad
    } -result {}

    foreach {name call in pins} $wrappers {
        test guardring-pins-$name-1 "$name: .mag ports, .spice pins, .sym pins: $pins" -body {
            list [sictest::mag_pins [view $name mag]] [sictest::spice_pins [view $name spice]] \
                [sictest::sym_pins [view $name sym]]
        } -result [lrepeat 3 $pins]
    }

    test guardring-pins-inner-1 {the wrapper's pins start with the inner cell's .mag ports, in order} -body {
        set bad {}
        foreach {name call in pins} $wrappers {
            set ip [sictest::mag_pins [view $in mag]]
            set wp [sictest::mag_pins [view $name mag]]
            if {[lrange $wp 0 [llength $ip]-1] ne $ip} { lappend bad "$name: $wp after $in $ip" }
        }
        set bad
    } -result {}

    test guardring-ports-1 {port indices 1..n with no gap or repeat} -body {
        set bad {}
        foreach {name call in pins} $wrappers {
            set idx [lsort -integer [dict keys [sictest::mag_ports [view $name mag]]]]
            set want {}
            for {set i 1} {$i <= [llength $pins]} {incr i} { lappend want $i }
            if {$idx ne $want} { lappend bad "$name: $idx" }
        }
        set bad
    } -result {}

    test guardring-uses-1 {port uses: B power and SUB ground (pdiff_nwell); B ground and NWELL power (ndiff_psub); SH signal} -body {
        set out {}
        foreach name {inp_pdiff_nwell_met1 gr_mirror_met2} {
            set u {}
            dict for {i p} [sictest::mag_ports [view $name mag]] {
                if {[lindex $p 0] in {B SUB NWELL SH}} { lappend u [lindex $p 0] [lindex $p end] }
            }
            lappend out $name [dict get [lsort -stride 2 -index 0 $u]]
        }
        set out
    } -result {inp_pdiff_nwell_met1 {B power SH signal SUB ground} gr_mirror_met2 {B ground NWELL power SH signal}}

    test guardring-spice-inner-1 {the wrapper's .spice holds the inner cell's .spice text} -body {
        set bad {}
        foreach {name call in pins} $wrappers {
            set innertext [sictest::read [file join [dict get [magic] cells] $in.spice]]
            if {[string first $innertext [view $name spice]] < 0} { lappend bad $name }
        }
        set bad
    } -result {}

    test guardring-spice-inner-2 {the wrapper's .spice: one .subckt of the wrapper, one of the inner cell} -body {
        set out {}
        foreach {name call in pins} $wrappers {
            set subckts [regexp -all -inline -line {^\.subckt \S+} [view $name spice]]
            lappend out [expr {$subckts eq [list ".subckt $name" ".subckt $in"]}]
        }
        lsort -unique $out
    } -result 1

    test guardring-spice-x-1 {the wrapper's X line: the inner cell's pins in order, then its name} -body {
        set bad {}
        foreach {name call in pins} $wrappers {
            # the X lines between .subckt NAME and .ends NAME
            set text [view $name spice]
            set i [string first ".subckt $name " $text]
            set j [string first ".ends $name" $text]
            set x [regexp -all -inline -line {^X\S* .*$} [string range $text $i $j]]
            set inpins [sictest::spice_pins [sictest::read [file join [dict get [magic] cells] $in.spice]]]
            set want [concat $inpins $in]
            if {[llength $x] != 1 || [lrange [lindex $x 0] 1 end] ne $want} {
                lappend bad "$name: $x, not X.. $want"
            }
        }
        set bad
    } -result {}

    test guardring-mag-use-1 {the wrapper's .mag: one use line, the inner cell and its use id, no folder} -body {
        set bad {}
        foreach {name call in pins} $wrappers {
            set uses [sictest::mag_uses [view $name mag]]
            if {[llength $uses] != 1 || [llength [lindex $uses 0]] != 3 || [lindex $uses 0 1] ne $in} {
                lappend bad "$name: $uses"
            }
        }
        set bad
    } -result {}

    # --- GDS of the wrappers (Magic run 1) ---

    # ndiff_psub nearer than 1.1 um: the inner p-tap ring's and the cell's body tap's
    # thick-oxide areas merge when flattened, and not in the cell alone; Magic reports
    # "parent and child disagree on CIF" for HVI (sicmatch, section "Warnings of Magic").
    test guardring-gds-feedback-1 {gds write of every wrapper at its default -gap: no feedback entry} -body {
        set out {}
        foreach {name call in pins} $wrappers {
            if {"-gap" in $call} continue
            lappend out $name [dict get [magic] gds-feedback-$name]
        }
        set out
    } -result {inp_pdiff_nwell_met1 0 gr_mirror 0 gr_mirror_met2 0 gr_small 0 gr_fixture_met2 0}

    test guardring-gds-feedback-2 {gr_mirror_gap1p05 (-gap 1.05, ndiff_psub): Magic reports the HVI disagreement} -body {
        expr {[dict get [magic] gds-feedback-gr_mirror_gap1p05] > 0}
    } -result 1

    # --- Magic run 2: a wrapper loaded from a copy of its folder ---

    # moved: dict of run 2, where Magic (cwd an empty folder) loads the reference
    # wrapper from a copy of the wrappers' folder, then its child inp.
    variable moved {}
    proc moved {} {
        variable moved
        if {[dict size $moved]} { return $moved }
        set root [sictest::tmpdir guardring-moved]
        set copy [sictest::copy_cells [dict get [magic] views] [file join $root copy]]
        set run [file join $root run]
        file mkdir $run
        set body "    units microns\n"
        append body "    load [list [file join $copy inp_pdiff_nwell_met1]] -silent\n"
        append body "    select top cell\n"
        append body "    sictest_out children \[cellname list children inp_pdiff_nwell_met1\]\n"
        append body "    sictest_out wrapper-bbox \[box values\]\n"
        append body "    load inp -silent\n    select top cell\n"
        append body "    sictest_out child-bbox \[box values\]\n"
        append body "    sictest_out done 1\n"
        set moved [sictest::magic $run $body]
        return $moved
    }

    # same A B: two boxes equal within 1e-6 um.
    proc same {a b} {
        if {[llength $a] != 4 || [llength $b] != 4} { return 0 }
        foreach x $a y $b { if {abs($x - $y) > 1e-6} { return 0 } }
        return 1
    }

    test guardring-mag-moved-1 {a copy of the folder: Magic reads the child inp from the copy, its bbox as drawn} -body {
        list [dict get [moved] children] [same [dict get [moved] child-bbox] [dict get [magic] inp-bbox]]
    } -result {inp 1}

    test guardring-mag-moved-2 {the wrapper's bbox holds the inner cell's bbox} -body {
        lassign [dict get [magic] inp-bbox] a b c d
        lassign [dict get [moved] wrapper-bbox] p q r s
        expr {$p < $a && $q < $b && $r > $c && $s > $d}
    } -result 1

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::guardringtest
