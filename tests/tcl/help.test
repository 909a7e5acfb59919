# Tests of the help and the messages (lib/options.tcl sic::options, sic::nearest,
# sic::distance, sic::command, sic::usage, sic::help; the -help of every command; the
# messages of lib/pair.tcl and lib/kit.tcl), of the README's option tables against the
# parsers' lists, and of what a call writes in tclsh and prints in Magic
# (lib/views.tcl sic::emit, lib/draw.tcl sic::draw::free).
# help-magic-* run one Magic session (temporary folder); without magic on PATH they fail.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::helptest {
    namespace import ::tcltest::*

    variable primitives {sic::pair sic::mirror sic::resarray sic::caparray sic::pnparray sic::guardring}
    variable placing {sic::pins sic::bbox sic::parent}
    variable inp {-dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp}
    variable outdir0 [sic::outdir]

    # A channel transform that keeps what is written to stdout in `said` and passes
    # nothing on.
    namespace eval tap {
        proc initialize {h mode} { return {initialize finalize write} }
        proc finalize {h} {}
        proc write {h data} {
            append ::sictest::helptest::said $data
            return ""
        }
        namespace export initialize finalize write
        namespace ensemble create
    }

    # printed SCRIPT -> {STDOUT RESULT}: what SCRIPT (run in the caller) prints on stdout,
    # and its result. An error of SCRIPT passes through.
    proc printed {script} {
        variable said ""
        flush stdout
        chan push stdout [namespace current]::tap
        set rc [catch {uplevel 1 $script} res opts]
        flush stdout
        chan pop stdout
        if {$rc} { return -options $opts $res }
        return [list $said $res]
    }

    # call CMD ARGS: CMD with ARGS; sic::pins and sic::bbox take a cell first (but -help
    # alone).
    proc call {cmd args} {
        if {$cmd in {sic::pins sic::bbox} && $args ne "-help"} { return [$cmd two {*}$args] }
        return [$cmd {*}$args]
    }

    # table_options TEXT -> the option column of a printed table (its rows start "  -").
    proc table_options {text} {
        set out {}
        foreach line [split $text \n] {
            if {[regexp {^  (-\S+)} $line -> o]} { lappend out $o }
        }
        return $out
    }

    # table_defaults TEXT -> dict option -> its default column (continuation lines joined).
    proc table_defaults {text} {
        set lines [split $text \n]
        set head [lsearch -regexp $lines {^  option +default +meaning$}]
        if {$head < 0} { error "no table head in: $text" }
        regexp -indices {default} [lindex $lines $head] at
        set c0 [lindex $at 0]
        regexp -indices {meaning} [lindex $lines $head] at
        set c1 [lindex $at 0]
        set out [dict create]
        set key ""
        foreach line [lrange $lines [expr {$head + 1}] end] {
            if {$line eq ""} continue
            set d [string trim [string range $line $c0 [expr {$c1 - 1}]]]
            if {[regexp {^  (-\S+)} $line -> o]} {
                set key $o
                dict set out $key $d
            } elseif {$d ne ""} {
                dict set out $key "[dict get $out $key] $d"
            }
        }
        return $out
    }

    # spec_options CMD -> the parser's option names of CMD, with the dash.
    proc spec_options {cmd} {
        return [lmap r [sic::spec $cmd] {string cat - [lindex $r 0]}]
    }

    # error_options CMD -> the option list that an unknown option's error names.
    proc error_options {cmd} {
        catch {call $cmd -no_such_option 1} msg
        if {![regexp {options: (-[^;]*)} $msg -> list]} { error "no option list in: $msg" }
        return [split [string map {", " ,} [string trim $list]] ,]
    }

    # --- sic::help ---

    test help-list-1 {sic::help prints each of the six primitives with what it draws and its pins} -body {
        lassign [printed {sic::help}] text res
        set lines [split $text \n]
        set bad {}
        foreach cmd $primitives {
            set i [lsearch -glob $lines "  $cmd *"]
            set pins "      pins, in order: [dict get $sic::commands $cmd pins]"
            if {$i < 0 || [lindex $lines $i+1] eq "" || [lindex $lines $i+2] ne $pins} {
                lappend bad $cmd
            }
        }
        list $res $bad
    } -result {{} {}}

    test help-list-2 {sic::help names the placing commands and sic::outdir, and how to print a table} -body {
        lassign [printed {sic::help}] text
        list {*}[lmap cmd [concat $placing sic::outdir] {regexp "\n  $cmd\[ \n\]" $text}] \
            [string match "*sic::COMMAND -help*" $text]
    } -result {1 1 1 1 1}

    test help-list-3 {sic::help CMD and sic::help sic::CMD print the table of CMD -help} -body {
        set a [printed {sic::help pair}]
        set b [printed {sic::help sic::pair}]
        set c [printed {sic::pair -help}]
        list [expr {$a eq $c}] [expr {$b eq $c}]
    } -result {1 1}

    test help-list-4 {sic::help of no such command: error, the nearest named; two arguments: usage} -body {
        catch {sic::help pari} m1
        catch {sic::help pair mirror} m2
        catch {sic::help zzzzzz} m3
        list [string match "sic::help: no command pari; did you mean sic::pair? (commands: *)" $m1] $m2 \
            [string match "*did you mean*" $m3]
    } -result {1 {sic::help: usage: sic::help ?COMMAND?} 0}

    # --- CMD -help: the table from the parser's own list ---

    test help-table-1 {CMD -help: the option column is the parser's list, in order, for every command} -body {
        set bad {}
        foreach cmd [concat $primitives $placing] {
            lassign [printed {call $cmd -help}] text
            if {[table_options $text] ne [spec_options $cmd]} {
                lappend bad "$cmd: [table_options $text], not [spec_options $cmd]"
            }
        }
        set bad
    } -result {}

    test help-table-2 {CMD -help: the option column is the list an unknown option's error gives, for every command} -body {
        set bad {}
        foreach cmd [concat $primitives $placing] {
            lassign [printed {call $cmd -help}] text
            if {[table_options $text] ne [error_options $cmd]} {
                lappend bad "$cmd: [table_options $text], not [error_options $cmd]"
            }
        }
        set bad
    } -result {}

    test help-table-3 {CMD -help: each default the parser fills in is the one printed; required options print "required"} -body {
        set bad {}
        foreach cmd [concat $primitives $placing] {
            lassign [printed {call $cmd -help}] text
            set shown [table_defaults $text]
            set args {}
            foreach r [sic::spec $cmd] {
                if {[lindex $r 2] eq "required"} { lappend args -[lindex $r 0] x }
            }
            set parsed [sic::options $cmd [sic::spec $cmd] $args]
            foreach r [sic::spec $cmd] {
                lassign $r name default check meaning
                set want [expr {$check eq "required" ? "required"
                    : [llength $r] >= 5 ? [lindex $r 4] : [list [dict get $parsed $name]]}]
                if {[dict get $shown -$name] ne $want} {
                    lappend bad "$cmd -$name: [dict get $shown -$name], not $want"
                }
            }
        }
        set bad
    } -result {}

    test help-table-4 {computed defaults: the value the command sets is in the printed default} -body {
        set rows {}
        foreach cmd {sic::pair sic::guardring} { lappend rows $cmd [table_defaults [lindex [printed {$cmd -help}] 0]] }
        set l [dict get [sic::pair_options {-dev pfet_g5v0d10v5}] l]
        set lm [dict get [sic::mirror_options {-dev nfet_g5v0d10v5}] l]
        set g1 [dict get [sic::guardring_options {-around inp -kind pdiff_nwell}] gap]
        set g2 [dict get [sic::guardring_options {-around inp -kind ndiff_psub}] gap]
        list $l $lm [dict get $rows sic::pair -l] $g1 $g2 [dict get $rows sic::guardring -gap]
    } -result {0.5 0.5 {the kit's minimum (0.5)} 0.5 1.2 {0.5 (pdiff_nwell), 1.2 (ndiff_psub)}}

    test help-table-5 {every option row of every command has a meaning} -body {
        set bad {}
        dict for {cmd c} $sic::commands {
            foreach r [dict get $c spec] {
                if {[string trim [lindex $r 3]] eq ""} { lappend bad "$cmd -[lindex $r 0]" }
            }
        }
        set bad
    } -result {}

    test help-returns-1 {CMD -help alone prints its table, returns {} and writes no file, for every command} -body {
        set dir [sictest::tmpdir help]
        sic::outdir $dir
        set out {}
        foreach cmd [concat $primitives $placing sic::outdir] {
            lassign [printed {call $cmd -help}] text res
            lappend out [list $res [string match "$cmd *" $text]]
        }
        list [lsort -unique $out] [sictest::listing $dir] [expr {[sic::outdir] eq $dir}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {{{{} 1}} {} 1}

    test help-returns-2 {sic::outdir -help leaves the folder as it was} -body {
        set before [sic::outdir]
        printed {sic::outdir -help}
        expr {[sic::outdir] eq $before}
    } -result 1

    test help-notalone-1 {-help with other options is no help call: an error naming -help, no file} -body {
        set dir [sictest::tmpdir help]
        sic::outdir $dir
        set m1 [catch {sic::pair -help 1} e1]
        set m2 [catch {sic::pair -dev pfet_g5v0d10v5 -help} e2]
        list $m1 [string match "sic::pair: unknown option -help (given: 1); options: *" $e1] \
            $m2 $e2 [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1 1 {sic::pair: option -help has no value} {}}

    # --- the nearest option ---

    test help-suggest-1 {an unknown option one edit from -nf: the message names -nf, then every option} -body {
        catch {sic::pair -dev pfet_g5v0d10v5 -nff 8} msg
        set msg
    } -result {sic::pair: unknown option -nff (given: 8); did you mean -nf? options: -dev, -w, -l, -nf, -pattern, -dummies, -name; sic::pair -help prints each option's default and meaning}

    test help-suggest-2 {near misses of several commands get the nearest option} -body {
        lmap {cmd args} {
            sic::pair {-dummy 2} sic::pair {-NF 2} sic::mirror {-ratoi {1 2}} sic::mirror {-patern centroid}
            sic::guardring {-sheild met1} sic::guardring {-shield_margn 0.2} sic::resarray {-conect {}}
            sic::caparray {-row 2} sic::pnparray {-emiter 0p68} sic::bbox {-layer metal1}
        } {
            catch {call $cmd {*}$args} msg
            regexp -inline {did you mean [^?]*\?} $msg
        }
    } -result {{{did you mean -dummies?}} {{did you mean -nf?}} {{did you mean -ratio?}} {{did you mean -pattern?}} {{did you mean -shield?}} {{did you mean -shield_margin?}} {{did you mean -connect?}} {{did you mean -rows?}} {{did you mean -emitter?}} {{did you mean -layers?}}}

    test help-suggest-3 {an unknown option far from every option: no suggestion, the option list} -body {
        lmap {cmd args} {sic::pair {-foo 1} sic::mirror {-width 2} sic::guardring {-x 1}} {
            catch {call $cmd {*}$args} msg
            list [string match "*did you mean*" $msg] [string match "*; options: -*" $msg]
        }
    } -result {{0 1} {0 1} {0 1}}

    test help-distance-1 {edit distance: insertions, deletions, substitutions; empty strings} -body {
        lmap {a b} {kitten sitting flaw lawn abc {} {} abc {} {} nf nf nff nf NF nf} {sic::distance $a $b}
    } -result {3 2 3 3 0 0 1 2}

    test help-nearest-1 {nearest: the least distance in either order of the names} -body {
        list [sic::nearest pattrn {pattern patter}] [sic::nearest pattrn {patter pattern}] \
            [sic::nearest nff {nf dev}] [sic::nearest nff {dev nf}]
    } -result {pattern pattern nf nf}

    test help-nearest-2 {nearest: equal distances give every such name, in the order given} -body {
        list [sic::nearest abx {aby abz}] [sic::nearest abx {abz aby}]
    } -result {{aby abz} {abz aby}}

    test help-nearest-3 {nearest: at most half the name's length; one edit past it gives none} -body {
        list [sic::nearest dumm {dummies}] [sic::nearest dum {dummies}] \
            [sic::nearest n {nf}] [sic::nearest x {nf}] [sic::nearest x {}]
    } -result {dummies {} nf {} {}}

    # --- the parser with 3-field rows; garbled registrations ---

    test help-options-1 {3-field rows (tools/magic_batch.tcl) still parse: defaults, required, unknown} -body {
        set spec {{script {} required} {dir out any}}
        list [sic::options t::run $spec {-script x}] \
            [catch {sic::options t::run $spec {}} m1] $m1 \
            [catch {sic::options t::run $spec {-scrpt x}} m2] $m2
    } -result {{script x dir out} 1 {t::run: option -script is required (given: none)} 1 {t::run: unknown option -scrpt (given: x); did you mean -script? options: -script, -dir}}

    test help-command-1 {sic::command: a row with no meaning is an error; sic::spec of no command is an error} -body {
        list [catch {sic::command t::x -synopsis s -draws d -spec {{a 1 any}}} m1] $m1 \
            [catch {sic::spec t::none} m2] [string match "sic::spec: no command t::none *" $m2] \
            [dict exists $sic::commands t::x]
    } -result {1 {sic::command: t::x: option row {a 1 any} has no meaning} 1 1 0}

    # --- messages ---

    test help-dev-1 {a device the kit lacks: the message starts with the command and -dev VALUE} -body {
        lmap cmd {sic::pair sic::mirror} {
            catch {$cmd -dev nokit_pfet} msg
            string match "$cmd: option -dev nokit_pfet: not a MOS device that sicmatch draws in sky130A (known: pfet_g5v0d10v5, nfet_g5v0d10v5)" $msg
        }
    } -result {1 1}

    test help-nf-1 {an -nf the pattern cannot place: the counts it takes} -body {
        lmap {pat nf} {ABBA 3 ABAB 1 AABB 5 CC2 6 CC2 2} {
            catch {sic::pair -dev nfet_g5v0d10v5 -pattern $pat -nf $nf} msg
            set msg
        }
    } -result {{sic::pair: option -nf 3: -pattern ABBA needs an even finger count (2, 4, 6, ...)} {sic::pair: option -nf 1: -pattern ABAB needs an even finger count (2, 4, 6, ...)} {sic::pair: option -nf 5: -pattern AABB needs an even finger count (2, 4, 6, ...)} {sic::pair: option -nf 6: -pattern CC2 needs a finger count that is a multiple of 4 (4, 8, 12, ...)} {sic::pair: option -nf 2: -pattern CC2 needs a finger count that is a multiple of 4 (4, 8, 12, ...)}}

    test help-nf-2 {the counts the message allows are those the planner places, -nf 1 to 12, every pattern} -body {
        set bad {}
        foreach pat {ABBA ABAB AABB CC2} {
            for {set nf 1} {$nf <= 12} {incr nf} {
                set opts [expr {![catch {sic::pair_options [list -dev nfet_g5v0d10v5 -pattern $pat -nf $nf]}]}]
                set plan [expr {![catch {sic::plan::sequence [sic::pair_letters $pat] [dict create A $nf B $nf]}]}]
                if {$opts != $plan} { lappend bad "$pat $nf: options $opts, planner $plan" }
            }
        }
        set bad
    } -result {}

    test help-mirror-1 {a mirror branch of an odd finger count is named by its drain, D1} -body {
        catch {sic::mirror -dev nfet_g5v0d10v5 -ratio {2 1} -nf 1 -pattern centroid} msg
        set msg
    } -result {sic::mirror: option -pattern centroid: branch D1 has 1 finger (1 unit of -nf 1); a mirror-symmetric row needs an even count (ratio x nf) in every branch (-ratio {2 1} -nf 1)}

    test help-mirror-2 {refused mirrors name their branches D0 D1 ..., never by letter} -body {
        set bad {}
        foreach {ratio nf pat} {{1 1 4} 1 centroid {3 1 1} 1 centroid {1 1 4} 2 interdigit {3 3 3} 2 interdigit {1 3} 1 interdigit} {
            if {![catch {sic::mirror -dev nfet_g5v0d10v5 -l 0.5 -ratio $ratio -nf $nf -pattern $pat} msg]} {
                lappend bad "$ratio $nf $pat: no error"
            } elseif {![regexp {branch(es)? D\d} $msg] || [regexp {branch(es)? [A-Z] } $msg]} {
                lappend bad $msg
            }
        }
        set bad
    } -result {}

    # --- the README's option tables ---

    # readme_tables -> dict CMD -> the option column of the first option table of the
    # section "### CMD" of README.md (a cell "-w, -l" gives two options).
    proc readme_tables {} {
        set lines [split [sictest::read [file join $sictest::here .. .. README.md]] \n]
        set out [dict create]
        set cmd ""
        set intable 0
        foreach line $lines {
            if {[regexp {^#{1,3} (\S+)} $line -> head]} {
                set cmd [expr {[string match sic::* $head] ? $head : ""}]
                set intable 0
                continue
            }
            if {$cmd eq ""} continue
            if {[regexp {^\| option \| default \| meaning \|$} $line] && ![dict exists $out $cmd]} {
                set intable 1
                dict set out $cmd {}
                continue
            }
            if {!$intable} continue
            if {![string match |* $line]} { set intable 0; continue }
            if {[string match |---* $line]} continue
            set cell [string trim [lindex [split $line |] 1]]
            foreach o [split $cell ,] { dict lappend out $cmd [string trim $o] }
        }
        return $out
    }

    test help-readme-1 {README: each primitive's option table lists the parser's options, in order} -body {
        set t [readme_tables]
        set bad {}
        foreach cmd $primitives {
            if {![dict exists $t $cmd]} { lappend bad "$cmd: no table"; continue }
            if {[dict get $t $cmd] ne [spec_options $cmd]} {
                lappend bad "$cmd: [dict get $t $cmd], not [spec_options $cmd]"
            }
        }
        set bad
    } -result {}

    # --- tclsh: NAME.sym and NAME.spice, no .mag ---

    test help-tclsh-1 {in tclsh the README call writes inp.spice and inp.sym, no .mag, and prints nothing} -body {
        set dir [sictest::tmpdir help]
        sic::outdir $dir
        lassign [printed {sic::pair {*}$inp}] text res
        list $res $text [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result {inp {} {inp.spice inp.sym}}

    # --- Magic: the README call, drawn again in one session; the tclsh texts ---

    variable magic {}
    proc magic {} {
        variable magic
        variable inp
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir help-magic]
        set a [file join $root a]
        set b [file join $root b]
        set body "    sic::outdir [list $a]\n    sictest_out begin 1\n"
        # the README call; the same name again (-nf 4); a wrapper around it; the same
        # name again (-nf 6) while the wrapper in memory places it
        append body "    sictest_out call-1 \[sic::pair $inp\]\n"
        append body "    sictest_out call-2 \[sic::pair [dict replace $inp -nf 4]\]\n"
        append body "    sictest_out call-3 \[sic::guardring -around inp -kind pdiff_nwell -shield met1\]\n"
        append body "    sictest_out call-4 \[sic::pair [dict replace $inp -nf 6]\]\n"
        append body "    sictest_out end 1\n"
        # the last call in a fresh folder
        append body "    sic::outdir [list $b]\n"
        append body "    sictest_out fresh \[sic::pair [dict replace $inp -nf 6]\]\n"
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        # what Magic printed from the first call to the last of folder a
        set lines [split $sictest::said \n]
        set i0 [lsearch -exact $lines {SIC begin 1}]
        set i1 [lsearch -exact $lines {SIC end 1}]
        dict set magic printed [lrange $lines [expr {$i0 + 1}] [expr {$i1 - 1}]]
        dict set magic a $a
        dict set magic b $b
        return $magic
    }

    # notime TEXT: TEXT without its timestamp lines.
    proc notime {text} {
        return [join [lsearch -all -inline -not -regexp [split $text \n] {^timestamp }] \n]
    }

    test help-magic-quiet-1 {in Magic, four good calls print no line of error, No such, not found, Can't, not saved} -body {
        set printed [dict get [magic] printed]
        list [llength [lsearch -all -regexp $printed {^SIC call-}]] \
            [lsearch -all -inline -regexp $printed {(?i)error|no such|not found|can't|not saved}]
    } -result {4 {}}

    test help-magic-redraw-1 {in Magic, a name drawn again (once placed in a wrapper in memory) is saved anew: its .mag equals a fresh drawing} -body {
        set a [sictest::read [file join [dict get [magic] a] inp.mag]]
        set b [sictest::read [file join [dict get [magic] b] inp.mag]]
        list [dict get [magic] call-4] [expr {[notime $a] eq [notime $b]}]
    } -result {inp 1}

    test help-magic-tclsh-1 {the .spice and .sym that tclsh writes equal Magic's for the same call} -body {
        set dir [sictest::tmpdir help]
        sic::outdir $dir
        sic::pair {*}[dict replace $inp -nf 6]
        lmap ext {spice sym} {
            expr {[sictest::read [file join $dir inp.$ext]] eq [sictest::read [file join [dict get [magic] b] inp.$ext]]}
        }
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1}

    # --- tclsh with an older NAME.mag in the folder ---

    test help-oldmag-1 {in tclsh, an older inp.mag of another call: error naming the .mag, no file changed} -body {
        set dir [sictest::copy_cells [dict get [magic] b] [file join [sictest::tmpdir help] out]]
        set before [sictest::snapshot $dir]
        sic::outdir $dir
        set rc [catch {sic::pair {*}$inp} msg]
        list $rc [string match "sic::pair: [file join $dir inp.mag] is in the folder, drawn by another call; *" $msg] \
            [expr {[sictest::snapshot $dir] eq $before}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1 1}

    test help-oldmag-2 {in tclsh, an older inp.mag beside the views of the same call: no error, no file changed} -body {
        set dir [sictest::copy_cells [dict get [magic] b] [file join [sictest::tmpdir help] out]]
        set before [sictest::snapshot $dir]
        sic::outdir $dir
        set res [sic::pair {*}[dict replace $inp -nf 6]]
        list $res [expr {[sictest::snapshot $dir] eq $before}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {inp 1}

    test help-oldmag-3 {in tclsh, an older inp.mag with no inp.spice beside it: error naming the .mag, no file written} -body {
        set dir [sictest::copy_cells [dict get [magic] b] [file join [sictest::tmpdir help] out]]
        file delete [file join $dir inp.spice]
        set before [sictest::snapshot $dir]
        sic::outdir $dir
        set rc [catch {sic::pair {*}[dict replace $inp -nf 6]} msg]
        list $rc [string match "*[file join $dir inp.mag] is in the folder*" $msg] \
            [expr {[sictest::snapshot $dir] eq $before}]
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1 1}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::helptest
