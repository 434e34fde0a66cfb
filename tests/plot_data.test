# scripts/plot_data.tcl on made-up run folders
package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [info script]] .. scripts plot_data.tcl]

proc log_in {dir file text} {
    file mkdir $dir
    set handle [open [file join $dir $file] w]
    puts $handle $text
    close $handle
}

proc run_data {kind runs} {
    set out [file join [temporaryDirectory] out.dat]
    file delete $out
    set status [catch {exec tclsh $::script $kind $runs $out 2>@1} output]
    set text [expr {[file exists $out] ? [string trim [read [set h [open $out]]][close $h]] : ""}]
    return [list $status $output $text]
}

test offset-samples {offsets come out by sample number, not by folder order} -body {
    set runs [makeDirectory offset_runs]
    log_in $runs/ff_sample_10 run.log "offset_mid_mv = -1.5\noffset_mv = -2"
    log_in $runs/ff_sample_2 run.log "offset_mid_mv = 3.25"
    log_in $runs/ff run.log "offset_mid_mv = 99"
    lassign [run_data offset $runs] status output text
    list $status [split $text \n]
} -result {0 {{# sample offset_mv} {2 3.25} {10 -1.5}}}

test offset-missing-figure {a sample without its figure fails} -body {
    set runs [makeDirectory offset_bad]
    log_in $runs/ff_sample_1 run.log "offset_mv = -2"
    lindex [run_data offset $runs] 0
} -result 1

test offset-no-samples {a folder without samples fails} -body {
    lindex [run_data offset [makeDirectory offset_none]] 0
} -result 1

test model-corners {model and transistor figures of every corner, in corner order} -body {
    set runs [makeDirectory model_runs]
    set k 1
    foreach corner {fs_cold sf_hot ff ss tt} {
        log_in $runs/$corner command.log "read_ns = $k.5\ntransistor_read_ns = $k.25\ntransistor_read_1_ns = 9"
        incr k
    }
    lassign [run_data model $runs] status output text
    list $status [lrange [split $text \n] 1 end]
} -result {0 {{0 tt 5.5 5.25} {1 ss 4.5 4.25} {2 ff 3.5 3.25} {3 sf_hot 2.5 2.25} {4 fs_cold 1.5 1.25}}}

test model-missing-corner {a corner without its log fails} -body {
    set runs [makeDirectory model_short]
    foreach corner {tt ss ff sf_hot} {
        log_in $runs/$corner command.log "read_ns = 2\ntransistor_read_ns = 2"
    }
    lassign [run_data model $runs] status output
    list $status [string match *fs_cold* $output]
} -result {1 1}

test model-garbled {a garbled figure fails} -body {
    set runs [makeDirectory model_garbled]
    foreach corner {tt ss ff sf_hot fs_cold} {
        log_in $runs/$corner command.log "read_ns = 2x\ntransistor_read_ns = 2"
    }
    lindex [run_data model $runs] 0
} -result 1

cleanupTests
