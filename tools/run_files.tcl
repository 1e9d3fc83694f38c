# configuration and run-folder readers shared by the datasheet generators

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# rows and corners of a configuration and the files it includes; only the keys that the generators need are read
proc read_config {path {rows {}} {corners {}}} {
    set section {}
    set row {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> section]} {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [expr {$section eq "spec" ? [dict create] : {}}]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set text [expr {[regexp {^"(.*)"$} $value -> inner] ? $inner : $value}]
        if {$section eq {} && $key eq "include"} {
            lassign [read_config $text $rows $corners] rows corners
        } elseif {$section eq "corner" && $key eq "name"} {
            lappend corners $text
        } elseif {$section eq "spec" && $key in {name about figure unit min max samples}} {
            dict set row $key $text
        }
    }
    if {$row ne {}} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                fail "a row of $path has no $key"
            }
        }
    }
    return [list $rows $corners]
}

