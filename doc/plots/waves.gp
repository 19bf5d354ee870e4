# gnuplot -e "input='wakeup.txt'; output='wakeup.png'; run='...'" doc/plots/waves.gp

# SETTINGS
# The first line names the columns and must not start with '#'. The first
# column is time_us and every other column is drawn under its own name. Set title,
# and ylabel and ylog=1 for a file of DAC1 error in percent.
if (!exists("input") || !exists("output") || !exists("run")) {
    print "waves.gp: give input, output and run with -e"
    exit status 1
}
if (!exists("ylabel")) ylabel = "voltage (V)"
if (!exists("title")) title = "Wake-up after the supply ramp, RSTN low"
if (!exists("ylog")) ylog = 0
set datafile columnheaders

# INPUT CHECK
# gnuplot skips a garbled row without a word, so the rows in which every
# column reads as a finite number are counted against every row.
stats input using (first_name = columnhead(1), 1) nooutput
if (!exists("STATS_records")) {
    print sprintf("waves.gp: %s holds no data", input)
    exit status 1
}
rows = STATS_records
columns = STATS_columns
if (first_name ne "time_us") {
    print sprintf("waves.gp: %s: the first column is '%s', not time_us", input, first_name)
    exit status 1
}
if (columns < 2) {
    print sprintf("waves.gp: %s has no column to draw against time_us", input)
    exit status 1
}
stats input using ((sum [column_index = 1:columns] abs(column(column_index))) < 1e300 ? 1 : NaN) nooutput
valid = exists("STATS_records") ? STATS_records : 0
if (valid != rows) {
    print sprintf("waves.gp: %s: %d of %d rows are not %d finite numbers", input, rows - valid, rows, columns)
    exit status 1
}

# PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output output
set title title noenhanced
set label 1 run at screen 0.01, screen 0.03 font "Sans,8" noenhanced
set bmargin 6
set xlabel "time (us)" offset 0,0.5
set ylabel ylabel
if (ylog) set logscale y
set grid lc rgb "#d0d0d0"
set key at screen 0.5, screen 0.1 center center horizontal noenhanced
plot for [column_index = 2:columns] input using 1:column_index with lines lw 1.2 title columnhead(column_index)
