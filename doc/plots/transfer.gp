# gnuplot -e "input='transfer.txt'; output='transfer.png'; run='...'" doc/plots/transfer.gp

# SETTINGS
# Rows are level_fs error_pct_fs range, with range 0 for 5 uA and 1 for 50 uA
# as on the RANGE pin. A header line must start with '#'.
if (!exists("input") || !exists("output") || !exists("run")) {
    print "transfer.gp: give input, output and run with -e"
    exit status 1
}

# INPUT CHECK
# gnuplot skips a garbled row without a word, so the rows that read as two
# finite numbers and a range of 0 or 1 are counted against every row.
stats input using (1) nooutput
if (!exists("STATS_records")) {
    print sprintf("transfer.gp: %s holds no data", input)
    exit status 1
}
rows = STATS_records
stats input using ((abs($1) + abs($2) < 1e300 && ($3 == 0 || $3 == 1)) ? $1 : NaN) nooutput
valid = exists("STATS_records") ? STATS_records : 0
if (valid != rows) {
    print sprintf("transfer.gp: %s: %d of %d rows are not level, error and range 0 or 1", input, rows - valid, rows)
    exit status 1
}
stats input using ($3 == 0 ? $1 : NaN) nooutput
low_rows = exists("STATS_records") ? STATS_records : 0
stats input using ($3 == 1 ? $1 : NaN) nooutput
high_rows = exists("STATS_records") ? STATS_records : 0
if (low_rows == 0 || high_rows == 0) {
    print sprintf("transfer.gp: %s needs both ranges (%d rows at 5 uA, %d at 50 uA)", input, low_rows, high_rows)
    exit status 1
}

# PLOT
# smooth unique sorts each range by level, so the rows can come in any order.
set terminal pngcairo size 640,400 font "Sans,10"
set output output
set title "Transfer error over the input range"
set label 1 run at screen 0.01, screen 0.03 font "Sans,8" noenhanced
set bmargin 6
set xrange [0:1]
set xlabel "input level (fraction of full scale)" offset 0,0.5
set ylabel "error (%FS)"
set grid lc rgb "#d0d0d0"
set xzeroaxis lt -1
set key at screen 0.5, screen 0.1 center center horizontal
plot input using 1:($3 == 0 ? $2 : NaN) smooth unique with linespoints pt 7 ps 0.7 lc rgb "#1f4e9a" title "5 uA range", \
     input using 1:($3 == 1 ? $2 : NaN) smooth unique with linespoints pt 5 ps 0.7 lc rgb "#c05000" title "50 uA range"
