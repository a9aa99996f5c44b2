# Run a measure script as signoff's post does: in its own tclsh, with
# SIGNOFF_DIR set to FOLDER or unset, and return its exit status and output
proc run_post {script arguments {folder {}}} {
    global env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    return [list $status $output]
}
