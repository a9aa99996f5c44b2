# Input file of a measure script run as signoff's post

# The one argument names the file. With none, the file is NAME in the run
# folder that signoff passes in SIGNOFF_DIR.
proc run_input {arguments name} {
    global env
    if {[llength $arguments] > 1} {
        error "give at most one file, got [llength $arguments] arguments"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "no file given and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}
