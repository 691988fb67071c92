# comparator_offset command bench: thresholds by bisection, then a memory ramp about each one

set bench comparator_offset
source [file join [file dirname [info script]] common simulate.tcl]

# Both decks run at the bias block's VCM, 0.3 of the supply
set common_mode "{0.3*vdd}"

cd $dir
set search [comparator_thresholds $common_mode]
set plain [dict get $search threshold_plain_mv]
set swapped [dict get $search threshold_swapped_mv]

compose benches/comparator_offset/memory.sp memory.sp [list ".param common_mode=$common_mode" \
    ".param centre_plain_mv=$plain centre_swapped_mv=$swapped"]
set text [simulate memory.sp memory.log]
set bands {}
foreach name {band_plain_mv band_swapped_mv band_mv} {
    lappend bands $name [printed $text $name memory.log]
}

puts "trials = [dict get $search trials]"
puts "offset_plain_mv = $plain"
puts "offset_swapped_mv = $swapped"
puts "nonreversing_mv = [dict get $search nonreversing_mv]"
foreach {name value} $bands {
    puts "$name = $value"
}
