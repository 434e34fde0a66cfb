# Shared by the post scripts: the error exit, the number check, a file's lines and a log's
# "name = number" items.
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

# the lines of a file, or an error naming what the file was to be
proc read_lines {file what} {
    if {![file readable $file]} {
        fail "no $what $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc read_items {file} {
    set items [dict create]
    foreach line [read_lines $file log] {
        if {[regexp {^\s*"?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+?)"?\s*$} $line -> name value]} {
            dict set items [string tolower $name] $value
        }
    }
    return $items
}
