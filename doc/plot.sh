#!/usr/bin/env bash
# generates doc/linearity.png, doc/channel.png, doc/wakeup.png, doc/drop.png and doc/efficiency.png
# with gnuplot, from the raw files of a sign-off run of signoff/minstim.toml and the table of make sweeps.
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: doc/plot.sh RUN_DIR [SWEEPS_CSV]" >&2
    echo "  RUN_DIR holds spec/BENCH/CORNER/ of a sign-off run (build/signoff/minstim)" >&2
    echo "  SWEEPS_CSV is the table of make sweeps, doc/model_sweeps.csv by default" >&2
    exit 2
fi
spec=$(cd "$1" && pwd)/spec
sweeps=""
if [ $# -eq 2 ]; then
    sweeps=$(realpath -e "$2")
fi
cd "$(dirname "$0")/.."
sweeps=${sweeps:-doc/model_sweeps.csv}
if [ ! -s "$sweeps" ]; then
    echo "doc/plot.sh: $sweeps is missing or empty; make sweeps writes it" >&2
    exit 1
fi

work=build/datasheet_plots
corners="tt_3v3_27c ss_2v5_0c ff_4v6_70c"

# stale plots go first, so that a failed run leaves none behind
rm -rf "$work"
mkdir -p "$work"
rm -f doc/linearity.png doc/channel.png doc/wakeup.png doc/drop.png doc/efficiency.png

columns() {
    tclsh doc/raw_columns.tcl "$@"
}

# dnl and inl per code, in milli-LSB, against the line through zero and code 31
for corner in $corners; do
    columns "$spec/linearity/$corner/linearity.raw" 'v(code)' 'i(isnk)' 'i(isrc)' > "$work/linearity_$corner.txt"
    awk -v file="$spec/linearity/$corner/linearity.raw" '
        { code = int($1 + 0.5); sink[code] = $2; source[code] = $3; seen[code] = 1 }
        END {
            for (code = 0; code <= 31; code++)
                if (!(code in seen)) { print file ": code " code " missing" > "/dev/stderr"; exit 1 }
            sink_lsb = sink[31] / 31; source_lsb = source[31] / 31
            for (code = 0; code <= 31; code++) {
                if (code == 0) { sink_dnl = "?"; source_dnl = "?" }
                else {
                    sink_dnl = 1e3 * ((sink[code] - sink[code - 1]) / sink_lsb - 1)
                    source_dnl = 1e3 * ((source[code] - source[code - 1]) / source_lsb - 1)
                }
                sink_inl = 1e3 * (sink[code] - code * sink_lsb) / sink_lsb
                source_inl = 1e3 * (source[code] - code * source_lsb) / source_lsb
                print code, sink_dnl, sink_inl, source_dnl, source_inl
            }
        }' "$work/linearity_$corner.txt" > "$work/dnl_inl_$corner.txt"
done

# channel: electrode current in uA and capacitor voltage in mV against time in ms
for corner in $corners; do
    columns "$spec/channel/$corner/channel.raw" time 'v(cap_top)' 'v(ret)' 'i(vload)' \
        'v(src0)' 'v(src1)' 'v(src2)' 'v(src3)' 'v(src4)' > "$work/channel_raw_$corner.txt"
    awk '{ print $1 * 1e3, $4 * 1e6, ($2 - $3) * 1e3 }' "$work/channel_raw_$corner.txt" > "$work/channel_$corner.txt"
done

# the anodic phase is the first source interval longer than 100 us; code lines swing to vdig,
# which is 1.62 V or more, so 0.8 V splits them at every corner
anodic_end_ms=$(awk '
    { active = ($5 > 0.8 || $6 > 0.8 || $7 > 0.8 || $8 > 0.8 || $9 > 0.8) }
    active && !was { start = $1 }
    !active && was && $1 - start > 100e-6 { print $1 * 1e3; found = 1; exit }
    { was = active }
    END { if (!found) exit 1 }' "$work/channel_raw_tt_3v3_27c.txt") || {
    echo "doc/plot.sh: no anodic phase found in $spec/channel/tt_3v3_27c/channel.raw" >&2
    exit 1
}

# wake-up: sink released at 30 us, source at 126 us, as in bench/wakeup.sp
for corner in $corners; do
    columns "$spec/wakeup/$corner/wakeup.raw" time 'i(vload)' > "$work/wakeup_raw_$corner.txt"
    awk '{ t = $1 * 1e6 - 30; if (t >= -1 && t <= 10) print t, -$2 * 1e6 }' \
        "$work/wakeup_raw_$corner.txt" > "$work/wakeup_sink_$corner.txt"
    awk '{ t = $1 * 1e6 - 126; if (t >= -1 && t <= 10) print t, $2 * 1e6 }' \
        "$work/wakeup_raw_$corner.txt" > "$work/wakeup_source_$corner.txt"
done

# gnuplot only warns about an empty series and draws the rest
for data in "$work"/*.txt; do
    test -s "$data" || { echo "doc/plot.sh: $data is empty" >&2; exit 1; }
done

gnuplot <<EOF
set terminal pngcairo size 800,600 font "sans,9" noenhanced
set datafile missing "?"
set grid
set key bottom right
corners = "$corners"
colour(i) = word("#1f77b4 #d62728 #2ca02c", i)
work = "$work"

set output "doc/linearity.png"
set multiplot layout 2,2
set xrange [0:31]
set xlabel "code"
set key inside top right
set ylabel "DNL (mLSB)"
set title "sink DNL"
plot for [i=1:3] sprintf("%s/dnl_inl_%s.txt", work, word(corners, i)) using 1:2 with linespoints pt 7 ps 0.4 lc rgb colour(i) title word(corners, i)
set title "source DNL"
plot for [i=1:3] sprintf("%s/dnl_inl_%s.txt", work, word(corners, i)) using 1:4 with linespoints pt 7 ps 0.4 lc rgb colour(i) notitle
set ylabel "INL (mLSB)"
set title "sink INL"
plot for [i=1:3] sprintf("%s/dnl_inl_%s.txt", work, word(corners, i)) using 1:3 with linespoints pt 7 ps 0.4 lc rgb colour(i) notitle
set title "source INL"
plot for [i=1:3] sprintf("%s/dnl_inl_%s.txt", work, word(corners, i)) using 1:5 with linespoints pt 7 ps 0.4 lc rgb colour(i) notitle
unset multiplot

set output "doc/channel.png"
set terminal pngcairo size 800,800 font "sans,9" noenhanced
set multiplot layout 3,1
set xrange [0.1:1.7]
set xlabel "time (ms)"
set key top right
set title "electrode current, cathodic code 28, anodic code 18"
set ylabel "current (uA)"
plot for [i=1:3] sprintf("%s/channel_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i)
set title "electrode capacitor voltage, with the 60 mV residual limit 1 ms after the anodic phase"
set ylabel "voltage (mV)"
set key bottom right
set arrow 1 from $anodic_end_ms + 1, -60 to $anodic_end_ms + 1, 60 nohead lw 2 lc rgb "black"
plot for [i=1:3] sprintf("%s/channel_%s.txt", work, word(corners, i)) using 1:3 with lines lc rgb colour(i) title word(corners, i), \
    60 with lines dashtype 2 lc rgb "black" notitle, -60 with lines dashtype 2 lc rgb "black" notitle
unset arrow 1
set title "electrode current while balancing"
set ylabel "current (uA)"
set key top right
set xrange [$anodic_end_ms - 0.01:$anodic_end_ms + 0.25]
plot for [i=1:3] sprintf("%s/channel_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i)
unset multiplot

set output "doc/wakeup.png"
set terminal pngcairo size 800,600 font "sans,9" noenhanced
set multiplot layout 2,1
set xrange [-1:10]
set xlabel "time after power-down release (us)"
set ylabel "current (uA)"
set arrow 2 from 5, graph 0 to 5, graph 1 nohead dashtype 2 lc rgb "black"
set title "sink wake-up at code 31"
set key at graph 0.98, graph 0.5 right top
plot for [i=1:3] sprintf("%s/wakeup_sink_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i), \
    620 * 0.98 with lines dashtype 3 lc rgb "gray40" title "620 uA +-2%", 620 * 1.02 with lines dashtype 3 lc rgb "gray40" notitle
set title "source wake-up at code 31"
set key at graph 0.98, graph 0.9 right top
plot for [i=1:3] sprintf("%s/wakeup_source_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i), \
    620 * 0.98 with lines dashtype 3 lc rgb "gray40" title "620 uA +-2%", 620 * 1.02 with lines dashtype 3 lc rgb "gray40" notitle
unset multiplot
EOF


# full scale against drop and efficiency, from the table of make sweeps
for corner in $corners; do
    for polarity in sink source; do
        for curve in transistor model; do
            awk -F, -v corner="$corner" -v curve="$curve" -v polarity="$polarity" '
                !/^#/ && $1 == corner && $2 == curve && $3 == polarity { print $6, $7 }' \
                "$sweeps" | sort -g > "$work/drop_${curve}_${polarity}_$corner.txt"
            test -s "$work/drop_${curve}_${polarity}_$corner.txt" || {
                echo "doc/plot.sh: $sweeps has no $curve rows for $polarity at $corner" >&2
                exit 1
            }
        done

        # model less transistors in % of the transistors' full scale at 1 V
        awk '
            function at(x,   i) {
                for (i = 2; i <= count; i++)
                    if (drop[i] >= x)
                        return current[i - 1] + (current[i] - current[i - 1]) * (x - drop[i - 1]) / (drop[i] - drop[i - 1])
                return "?"
            }
            NR == FNR { count++; drop[count] = $1; current[count] = $2; next }
            FNR == 1 { full = at(1.0) }
            {
                value = at($1)
                if (value == "?" || full == "?") { print FILENAME ": drop " $1 " V lies outside the transistor ramp" > "/dev/stderr"; exit 1 }
                print $1, 100 * ($2 - value) / full
            }' "$work/drop_transistor_${polarity}_$corner.txt" "$work/drop_model_${polarity}_$corner.txt" \
            > "$work/drop_error_${polarity}_$corner.txt"

        awk -F, -v corner="$corner" -v polarity="$polarity" '
            !/^#/ && $1 == corner && $2 == "efficiency" && $3 == polarity && $4 == 2.5 { print $5, $8 }' \
            "$sweeps" | sort -g > "$work/efficiency_code_${polarity}_$corner.txt"
        awk -F, -v corner="$corner" -v polarity="$polarity" '
            !/^#/ && $1 == corner && $2 == "efficiency" && $3 == polarity && $5 == 31 { print $4, $8 }' \
            "$sweeps" | sort -g > "$work/efficiency_supply_${polarity}_$corner.txt"
    done
done
for data in "$work"/drop_*.txt "$work"/efficiency_*.txt; do
    test -s "$data" || { echo "doc/plot.sh: $data is empty, $sweeps lacks its rows" >&2; exit 1; }
done

gnuplot <<EOF
set terminal pngcairo size 800,700 font "sans,9" noenhanced
set grid
corners = "$corners"
colour(i) = word("#1f77b4 #d62728 #2ca02c", i)
work = "$work"

set output "doc/drop.png"
set multiplot layout 2,2
set xlabel "driver drop (V)"
set xrange [0:1.25]
set ylabel "current (uA)"
set yrange [0:660]
set key bottom right
set title "sink full scale at code 31, model dashed"
plot for [i=1:3] sprintf("%s/drop_transistor_sink_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i), \
    for [i=1:3] sprintf("%s/drop_model_sink_%s.txt", work, word(corners, i)) using 1:2 with lines dashtype 2 lw 2 lc rgb colour(i) notitle
set title "source full scale at code 31, model dashed"
plot for [i=1:3] sprintf("%s/drop_transistor_source_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i), \
    for [i=1:3] sprintf("%s/drop_model_source_%s.txt", work, word(corners, i)) using 1:2 with lines dashtype 2 lw 2 lc rgb colour(i) notitle
set xrange [0.3:1.2]
set yrange [*:*]
set ylabel "model less transistors (% of full scale)"
set key top right
set title "sink model error"
plot for [i=1:3] sprintf("%s/drop_error_sink_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i)
set title "source model error"
plot for [i=1:3] sprintf("%s/drop_error_source_%s.txt", work, word(corners, i)) using 1:2 with lines lc rgb colour(i) title word(corners, i)
unset multiplot

set output "doc/efficiency.png"
set terminal pngcairo size 800,400 font "sans,9" noenhanced
set multiplot layout 1,2
set ylabel "efficiency (%)"
set yrange [0:50]
set title "model at 2.5 V (solid sink, dashed source)"
set xlabel "code"
set xrange [0:32]
set key left top Left reverse
plot for [i=1:3] sprintf("%s/efficiency_code_sink_%s.txt", work, word(corners, i)) using 1:2 with linespoints pt 7 ps 0.5 lc rgb colour(i) title word(corners, i), \
    for [i=1:3] sprintf("%s/efficiency_code_source_%s.txt", work, word(corners, i)) using 1:2 with linespoints pt 6 ps 0.5 dashtype 2 lc rgb colour(i) notitle, \
    40 with lines dashtype 3 lc rgb "black" title "40% at code 31 (stretch)"
set title "model at code 31 (solid sink, dashed source)"
set xlabel "supply (V)"
set xrange [2.4:4.7]
set key top right
plot for [i=1:3] sprintf("%s/efficiency_supply_sink_%s.txt", work, word(corners, i)) using 1:2 with linespoints pt 7 ps 0.5 lc rgb colour(i) title word(corners, i), \
    for [i=1:3] sprintf("%s/efficiency_supply_source_%s.txt", work, word(corners, i)) using 1:2 with linespoints pt 6 ps 0.5 dashtype 2 lc rgb colour(i) notitle
unset multiplot
EOF

for png in doc/linearity.png doc/channel.png doc/wakeup.png doc/drop.png doc/efficiency.png; do
    test -s "$png" || { echo "doc/plot.sh: $png not written" >&2; exit 1; }
    size=$(stat -c %s "$png")
    [ "$size" -le 153600 ] || { echo "doc/plot.sh: $png is $size bytes, over 150 kB" >&2; exit 1; }
done
ls -l doc/linearity.png doc/channel.png doc/wakeup.png doc/drop.png doc/efficiency.png
