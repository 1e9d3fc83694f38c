# writer shared by the case generators: a header line of column names, then one row a line

proc write_case {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}
