# Every kit cell that the macro's decks and blocks name is simulated as the extraction of its layout:
# signoff/sram16x16.toml gives it a [[cell]] entry with parasitics = "c", and lists nothing else.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# kit cells named in a list of texts
proc named_cells {texts} {
    set names {}
    foreach text $texts {
        lappend names {*}[regexp -all -inline {sky130_fd_sc_hd__[a-z0-9]+_[0-9]+} $text]
    }
    return [lsort -unique $names]
}

# kit cells with an entry of exactly name, schematic = "" and parasitics = "c"
proc extracted_cells {config} {
    set names {}
    foreach {entry name} [regexp -all -inline {\[\[cell\]\]\nname = "(sky130_fd_sc_hd__\w+)"\nschematic = ""\nparasitics = "c"\n} $config] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# {missing unused}: named but not extracted, and extracted but named nowhere
proc compare_cells {named extracted} {
    set missing [lmap name $named {expr {$name in $extracted ? [continue] : $name}}]
    set unused [lmap name $extracted {expr {$name in $named ? [continue] : $name}}]
    return [list $missing $unused]
}

proc project_texts {} {
    set files [concat [glob -directory [file join $::root benches] *.sp] [glob -directory [file join $::root spice] *.sp] \
        [list [file join $::root benches model.tcl]]]
    return [lmap file $files {read_file $file}]
}

test kit-cells-extracted {every kit cell of the decks and blocks is extracted, and no other is listed} -body {
    compare_cells [named_cells [project_texts]] [extracted_cells [read_file [file join $root signoff sram16x16.toml]]]
} -result {{} {}}

test kit-cells-found {the decks and blocks name the routed logic's registers and the access latch} -body {
    set named [named_cells [project_texts]]
    list [expr {"sky130_fd_sc_hd__dfxtp_1" in $named}] [expr {"sky130_fd_sc_hd__dfrtp_1" in $named}]
} -result {1 1}

test kit-cells-missing {a cell without its entry is missing, an entry without a user is unused} -body {
    set config "\[\[cell\]\]\nname = \"sky130_fd_sc_hd__inv_1\"\nschematic = \"\"\nparasitics = \"c\"\n\n\[\[cell\]\]\nname = \"sky130_fd_sc_hd__buf_2\"\nschematic = \"\"\nparasitics = \"c\"\n"
    compare_cells [named_cells {"X1 a b sky130_fd_sc_hd__inv_1" "X2 a b sky130_fd_sc_hd__nand2_1"}] [extracted_cells $config]
} -result {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_2}

test kit-cells-plain-entry {an entry without parasitics does not count} -body {
    extracted_cells "\[\[cell\]\]\nname = \"sky130_fd_sc_hd__inv_1\"\nschematic = \"\"\n"
} -result {}

cleanupTests
