# offset budget of the detector: kit threshold sigma per device, the shifted runs' table and the sums

namespace eval budget {
    variable columns {rest m48 tap}
}

proc budget::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the text of one .subckt block, from its line to its .ends
proc budget::subckt {text name} {
    set block {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {$first eq ".ends"} {
                return [join $block \n]
            }
        }
    }
    error "no subckt $name"
}

# the kit's mismatch parameter of a device's threshold, which must scale as 1 / sqrt(l w mult)
proc budget::mismatch_parameter {models_text model} {
    set block [budget::subckt $models_text $model]
    set text [string map {" " "" "\t" "" "\n+" ""} $block]
    set pattern {sw_mm_vth0_([A-Za-z0-9_]+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)}
    set names [lsort -unique [lmap {match name} [regexp -all -inline $pattern $text] {set name}]]
    if {[llength $names] != 1} {
        error "$model: expected one threshold mismatch term over sqrt(l*w*mult), found [llength $names]"
    }
    return sw_mm_vth0_[lindex $names 0]
}

proc budget::global_value {global_text parameter} {
    set found {}
    foreach line [split $global_text \n] {
        if {[regexp "^\\+?\\s*$parameter\\s*=\\s*(\\S+)" $line -> value]} {
            lappend found [string trimright $value ";"]
        }
    }
    if {[llength $found] != 1} {
        error "$parameter is set [llength $found] times in the kit's global parameters"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "$parameter is '$value', not a positive number"
    }
    return $value
}

# threshold sigma in volts for W and L in um
proc budget::threshold_sigma {coefficient w l mult} {
    foreach {name value} [list w $w l $l mult $mult] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is '$value', not a positive number"
        }
    }
    return [expr {$coefficient / sqrt($l * $w * $mult)}]
}

# MOSFET instances of a subckt block as name drain gate source bulk model w l nf mult, continuation lines joined
proc budget::devices {block} {
    set joined [string map {"\n+" " "} $block]
    set devices {}
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^sky130_fd_pr__([np]fet_\S+)$} [lindex $words 5] -> model]} {
            continue
        }
        set parameters [dict create nf 1 mult 1 m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=([-0-9.eE+]+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "[lindex $words 0] has no $key"
            }
        }
        if {[dict get $parameters m] != 1} {
            error "[lindex $words 0] has m=[dict get $parameters m], which shares one mismatch draw"
        }
        lappend devices [list [lindex $words 0] {*}[lrange $words 1 4] sky130_fd_pr__$model \
            [dict get $parameters w] [dict get $parameters l] [dict get $parameters nf] [dict get $parameters mult]]
    }
    if {$devices eq {}} {
        error "no MOSFET in the block"
    }
    return $devices
}

# the block with each listed device's gate behind a source vsh_NAME of 0 V, so that a run can shift it
proc budget::shift_gates {block names} {
    set joined [string map {"\n+" " "} $block]
    set lines {}
    set shifted {}
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[lsearch -exact $names $name] >= 0} {
            set gate [lindex $words 2]
            set inner [string tolower ${gate}_$name]
            lappend lines [join [lreplace $words 2 2 $inner]]
            lappend lines "vsh_[string tolower $name] $gate $inner dc 0"
            lappend shifted $name
        } else {
            lappend lines $line
        }
    }
    foreach name $names {
        if {[lsearch -exact $shifted $name] < 0} {
            error "no device $name in the block"
        }
    }
    return [join $lines \n]
}

# rows printed by the shift deck: "budget NAME rest m48 tap" in volts of det - rep
proc budget::read_rows {path} {
    set rows [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split [budget::read_text $path] \n] {
        if {![regexp {^budget\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "budget line has [llength $words] fields, not 5: $line"
        }
        set name [lindex $words 1]
        foreach value [lrange $words 2 end] {
            if {![regexp $number $value]} {
                error "budget line of $name holds '$value', which is not a number"
            }
        }
        if {[dict exists $rows $name]} {
            error "budget line of $name printed twice"
        }
        dict set rows $name [lrange $words 2 end]
    }
    if {![dict exists $rows nominal]} {
        error "no nominal budget line in $path"
    }
    return $rows
}

# change of det - rep per sigma for each device, from rows and a dict of name to the sigma applied
proc budget::deltas {rows sigmas} {
    set nominal [dict get $rows nominal]
    set deltas [dict create]
    dict for {name sigma} $sigmas {
        if {![dict exists $rows $name]} {
            error "no budget line of $name"
        }
        dict set deltas $name [lmap value [dict get $rows $name] base $nominal {expr {$value - $base}}]
    }
    foreach name [dict keys $rows] {
        if {$name ne "nominal" && ![dict exists $sigmas $name]} {
            error "budget line of $name, which has no sigma"
        }
    }
    return $deltas
}

proc budget::root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# total sigma of each column, as rest m48 tap
proc budget::totals {deltas} {
    set totals {}
    foreach index {0 1 2} {
        lappend totals [budget::root_sum_square [lmap {name values} $deltas {lindex $values $index}]]
    }
    return $totals
}

# amplitude that gives a step, by linear interpolation in log amplitude over a rising sweep
proc budget::amplitude_for_step {amplitudes steps step} {
    if {[llength $amplitudes] != [llength $steps] || [llength $amplitudes] < 2} {
        error "sweep has [llength $amplitudes] amplitudes and [llength $steps] steps"
    }
    set previous_a {}
    foreach a $amplitudes s $steps {
        if {$previous_a ne {} && $s <= $previous_s} {
            error "sweep steps do not rise at amplitude $a"
        }
        if {$previous_a ne {} && $step >= $previous_s && $step <= $s} {
            set fraction [expr {($step - $previous_s) / ($s - $previous_s)}]
            return [expr {exp(log($previous_a) + $fraction * (log($a) - log($previous_a)))}]
        }
        set previous_a $a
        set previous_s $s
    }
    error "step [format %.4g $step] lies outside the sweep's steps"
}

# det - rep averaged over span before each end time of a table with columns time, v(det) and v(rep)
proc budget::window_steps {path ends span} {
    set table [ook::read_table $path]
    set times [ook::column $table time]
    set det [ook::column $table v(det)]
    set rep [ook::column $table v(rep)]
    set steps {}
    foreach end $ends {
        if {$end > [lindex $times end] || $end - $span < [lindex $times 0]} {
            error "window ending at $end lies outside $path"
        }
        set from [expr {$end - $span}]
        lappend steps [expr {[ook::mean $times $det $from $end] - [ook::mean $times $rep $from $end]}]
    }
    return $steps
}
