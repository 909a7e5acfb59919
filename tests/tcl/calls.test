# Tests of bad calls of sic::pair (lib/options.tcl, lib/pair.tcl, lib/kit.tcl): each is
# a Tcl error whose message names the option and the value given, and writes no file
# into the outdir (an empty temporary folder per call).
# calls-*: in tclsh. calls-magic-*: the same calls in one Magic run, where drawing is
# possible; a good call in the same run (calls-magic-good-1) draws its three files.
# Without magic on PATH the calls-magic-* tests fail.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::callstest {
    namespace import ::tcltest::*

    variable base {-dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1 -name bad_call}

    # with ARGS: the base call, ARGS added or replacing its options.
    proc with {args} {
        variable base
        return [dict merge $base $args]
    }

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the call gives none).
    variable bad [list \
        unknown-option   {an unknown option -foo 1}          [with -foo 1]           {{-foo 1}} \
        dev-nokit        {a device the kit lacks}            [with -dev nokit_nfet]  {{-dev nokit_nfet}} \
        nf-zero          {-nf 0}                             [with -nf 0]            {{-nf 0}} \
        nf-negative      {-nf -2}                            [with -nf -2]           {{-nf -2}} \
        w-below-min      {-w 0.3 below the minimum 0.42 um}  [with -w 0.3]           {{-w 0.3}} \
        l-below-min      {-l 0.4 below the minimum 0.5 um}   [with -l 0.4]           {{-l 0.4}} \
        w-off-grid       {-w 1.003 off the 0.005 um grid}    [with -w 1.003]         {{-w 1.003}} \
        l-off-grid       {-l 0.502 off the 0.005 um grid}    [with -l 0.502]         {{-l 0.502}} \
        pattern-count    {ABBA cannot place -nf 3}           [with -nf 3]            {{-pattern ABBA} {-nf 3}} \
        cc2-count        {CC2 cannot place -nf 6 (4 per repeat)} [with -pattern CC2 -nf 6] {{-pattern CC2} {-nf 6}} \
        pattern-unknown  {an unknown pattern XYZ}            [with -pattern XYZ]     {{-pattern XYZ}} \
        dummies-negative {-dummies -1}                       [with -dummies -1]      {{-dummies -1}} \
        dev-missing      {no -dev}                           [dict remove $base -dev] {{-dev {}}} \
        no-value         {-nf without a value}               [concat [dict remove $base -nf] -nf] {{-nf {}}} \
        option-twice     {-nf given twice}                   [concat $base -nf 4]    {{-nf 4}} \
        name-bad         {-name not a cell name}             [with -name 9cell]      {{-name 9cell}} \
        l-not-number     {-l not a number}                   [with -l abc]           {{-l abc}} \
    ]

    # problems RC MSG CHECKS DIR: what is wrong with a bad call's outcome ({}: nothing).
    proc problems {rc msg checks dir} {
        set out {}
        if {$rc != 1} { lappend out "return code $rc, not 1 (error)" }
        foreach c $checks {
            lassign $c opt val
            # a value {} checks the option alone (NaN is kept out of expr).
            if {[string length $val] == 0} { set val $opt }
            if {![sictest::names $msg $opt $val]} {
                lappend out "message does not name $opt $val: $msg"
            }
        }
        set files [sictest::listing $dir]
        if {[llength $files]} { lappend out "files written: $files" }
        return $out
    }

    # --- tclsh ---

    variable outdir0 [sic::outdir]

    foreach {name what args checks} $bad {
        test calls-$name-1 "$what: error names [join $checks {, }]; no file" -body {
            set dir [sictest::tmpdir calls]
            sic::outdir $dir
            set rc [catch {sic::pair {*}$args} msg]
            problems $rc $msg $checks $dir
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test calls-tclsh-good-1 {a good call in tclsh: bad_call.spice and bad_call.sym, no .mag} -body {
        set dir [sictest::tmpdir calls]
        sic::outdir $dir
        set rc [catch {sic::pair {*}$base} msg]
        list $rc $msg [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result {0 bad_call {bad_call.spice bad_call.sym}}

    test calls-w-nonfinite-1 {-w Inf and -w NaN: error names -w and the value} -body {
        set out {}
        foreach v {Inf NaN} {
            set dir [sictest::tmpdir calls]
            catch {sic::pair {*}[with -w $v]} msg
            lappend out {*}[problems 1 $msg [list [list -w $v]] $dir]
        }
        set out
    } -result {}

    # --- Magic: the same calls in one run, then a good call ---

    variable magic {}
    proc magic {} {
        variable magic
        variable bad
        variable base
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir calls-magic]
        set body ""
        foreach {name what args checks} $bad {
            set dir [file join $root $name]
            append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::pair $args} msg\]\n"
            append body "    sictest_out $name \[list \$rc \$msg \[glob -nocomplain -tails -directory [list $dir] *\]\]\n"
        }
        set dir [file join $root good]
        append body "    sic::outdir [list $dir]\n"
        append body "    set rc \[catch {sic::pair [dict merge $base {-name good_call}]} msg\]\n"
        append body "    sictest_out good \[list \$rc \$msg \[lsort \[glob -nocomplain -tails -directory [list $dir] *\]\]\]\n"
        set dir [file join $root cc2]
        append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
        append body "    set rc \[catch {sic::pair [dict merge $base {-pattern CC2 -nf 4 -name good_cc2}]} msg\]\n"
        append body "    sictest_out cc2 \[list \$rc \$msg \[lsort \[glob -nocomplain -tails -directory [list $dir] *\]\]\]\n"
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        return $magic
    }

    foreach {name what args checks} $bad {
        test calls-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no file" -body {
            lassign [dict get [magic] $name] rc msg files
            problems $rc $msg $checks [file join [dict get [magic] root] $name]
        } -result {}
    }

    test calls-magic-good-1 {in Magic, the good call draws .mag, .spice, .sym} -body {
        lassign [dict get [magic] good] rc msg files
        list $rc $msg $files
    } -result {0 good_call {good_call.mag good_call.spice good_call.sym}}

    test calls-magic-good-2 {in Magic, a CC2 call (-nf 4) draws .mag, .spice, .sym} -body {
        lassign [dict get [magic] cc2] rc msg files
        list $rc $msg $files
    } -result {0 good_cc2 {good_cc2.mag good_cc2.spice good_cc2.sym}}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::callstest
