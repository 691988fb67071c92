# Trim DAC bit weights, monotonicity and DNL from the differential output current of every code
#
# Usage: tclsh trim_extract.tcl RECORD [RECORD_Q]
# With two records (core I and core Q) each figure is printed with _i and _q, and the worse of the
# weight errors, falling steps and DNL also under the plain name. A record has columns code,
# idiff_ua (BBP less BBN output current), idd_ma and icm_ua, one row for each code 0 to 63. A bit's weight is half the differential step of that bit alone. A weight error
# is a bit whose weight is not within 25% of twice the bit below, or a code whose current does not
# rise above the code below. DNL is in steps of the end-point LSB, (idiff(63) - idiff(0)) / 63.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 1 && $argc != 2} {
    waveform::fail "usage: trim_extract.tcl RECORD \[RECORD_Q\]"
}

proc analyse {path} {
    set record [waveform::read $path {code idiff_ua idd_ma icm_ua}]
    set codes [dict get $record code]
    set idiff [dict get $record idiff_ua]
    if {[llength $codes] != 64} {
        waveform::fail "the record holds [llength $codes] codes, not 64"
    }
    for {set index 0} {$index < 64} {incr index} {
        if {[lindex $codes $index] != $index} {
            waveform::fail "row [expr {$index + 1}] holds code [lindex $codes $index], not $index"
        }
    }

    set base [lindex $idiff 0]
    set full_scale [expr {[lindex $idiff 63] - $base}]
    if {$full_scale <= 0} {
        waveform::fail "$path: the output current falls from code 0 to code 63: the trim polarity is reversed"
    }
    set lsb [expr {$full_scale / 63.0}]

    # bit weights and their ratios
    set weight_errors 0
    set weights {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {0.5 * ([lindex $idiff [expr {1 << $bit}]] - $base)}]
        lappend weights $weight
        if {$bit > 0} {
            set below [lindex $weights [expr {$bit - 1}]]
            if {$below <= 0 || abs($weight / (2.0 * $below) - 1.0) > 0.25} {
                incr weight_errors
            }
        }
    }

    # every code step
    set falls 0
    set dnl_max 0.0
    for {set code 1} {$code < 64} {incr code} {
        set step [expr {[lindex $idiff $code] - [lindex $idiff [expr {$code - 1}]]}]
        if {$step <= 0} {
            incr falls
        }
        set dnl [expr {$step / $lsb - 1.0}]
        if {abs($dnl) > $dnl_max} {
            set dnl_max [expr {abs($dnl)}]
        }
    }
    incr weight_errors $falls

    set sum 0.0
    foreach value [dict get $record idd_ma] { set sum [expr {$sum + $value}] }
    set idd [expr {$sum / 64.0}]
    set sum 0.0
    foreach value [dict get $record icm_ua] { set sum [expr {$sum + $value}] }
    set icm [expr {$sum / 64.0}]

    set figures {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend figures w${bit}_ua [format %.4f [lindex $weights $bit]]
    }
    lappend figures iu_ua [format %.4f [expr {0.5 * $lsb}]]
    lappend figures idiff_low_ua [format %.3f $base]
    lappend figures idiff_high_ua [format %.3f [lindex $idiff 63]]
    lappend figures full_scale_ua [format %.3f $full_scale]
    lappend figures dnl_max_lsb [format %.4f $dnl_max]
    lappend figures falling_steps $falls
    lappend figures weight_errors $weight_errors
    lappend figures icm_ua [format %.3f $icm]
    lappend figures idd_ma [format %.4f $idd]
    return $figures
}

if {$argc == 1} {
    foreach {name value} [analyse [lindex $argv 0]] {
        puts "$name = $value"
    }
} else {
    set first [analyse [lindex $argv 0]]
    set second [analyse [lindex $argv 1]]
    foreach {name value} $first {
        puts "${name}_i = $value"
        puts "${name}_q = [dict get $second $name]"
    }
    foreach name {dnl_max_lsb falling_steps weight_errors} {
        puts "$name = [expr {max([dict get $first $name], [dict get $second $name])}]"
    }
    puts "idd_ma = [dict get $first idd_ma]"
}
