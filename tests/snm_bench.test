# benches/snm.sp on stand-in cells whose butterfly is known: two steep inverters with thresholds
# t_q (q to qb) and t_qb (qb to q). Their lobes are squares of side min(t_q, vdd - t_qb) and
# min(vdd - t_q, t_qb).
package require tcltest
namespace import ::tcltest::*

set deck [file join [file dirname [info script]] .. benches snm.sp]

proc stand_in {qb_curve q_curve} {
    return [join [list \
        ".subckt bitcell bl blb wl vdd vss" \
        "Bqb qb_drive vss V = $qb_curve" \
        "Rqb qb_drive qb 10k" \
        "Bq q_drive vss V = $q_curve" \
        "Rq q_drive q 10k" \
        ".ends bitcell"] \n]
}

proc inverter {input threshold} {
    return "0.9 * (1 - tanh((v($input) - $threshold) * 60))"
}

proc run_snm {cell} {
    set handle [open $::deck]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    set dir [makeDirectory snm_run]
    set file [file join $dir run.sp]
    set handle [open $file w]
    puts $handle "* snm bench on a stand-in cell"
    puts $handle ".param vdd=1.8"
    puts $handle $cell
    puts $handle $body
    close $handle
    set here [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} log
    cd $here
    if {![regexp -line {^read_snm_mv = (\S+)} $log -> value]} {
        return "no figure"
    }
    return $value
}

test snm-known-right {the smaller lobe on the q-high side} -body {
    set snm [run_snm [stand_in [inverter q 0.9] [inverter qb 0.7]]]
    expr {abs($snm - 700) < 25 ? "ok" : $snm}
} -result ok

test snm-known-left {the smaller lobe on the q-low side} -body {
    set snm [run_snm [stand_in [inverter q 0.9] [inverter qb 1.1]]]
    expr {abs($snm - 700) < 25 ? "ok" : $snm}
} -result ok

test snm-unequal {a narrower lobe of 400 mV is found} -body {
    set snm [run_snm [stand_in [inverter q 1.4] [inverter qb 0.9]]]
    expr {abs($snm - 400) < 25 ? "ok" : $snm}
} -result ok

test snm-vanished {a cell with one stable state gives a negative margin} -body {
    set snm [run_snm [stand_in "0.2 + 0.01 * v(q)" [inverter qb 0.9]]]
    expr {$snm < 0 ? "ok" : $snm}
} -result ok

test snm-missing-cell {no cell, no figure} -body {
    run_snm ""
} -result {no figure}

cleanupTests
