# ==============================================================================
# offset_search_tests.tcl : trip search of the offset bench, ideal comparators
# ==============================================================================
# Sourced by run_tests.tcl, which supplies record, within, bench_deck and
# ngspice_log. The offset deck runs with its circuits replaced by the ideal
# comparators of tests/cases/offset_ideal.inc, whose offsets are known.

# figures printed by the deck, as a dict, or an error if ngspice failed
proc offset_run {name tag1 tag2} {
    global root
    set header [list ".include [file join $root tests cases offset_ideal.inc]" ".param tag1=$tag1 tag2=$tag2"]
    set log [ngspice_log offset_$name [bench_deck offset.sp $header]]
    set found [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set found $key $value
        }
    }
    return $found
}

# copy A at +1.2 mV and copy B at -2.3 mV, then the other way round
foreach {name tag1 tag2 tripA tripB} {
    a_above 0.62 0.27  1.2 -2.3
    b_above 0.27 0.62 -2.3  1.2
} {
    if {[catch {offset_run $name $tag1 $tag2} found]} {
        record offset_search.$name 0 $found
        continue
    }
    record offset_search.$name.searched [expr {[dict exists $found searched] && [dict get $found searched] == 1}] "searched: $found"
    foreach key {trip_a_mv trip_b_mv offset_mv offset_pair_mv} answer [list $tripA $tripB 2.3 3.5] {
        if {[dict exists $found $key]} {
            within offset_search.$name.$key [dict get $found $key] $answer 0.1
        } else {
            record offset_search.$name.$key 0 "no $key printed"
        }
    }
}

# a trip outside the search range gives no offset figure
if {[catch {offset_run beyond 2.1 0.5} found]} {
    record offset_search.beyond 0 $found
} else {
    record offset_search.beyond [expr {![dict exists $found offset_mv] && [dict get $found searched] == 0}] "printed: $found"
}
