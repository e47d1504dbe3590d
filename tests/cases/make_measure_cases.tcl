# Generates the measure_*.dat load cases in this folder for tests/measure_test.tcl

set here [file dirname [file normalize [info script]]]

set cases {
    empty           {}
    header_only     " time            v(out)         \n"
    no_names        "\n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  1.00000000e+00 \n"
    numbers_header  " 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  1.00000000e+00 \n"
    short_row       " time            v(out)          i(vvdd)        \n 0.00000000e+00  1.00000000e+00  2.00000000e-06 \n 1.00000000e-09  1.00000000e+00 \n 2.00000000e-09  1.00000000e+00  2.00000000e-06 \n"
    word            " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  high \n"
    nan             " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  nan \n"
    inf             " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09 -inf \n"
    decreasing      " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n 2.00000000e-09  1.00000000e+00 \n 1.00000000e-09  1.00000000e+00 \n"
    one_row         " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n"
    complex         " frequency       v(out)          v(out)         \n 1.00000000e+03  9.99960523e-01 -6.28293727e-03 \n 1.58489319e+03  9.99900845e-01 -9.95719021e-03 \n"
    repeated_time   " time            v(out)         \n 0.00000000e+00  0.00000000e+00 \n 1.00000000e-06  0.00000000e+00 \n 1.00000000e-06  1.00000000e+00 \n 2.00000000e-06  1.00000000e+00 \n"
}

foreach {name text} $cases {
    set channel [open [file join $here measure_$name.dat] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}
