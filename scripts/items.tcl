# Shared by the post scripts: the error exit, the number check and a log's "name = number" items.
# A script sets ::tool to its own name before it sources this file.

proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

proc number {value {name ""}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail [expr {$name eq "" ? "not a number: '$value'" : "$name is not a number: '$value'"}]
    }
    return [expr {double($value)}]
}

proc read_items {file} {
    if {![file readable $file]} {
        fail "no log $file"
    }
    set handle [open $file]
    set items [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*"?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+?)"?\s*$} $line -> name value]} {
            dict set items [string tolower $name] $value
        }
    }
    close $handle
    return $items
}
