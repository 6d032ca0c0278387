# Comparator threshold search

namespace eval threshold {
    # Input range of +-80 mV in 4096 cells of 39 uV
    variable span 0.16
    variable cells 4096
    # One decision a run, read 8.5 ns after the clock edge at 1 ns and just before the
    # clock falls. At ss, 1.14 V, 85 C with the full trim code the latch took up to 7 ns
    # to leave its start state for inputs within 8 mV of the threshold, so a read 3.5 ns
    # after the edge took unresolved decisions for final ones.
    variable window {tran 50p 10n 0 200p}
    variable read_at 9.5n
}

# Return ngspice control lines that find one input threshold
#
# The decisions are monotonic in the input, so the threshold lies in the one cell of the
# grid where they change, and a bisection over the whole range finds that cell in 12
# decisions. This search finds the same cell in fewer. It tests the grid point nearest
# the guess (an ngspice expression in volts), then steps away by stride cells, doubling
# the step, until the decision changes, and bisects the bracket. A threshold beyond the
# range gives the outermost cell, as the bisection would. comp = 1 means that the input
# is above the threshold. The lines leave the threshold in mV in the vector
# threshold_NAME, print it, and print the count of decisions.
proc threshold::search {name guess stride vcm half} {
    variable span
    variable cells
    variable window
    variable read_at
    set top [expr {$cells - 1}]
    return [list \
        "let cell = $span / $cells" \
        "let n_test = floor(($guess + [expr {$span / 2}]) / cell + 0.5)" \
        "if n_test < 1" "let n_test = 1" "end" \
        "if n_test > $top" "let n_test = $top" "end" \
        "let n_low = -1" "let n_high = -1" "let stride = $stride" "let decisions = 0" \
        "let searching = 1" \
        "while searching > 0" \
        "let middle = n_test * cell - [expr {$span / 2}]" \
        "let plus = $vcm + middle / 2" "let minus = $vcm - middle / 2" \
        "alter Vinp dc = \$&plus" "alter Vinn dc = \$&minus" \
        $window \
        "meas tran decision find v(comp) at=$read_at" \
        "set decided = \"\$&decision\"" \
        "set run_plot = \$curplot" "setplot const" "destroy \$run_plot" \
        "let decisions = decisions + 1" \
        "if \$decided > $half" "let n_high = n_test" "else" "let n_low = n_test" "end" \
        "* step up until a decision of 1, or down until one of 0, then bisect" \
        "if n_high < 0" \
        "if n_low >= $top" \
        "let n_high = $cells" "let searching = 0" \
        "else" \
        "let n_test = n_low + stride" "let stride = 2 * stride" \
        "if n_test > $top" "let n_test = $top" "end" \
        "end" \
        "else" \
        "if n_low < 0" \
        "if n_high <= 1" \
        "let n_low = 0" "let searching = 0" \
        "else" \
        "let n_test = n_high - stride" "let stride = 2 * stride" \
        "if n_test < 1" "let n_test = 1" "end" \
        "end" \
        "else" \
        "if n_high - n_low > 1" \
        "let n_test = floor((n_low + n_high) / 2)" \
        "else" \
        "let searching = 0" \
        "end" \
        "end" \
        "end" \
        "end" \
        "let threshold_$name = ((n_low + 0.5) * cell - [expr {$span / 2}]) * 1000" \
        "echo \"threshold_$name = \$&threshold_$name\"" \
        "echo \"decisions_$name = \$&decisions\""]
}
