set cases tests/cases

interp create datasheet_library
datasheet_library eval [list source [file join $project_root tools datasheet.tcl]]

# TRANSFER
# One bit in four gives a mean of 0.25. The 50 uA case asks for 0.24, so it reads +1 %FS.
test datasheet_transfer_rows {
    lrange [split [string trim [datasheet_library eval [list transfer_table $cases/datasheet_dc]]] \n] 2 end
} {{0.25 0.00000 0} {0.25 1.00000 1}}
test datasheet_transfer_count {
    catch {datasheet_library eval [list transfer_table $cases/datasheet_dc 3]}
} 1
test datasheet_transfer_too_few {
    catch {datasheet_library eval [list transfer_table $cases/datasheet_dc/tt_level_0.25_range_0]}
} 1
test datasheet_transfer_missing {
    catch {datasheet_library eval [list transfer_table $cases/no_such_folder]}
} 1

# WAKE-UP
test datasheet_wakeup_header {
    lindex [split [datasheet_library eval [list wakeup_table $cases/datasheet_wakeup.txt 20 16]] \n] 0
} {time_us iref_v ib_v vbp_v vbpc_v vbnc_v vbn_v dac1_ua}
test datasheet_wakeup_thinned {
    set lines [split [string trim [datasheet_library eval [list wakeup_table $cases/datasheet_wakeup.txt 4 16]]] \n]
    list [llength $lines] [lindex $lines 2]
} {11 {0.4000 1 0.9 2.5 1.1 0.8 0.7 0.51282}}
test datasheet_wakeup_limit {
    llength [split [string trim [datasheet_library eval [list wakeup_table $cases/datasheet_wakeup.txt 1 1.05]]] \n]
} 12
test datasheet_wakeup_columns {
    catch {datasheet_library eval [list wakeup_table $cases/datasheet_wakeup_columns.txt 4 16]}
} 1
test datasheet_wakeup_missing {
    catch {datasheet_library eval [list wakeup_table $cases/no_such_file.txt 4 16]}
} 1

# LOOP NODES
# Rows every 1 us; the window from 10 to 20 us keeps eleven rows, and every second of them six.
test datasheet_loop_header {
    lindex [split [datasheet_library eval [list loop_table $cases/datasheet_loop.txt 1 10 20]] \n] 0
} {time_us v1_v v2_v s1_v s2_v b_v rstn_v}
test datasheet_loop_window {
    set lines [split [string trim [datasheet_library eval [list loop_table $cases/datasheet_loop.txt 2 10 20]]] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} {7 {10.0000 1.2 1.5 1.3 1.3 3.3 0} {20.0000 1.1 1.7 1.3 1.3 3.3 3.3}}
test datasheet_loop_wakeup_file {
    catch {datasheet_library eval [list loop_table $cases/datasheet_wakeup.txt 1 0 16]}
} 1
test datasheet_loop_empty_window {
    catch {datasheet_library eval [list loop_table $cases/datasheet_loop.txt 1 40 50]}
} 1
test datasheet_loop_arguments {refusal [run datasheet loop $cases/datasheet_loop.txt build/loop.txt 10]} refused
