# Shared procedures of the command benches: constants, decks and ngspice runs

proc read_constants {path} {
    set values [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] name value
        dict set values $name $value
    }
    close $handle
    return $values
}

# Write DECK.sp in the run folder, run ngspice on it, and return the "name = value" lines it echoed.
# Any ngspice error, a missing figure or a value that is not a number fails the bench. stderr goes
# to its own file, because its notes, unbuffered, cut into stdout's lines where a buffer ends.
proc run_deck {name text required} {
    global run_dir
    set deck [write_deck $name $text]
    set log [file join $run_dir $name.log]
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2> [file rootname $log].err} message]} {
        fail "$name: ngspice stopped: $message (see $log)"
    }
    return [deck_results $name [expr {([clock milliseconds] - $start) / 1000.0}] $required]
}

# A file's name without its folder, for the ngspice paths that lose their capitals (wrnodev, set,
# d_cosim's sim_args); the run reaches the folder with cd or from its working directory
proc local_file_name {path} {
    set name [file tail $path]
    if {$name ne [string tolower $name]} {
        fail "file name $name has capitals, which ngspice would lose"
    }
    return $name
}

proc write_deck {name text} {
    global run_dir
    set deck [file join $run_dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return $deck
}

# The "name = value" lines of a finished run's log, checked as run_deck checks them
proc deck_results {name seconds required} {
    global run_dir
    set log [file join $run_dir $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors ""
    set err [file rootname $log].err
    if {[file exists $err]} {
        set handle [open $err]
        set errors [read $handle]
        close $handle
    }
    foreach line [split "$text\n$errors" \n] {
        # gmin and source stepping report "failed" on the way to a good operating point
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {^\s*meas.* failed!} $line]} {
            fail "$name: $line (see $log and $err)"
        }
    }

    set figures [dict create wall_s $seconds]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures [string tolower $key] $value
        }
    }
    foreach key $required {
        if {![dict exists $figures $key]} {
            fail "$name: no figure $key in $log"
        }
        if {![string is double -strict [dict get $figures $key]]} {
            fail "$name: $key is not a number: [dict get $figures $key]"
        }
    }
    return $figures
}

proc fail {message} {
    puts stderr "bench failed: $message"
    exit 1
}

proc note {message} {
    global run_dir
    set handle [open [file join $run_dir bench.log] a]
    puts $handle $message
    close $handle
}
