# Block figures measured once and shared by the benches of one corner
package require sha256

# The loop and model benches of a corner start side by side and need the same block figures. The
# first to take the lock measures them and writes them to the folder under a hash of everything
# the measurement reads, and the other waits for that file. A lock whose owner has gone (stopped
# or timed out) is taken over, and a measurement that fails gives the lock back, so a waiting
# bench then measures for itself.
set blocks_polls 900
set blocks_poll_ms 4000

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Hash of the values, the files, and the files less their first line
proc inputs_key {values paths titled} {
    set parts $values
    foreach path $paths {
        lappend parts [file_text $path]
    }
    foreach path $titled {
        lappend parts [regsub {^[^\n]*\n} [file_text $path] ""]
    }
    return [sha2::sha256 -hex -- [join $parts \x00]]
}

proc shared_blocks {folder key measure} {
    global blocks_polls blocks_poll_ms
    file mkdir $folder
    set result [file join $folder $key.tcl]
    set lock [file join $folder $key.lock]
    set name [file join [file tail $folder] $key.tcl]
    for {set poll 0} {$poll < $blocks_polls} {incr poll} {
        if {[file exists $result]} {
            set shared [file_text $result]
            if {[catch {dict size $shared}] || [dict size $shared] == 0} {
                error "$name is not a block record"
            }
            note [expr {$poll > 0 ? "blocks measured by another bench, read from $name"
                                  : "blocks read from $name, measured earlier with the same inputs"}]
            return $shared
        }

        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            if {[catch {{*}$measure} shared]} {
                set trace $::errorInfo
                file delete $lock
                error $shared $trace
            }
            set partial $result.[pid]
            set handle [open $partial w]
            puts $handle $shared
            close $handle
            file rename -force $partial $result
            file delete $lock
            note "blocks written to $name"
            return $shared
        }

        # a lock only just made may not hold its owner's number yet, so it gets one poll
        if {([catch {string trim [file_text $lock]} owner] || ![string is integer -strict $owner] ||
             ![file exists /proc/$owner]) && $poll > 0} {
            file delete $lock
            continue
        }
        after $blocks_poll_ms
    }
    error "no block figures in $name after $blocks_polls polls of $blocks_poll_ms ms"
}
