# Parameter file and figure lines of the logic bench
source [file join [file dirname [info script]] model_measure.tcl]

namespace eval logic {
    variable period_ns 10.0
    variable margin_ns 0.5
    variable end_check_ns 0.2
}

# the model's own reader, so the logic bench takes exactly the files that the model takes
proc logic::read_params {path} {
    return [model::read_parameters $path]
}

proc logic::param {params name} {
    if {![dict exists $params $name]} {
        error "parameter $name missing"
    }
    return [dict get $params $name]
}

# Read time from the model's equations: clock gate, timing generator to sae, then the slower
# of the two sense edges for the split that I_read / C_bl builds up
proc logic::read_ns {params} {
    foreach name {gate_ns sae_ns sense_tau_ns sense_rise_t0_ns sense_fall_t0_ns} {
        set value [param $params $name]
        if {$value <= 0} {
            error "parameter $name is not positive ($value)"
        }
    }
    return [model::equation_read_ns $params]
}

# dout is sampled a margin after the read time, and checked again just before the next edge
proc logic::sample_ns {params} {
    variable period_ns
    variable margin_ns
    variable end_check_ns
    set sample [expr {[read_ns $params] + $margin_ns}]
    if {$sample >= $period_ns - $end_check_ns} {
        error [format "read time %.3f ns leaves no sample inside the %.1f ns cycle" [read_ns $params] $period_ns]
    }
    return $sample
}

# exactly one "logic.NAME = N" line, N a count
proc logic::figure {text name} {
    set values [regexp -all -inline -line "^logic\\.$name = (\\S*)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no logic.$name line"
    }
    if {[llength $values] > 2} {
        error "logic.$name printed more than once"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "logic.$name = $value is not a count"
    }
    return [scan $value %d]
}
