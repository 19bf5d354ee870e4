# gnuplot -e "input='spectrum_low.txt'; output='spectrum_low.png'; run='...'; range_name='5 uA range'" doc/plots/spectrum.gp

# SETTINGS
if (!exists("input") || !exists("output") || !exists("run")) {
    print "spectrum.gp: give input, output and run with -e"
    exit status 1
}
if (!exists("range_name")) range_name = ""
if (!exists("heading")) heading = "Model output spectrum"
if (!exists("band")) band = 7812.5
if (!exists("floor_dbfs")) floor_dbfs = -180

# INPUT CHECK
# gnuplot skips a garbled row without a word, so the rows that read as two
# finite numbers are counted against every row of the file.
stats input using (1) nooutput
if (!exists("STATS_records")) {
    print sprintf("spectrum.gp: %s holds no data", input)
    exit status 1
}
rows = STATS_records
stats input using ((abs($1) + abs($2) < 1e300) ? $1 : NaN) nooutput
valid = exists("STATS_records") ? STATS_records : 0
if (valid != rows) {
    print sprintf("spectrum.gp: %s: %d of %d rows are not two finite numbers", input, rows - valid, rows)
    exit status 1
}
if (STATS_max < 1e5) {
    print sprintf("spectrum.gp: %s stops at %g Hz, below 100 kHz", input, STATS_max)
    exit status 1
}

# PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output output
set title (range_name eq "" ? heading : heading.", ".range_name) noenhanced
set label 1 run at screen 0.01, screen 0.03 font "Sans,8" noenhanced
set bmargin 5
set logscale x
set xrange [10:1e5]
set format x "%.0s%c"
set xlabel "frequency (Hz)" offset 0,0.5
set yrange [floor_dbfs:10]
set ylabel "level (dBFS)"
set grid xtics mxtics ytics lc rgb "#d0d0d0"
set arrow 1 from band, graph 0 to band, graph 1 nohead dashtype 2 lc rgb "#c00000"
set label 2 sprintf("band edge %.1f kHz", band / 1000) at band, graph 0.94 right offset -0.6,0 tc rgb "#c00000"
plot input using ($1 > 0 ? $1 : NaN):2 with lines lc rgb "#1f4e9a" notitle
