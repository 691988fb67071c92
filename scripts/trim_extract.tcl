# Trim DAC bit weights, monotonicity and DNL from the differential output current of every code
#
# Usage: tclsh trim_extract.tcl RECORD
# RECORD has columns code, idiff_ua (BBP less BBN output current), idd_ma and icm_ua, one row for
# each code 0 to 63. A bit's weight is half the differential step of that bit alone. A weight error
# is a bit whose weight is not within 25% of twice the bit below, or a code whose current does not
# rise above the code below. DNL is in steps of the end-point LSB, (idiff(63) - idiff(0)) / 63.

source [file join [file dirname [info script]] waveform.tcl]

if {$argc != 1} {
    waveform::fail "usage: trim_extract.tcl RECORD"
}
set record [waveform::read [lindex $argv 0] {code idiff_ua idd_ma icm_ua}]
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
    waveform::fail "the output current falls from code 0 to code 63: the trim polarity is reversed"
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

for {set bit 0} {$bit < 6} {incr bit} {
    puts [format "w%d_ua = %.4f" $bit [lindex $weights $bit]]
}
puts [format "iu_ua = %.4f" [expr {0.5 * $lsb}]]
puts [format "idiff_low_ua = %.3f" $base]
puts [format "idiff_high_ua = %.3f" [lindex $idiff 63]]
puts [format "full_scale_ua = %.3f" $full_scale]
puts [format "dnl_max_lsb = %.4f" $dnl_max]
puts "falling_steps = $falls"
puts "weight_errors = $weight_errors"
puts [format "icm_ua = %.3f" $icm]
puts [format "idd_ma = %.4f" $idd]
