set cases tests/cases

interp create looptone_library
looptone_library eval [list source [file join $project_root tools looptone.tcl]]

# RECORD HEADER
# Bin 4 of 4096 clocks of 500 ns is 1953.125 Hz exactly, where ngspice would print 1953.12.
test looptone_record_tone {
    dict get [looptone_library eval [list read_record $cases/looptone_record.txt]] tone
} 1953.125
test looptone_record_no_tone {catch {looptone_library eval [list read_record $cases/looptone_no_tone.txt]}} 1
test looptone_record_duplicate {catch {looptone_library eval [list read_record $cases/looptone_duplicate.txt]}} 1

# BITS FROM A TRACE
# Four clocks of 1 us from 0, no settling: bits are read at 0.5, 1.5, 2.5 and 3.5 us plus 1 ns.
# The trace holds each level from 0.1 us before to 0.9 us after a falling edge.
proc looptone_trace {levels} {
    set times {}
    set values {}
    set k 0
    foreach level $levels {
        lappend times [expr {($k + 0.4) * 1e-6}] [expr {($k + 0.9) * 1e-6}]
        lappend values [expr {1.8 * $level}] [expr {1.8 * $level}]
        incr k
    }
    return [list $times $values]
}
set looptone_short [dict create first 0.0 period 1e-6 settle 0 count 4 bin 1 tone 250000.0 vddd 1.8]
test looptone_bits {
    lassign [looptone_trace {1 0 0 1}] times values
    looptone_library eval [list record_bits $looptone_short $times $values]
} {1 0 0 1}
test looptone_bits_settle {
    lassign [looptone_trace {1 0 0 1 1 0}] times values
    looptone_library eval [list record_bits [dict replace $looptone_short settle 2] $times $values]
} {0 1 1 0}
test looptone_bits_short_trace {
    lassign [looptone_trace {1 0 0}] times values
    catch {looptone_library eval [list record_bits $looptone_short $times $values]}
} 1
test looptone_bits_undecided {
    catch {looptone_library eval [list record_bits $looptone_short {0 4e-6} {0.9 0.9}]}
} 1
test looptone_no_folder {refusal [run looptone]} refused
