#!/usr/bin/env tclsh
# Figures of the timing bench from the raw items ("name = number") that benches/timing_gen.sp prints.
# Usage: tclsh scripts/timing_check.tcl [LOG], where LOG defaults to $SIGNOFF_DIR/run.log.

set tool timing_check
source [file join [file dirname [info script]] items.tcl]

proc item {name} {
    if {![dict exists $::items $name]} {
        fail "$name missing"
    }
    return [number [dict get $::items $name] $name]
}

proc count {name} {
    set value [item $name]
    if {$value < 0 || abs($value - round($value)) > 1e-6} {
        fail "$name is not a count: $value"
    }
    return [expr {round($value)}]
}

# figures are printed only once all of them are known, so a failed check prints none
set figures {}
proc figure {name value} {
    lappend ::figures "$name = [format %.6g $value]"
}

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: timing_check.tcl \[LOG\] (or set SIGNOFF_DIR)"
}
set items [read_items $log]

# accesses per clock edge
# An edge is short of accesses when any of wl_en, the selected word line or pre_n rose fewer
# times than expected in its window, and has extra ones when any rose more often. Rises of the
# other word lines are strays.
set edges [count edges]
if {$edges == 0} {
    fail "no clock edge"
}
dict for {name value} $items {
    if {[regexp {^(?:accesses|stray|rises_\w+)_(\d+)$} $name -> edge] && $edge >= $edges} {
        fail "$name beyond the $edges edges"
    }
}
set missed 0
set extra 0
set stray 0
for {set edge 0} {$edge < $edges} {incr edge} {
    set expected [count accesses_$edge]
    set rises [lmap line {wl_en wl pre_n} { count rises_${line}_$edge }]
    set fewest [tcl::mathfunc::min {*}$rises]
    set most [tcl::mathfunc::max {*}$rises]
    if {$fewest < $expected} {
        incr missed [expr {$expected - $fewest}]
    }
    if {$most > $expected} {
        incr extra [expr {$most - $expected}]
    }
    incr stray [count stray_$edge]
}
figure missed $missed
figure extra $extra
figure wrong_rows $stray

# phase timings, later crossing minus earlier one
foreach {name earlier later} {
    pre_to_wlen_ns  r_pre   r_wlen
    wen_to_wlen_ns  w_wen   w_wlen
    bl_to_wl_ns     w_bl    w_wlr
    read_wl_ns      r_wlr   r_wlf
    write_wl_ns     w_wlr   w_wlf
    wl_to_sae_ns    r_wlr   r_sae
    sae_to_wl_ns    r_sae   r_wlf
    sae_ns          r_sae   r_saef
    wl_to_wen_ns    w_wlf   w_wenf
    wen_to_pre_ns   w_wenf  w_pref
    clk_to_wl_ns    r_clk   r_wlr
    wlen_to_wl_ns   r_wlen  r_wlr
    restore_ns      w_clk   w_blr
    access_ns       w_clk   w_rst
    data_margin_ns  d_din   d_wen
} {
    figure $name [expr {([item $later] - [item $earlier]) * 1e9}]
}
figure split_mv [expr {([item r_split] - [item r_splitb]) * 1e3}]

# address margin against the slowest decoder input
set settle [tcl::mathfunc::max {*}[lmap node {r_a2 r_a3 r_la1 r_la2} { item $node }]]
figure addr_margin_ns [expr {([item r_wlen] - $settle) * 1e9}]

# read data, items read_BIT_EDGE
set half [expr {[item supply] / 2}]
set errors 0
foreach name {read_1_25 read_1_45 read_0_65 read_0_75} {
    set value [item $name]
    if {[string match read_1_* $name] ? $value < $half : $value > $half} {
        incr errors
    }
}
figure read_errors $errors

# lines still active at the end of each start-up; rst_b is active low
set stuck 0
foreach start {set opposite} {
    foreach line {go wl_en wl sae wen pre_n rst_b} {
        set value [item idle_${start}_$line]
        if {$line eq "rst_b" ? $value < $half : $value > $half} {
            incr stuck
        }
    }
}
figure startup_stuck $stuck

puts [join $figures \n]
