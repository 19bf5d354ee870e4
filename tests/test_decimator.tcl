interp create decimator
decimator eval [list source [file join $project_root tools decimator.tcl]]

proc decimator_read {case figure} {
    set channel [open [file join tests cases $case] r]
    set text [read $channel]
    close $channel
    if {$figure eq "failures"} {
        return [decimator eval [list read_figure $text failures {case fail} fail]]
    }
    return [decimator eval [list read_figure $text unknowns {checked unknown} unknown]]
}

# FIGURES READ
test decimator_good {decimator_read decimator_good.txt failures} 0
test decimator_failed {decimator_read decimator_failed.txt failures} 2
test decimator_reset_good {decimator_read decimator_reset_good.txt unknowns} 0
test decimator_reset_unknown {decimator_read decimator_reset_unknown.txt unknowns} 22

# REFUSED OUTPUT
test decimator_missing {catch {decimator_read decimator_missing.txt failures}} 1
test decimator_garbled {catch {decimator_read decimator_garbled.txt failures}} 1
test decimator_negative {catch {decimator_read decimator_negative.txt failures}} 1
test decimator_duplicate {catch {decimator_read decimator_duplicate.txt failures}} 1
test decimator_not_last {catch {decimator_read decimator_not_last.txt failures}} 1
test decimator_stray_line {catch {decimator_read decimator_stray_line.txt failures}} 1
test decimator_zero_after_fail {catch {decimator_read decimator_zero_after_fail.txt failures}} 1
test decimator_other_figure {catch {decimator_read decimator_good.txt unknowns}} 1
test decimator_empty {catch {decimator_read dc_empty.txt failures}} 1
test decimator_garbled_message {
    catch {decimator_read decimator_garbled.txt failures} message
    string match "*cannot read 'failures = 0x'*" $message
} 1
