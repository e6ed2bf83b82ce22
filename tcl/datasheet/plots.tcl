#------------------------------------------------------------------------------
# plots.tcl    gnuplot, PNG checks and curves for the datasheet
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

#------------------------------------------------------------------------------
# Pictures
#------------------------------------------------------------------------------

proc ::echtr::datasheet::check_png {path} {
    variable png_signature
    if {![file isfile $path]} {
        error "no picture at $path"
    }
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne $png_signature || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    if {!($width > 0 && $height > 0)} {
        error "$path has no pixels"
    }
    list $width $height
}

# gnuplot prints its warnings (an empty data file, a bad range) on stderr and
# still exits with 0, so any text there fails the plot. Under the C locale
# of an empty environment, "set encoding utf8" warns that iconv cannot
# convert the degree sign, so gnuplot runs under C.UTF-8, which glibc holds
# on every machine.
proc ::echtr::datasheet::gnuplot {script_path script output} {
    write_text $script_path $script
    file delete -force $output
    if {[catch {exec env LC_ALL=C.UTF-8 gnuplot $script_path 2>@1} message]} {
        error "gnuplot failed on $script_path: $message"
    }
    if {[string trim $message] ne ""} {
        error "gnuplot warned on $script_path: $message"
    }
    check_png $output
}

# The footer is a list of lines.
proc ::echtr::datasheet::plot_header {output title footer {height 400}} {
    string cat \
        "set terminal pngcairo size 640,$height font 'DejaVu Sans,9' noenhanced\n" \
        "set output '$output'\n" \
        "set encoding utf8\n" \
        "set grid lc rgb '#d0d0d0'\n" \
        "set title '$title'\n" \
        "set label 100 \"[join $footer {\n}]\" at screen 0.01, screen [expr {0.015 + 0.022 * ([llength $footer] - 1)}] font 'DejaVu Sans,7' tc rgb '#505050'\n" \
        "set bmargin [expr {4 + [llength $footer]}]\n"
}

proc ::echtr::datasheet::corner_style {index} {
    set colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910}
    format "lc rgb '%s' lw 1.5" [lindex $colours [expr {$index % [llength $colours]}]]
}

# A plotted curve must give its row's own figure, or the data files and
# values.csv are not of one run.
proc ::echtr::datasheet::check_plotted {name plotted rows tolerance} {
    set pairs ""
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            set pairs [dict get $row pairs]
        }
    }
    if {$pairs eq ""} {
        error "there is no row $name to check the plot against"
    }
    dict for {corner value} $plotted {
        set index [lsearch -exact -index 0 $pairs $corner]
        if {$index < 0} {
            error "row $name has no figure at $corner to check the plot against"
        }
        set judged [lindex $pairs $index 1]
        if {abs($value - $judged) > $tolerance} {
            error [format "the plotted %s at %s is %.6g, not the %.6g of row %s, so the data files and values.csv are not of one run" \
                $name $corner $value $judged $name]
        }
    }
}

#------------------------------------------------------------------------------
# Curves
#------------------------------------------------------------------------------

proc ::echtr::datasheet::nf_curve {table temp_c} {
    set curve {}
    foreach freq [::echtr::column $table frequency] density [::echtr::column $table inoise_spectrum] {
        lappend curve [list [expr {$freq / 1e9}] [::echtr::noise_figure $density $temp_c 50.0]]
    }
    return $curve
}

proc ::echtr::datasheet::mu_curve {table} {
    set curve {}
    foreach freq [::echtr::column $table frequency] \
            s11 [::echtr::complex_column $table S_1_1] s12 [::echtr::complex_column $table S_1_2] \
            s21 [::echtr::complex_column $table S_2_1] s22 [::echtr::complex_column $table S_2_2] {
        lappend curve [list [expr {$freq / 1e9}] [::echtr::stability_mu $s11 $s12 $s21 $s22]]
    }
    return $curve
}

# Largest magnitude in each bin of the given width, as the output's envelope.
proc ::echtr::datasheet::envelope {times values width} {
    if {!($width > 0)} {
        error "envelope: bin width $width must be positive"
    }
    ::echtr::check_ascending $times time
    set curve {}
    set start [lindex $times 0]
    set peak 0.0
    foreach time $times value $values {
        while {$time >= $start + $width} {
            lappend curve [list [expr {$start + 0.5 * $width}] $peak]
            set start [expr {$start + $width}]
            set peak 0.0
        }
        set peak [expr {max($peak, abs($value))}]
    }
    return $curve
}

