# Checks of benches/noise.tcl on noise spectra as ngspice writes them, from tests/cases/make_noise_cases.tcl

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
source benches/noise.tcl
scratch_folder noise_test

set pi [expr {acos(-1)}]

proc case_text {name} {
    return [text_of [file join $::here cases $name]]
}

# A run folder from the cases: each analysis from its own case, or "" to leave it out
proc noise_folder {name sample read single {gains noise_gains.txt}} {
    set folder [run_folder $name]
    foreach {file source} [list noise_sample.raw $sample noise_read.raw $read \
            noise_read_single.raw $single noise_gains.txt $gains] {
        if {$source ne ""} {
            write [file join $folder $file] [case_text $source]
        }
    }
    return $folder
}

proc known_folder {name} {
    return [noise_folder $name noise_known_sample.raw noise_known_read.raw noise_known_read_single.raw]
}

proc contributors {folder file} {
    set lines [split [string trim [text_of [file join $folder $file]]] \n]
    expect_equal "$file header" [regexp -all -inline {\S+} [lindex $lines 0]] {device read_nA sampled_nA combined_nA share_pct}
    return [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
}

proc expect_contributor {folder file rank device share} {
    set entry [lindex [contributors $folder $file] $rank]
    expect_equal "$file entry $rank" [lindex $entry 0] $device
    # shares are written to 0.1
    expect_near "$file share of $device" [lindex $entry 4] $share 0.06
}

# Power in A^2 of flat densities a and b (A^2/Hz) from f1 to f2 after a hold of T
proc flat_power {a b f1 f2 hold} {
    set cross [expr {$hold == 0 ? $f2 - $f1 : (sin(2 * $::pi * $f2 * $hold) - sin(2 * $::pi * $f1 * $hold)) / (2 * $::pi * $hold)}]
    return [expr {($a + $b) * ($f2 - $f1) - 2 * sqrt($a * $b) * $cross}]
}

# Total of the known case in nA: pA/sqrt(Hz) read and sampled for each device
proc known_na {pairs hold} {
    set power 0.0
    foreach {read sampled} $pairs {
        set power [expr {$power + [flat_power [expr {($read * 1e-12) ** 2}] [expr {($sampled * 1e-12) ** 2}] 25e3 100e3 $hold]}]
    }
    return [expr {sqrt($power) * 1e9}]
}

proc change_text {folder file from to} {
    set path [file join $folder $file]
    set text [text_of $path]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "no \"$from\" in $file"
    }
    write $path $changed
}

# Known answer: flat densities from 25 to 100 kHz, M1 4 and 4 pA/sqrt(Hz) read
# and sampled, the bias's mn1 3 and 6, its r1 2 and 2. Over 75 kHz each device
# gives (a + b) 75e3 A^2, and the cross term at 20 cycles (10 us) adds
# 2 sqrt(a b) / (2 pi 10 us) since the sine falls from 1 to 0: in 1e-24 A^2,
# M1 2400000 + 509296, mn1 3375000 + 572958, r1 600000 + 127324, which is
# 7584578 or 2.754 nA. A cross term of the other sign gives 2.273 nA, one
# counted twice 2.965 nA. Read alone is sqrt(29 x 75e3) or 1.4748 nA, sampled
# alone sqrt(56 x 75e3) or 2.0494 nA. out alone reads M1 at 5 and r1 at 1:
# 8098240 or 2.8457 nA.
case noise_known_answer {
    set folder [known_folder noise_known_answer]
    set result [figures $folder noise]
    expect_figure $result noise_na 2.7540 0.001
    expect_figure $result read_noise_na 1.4748 0.001
    expect_figure $result sampled_noise_na 2.0494 0.001
    expect_figure $result noise_hold4_na [known_na {4 4 3 6 2 2} 2e-6] 0.001
    expect_figure $result noise_hold63_na [known_na {4 4 3 6 2 2} 31.5e-6] 0.001
    expect_figure $result noise_na [known_na {4 4 3 6 2 2} 10e-6] 0.001
    expect_figure $result read_noise_single_na 1.6202 0.001
    expect_figure $result noise_single_na 2.8457 0.001
    expect_figure $result noise_single_na [known_na {5 4 3 6 1 2} 10e-6] 0.001
    # read at out: 1.4748 nA x 50 kOhm; sampled at g: 2.0494 nA / 40 uS
    expect_figure $result output_noise_uv 73.739 0.01
    expect_figure $result sampled_g_uv 51.235 0.01
    expect_figure $result top_share_pct 52.05 0.01
    expect_figure $result bias_share_pct 61.64 0.01
    expect_figure $result top_share_single_pct 48.75 0.01
    expect_figure $result bias_share_single_pct 54.17 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xbias.xmn1 52.05
    expect_contributor $folder noise_contributors.txt 1 xloops.xmem.xm1 38.36
    expect_contributor $folder noise_contributors.txt 2 xloops.xbias.xr1 9.59
    expect_equal "mn1 parts" [lrange [lindex [contributors $folder noise_contributors.txt] 0] 1 3] {0.822 1.643 1.987}
    expect_equal "contributor count" [llength [contributors $folder noise_contributors.txt]] 3
    expect_contributor $folder noise_contributors_single.txt 0 xloops.xbias.xmn1 48.75
    expect_contributor $folder noise_contributors_single.txt 1 xloops.xmem.xm1 45.83
}

# The sampled and read files swapped. Each gain must go with its own analysis:
# the spectra at g over 50 kOhm read half the sampled current, and those at
# out times 40 uS twice the read current.
case noise_swapped_analyses {
    set folder [noise_folder noise_swapped_analyses noise_known_read.raw noise_known_sample.raw noise_known_read_single.raw]
    set result [figures $folder noise]
    expect_figure $result read_noise_na [expr {2.0494 / 2}] 0.001
    expect_figure $result sampled_noise_na [expr {1.4748 * 2}] 0.001
}

# Devices in reverse order, each total after its parts
case noise_reversed_listing {
    set folder [noise_folder noise_reversed_listing noise_reversed_sample.raw noise_reversed_read.raw noise_reversed_read_single.raw]
    set result [figures $folder noise]
    expect_figure $result noise_na 2.7540 0.001
    expect_figure $result top_share_pct 52.05 0.01
    expect_figure $result bias_share_pct 61.64 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xbias.xmn1 52.05
    expect_contributor $folder noise_contributors.txt 2 xloops.xbias.xr1 9.59
}

# M1 at 8 and 8 above the bias: 11637183, 3947958 and 727324e-24 A^2
case noise_memory_first {
    set folder [noise_folder noise_memory_first noise_memory_first_sample.raw noise_memory_first_read.raw noise_known_read_single.raw]
    set result [figures $folder noise]
    expect_figure $result noise_na [known_na {8 8 3 6 2 2} 10e-6] 0.001
    expect_figure $result noise_na 4.0389 0.001
    expect_figure $result top_share_pct 71.34 0.01
    expect_figure $result bias_share_pct 28.66 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xmem.xm1 71.34
    expect_contributor $folder noise_contributors.txt 1 xloops.xbias.xmn1 24.20
}

# The op-amp's mi read alone at 3, the input's mbst sampled alone at 4, so
# neither has a cross term: 2909296 + 675000 + 1200000e-24 A^2, 2.1873 nA
case noise_one_side {
    set folder [noise_folder noise_one_side noise_one_side_sample.raw noise_one_side_read.raw noise_one_side_read_single.raw]
    set result [figures $folder noise]
    expect_figure $result noise_na 2.1873 0.001
    expect_figure $result read_noise_na 1.3693 0.001
    expect_figure $result sampled_noise_na 1.5492 0.001
    expect_figure $result noise_hold4_na [expr {sqrt([known_na {4 4} 2e-6] ** 2 + 1.875)}] 0.001
    expect_figure $result bias_share_pct 0 1e-9
    expect_contributor $folder noise_contributors.txt 1 xloops.xin.xmbst 25.08
    expect_contributor $folder noise_contributors.txt 2 xloops.xopamp.xmi 14.11
}

# Falling spectra on octaves from 1 to 8 kHz, as ngspice integrates them (a
# power law between points): read 16e-18/f^2 A^2/Hz gives 16e-18 (1/1k - 1/8k),
# 0.11832 nA, where the trapezoid on the octaves would give 0.1323 nA; sampled
# 16e-21/f gives 16e-21 ln 8, 0.18240 nA.
case noise_falling_spectra {
    set folder [noise_folder noise_falling_spectra noise_falling_sample.raw noise_falling_read.raw noise_falling_read_single.raw]
    set result [figures $folder noise]
    expect_figure $result read_noise_na 0.11832 0.0004
    expect_figure $result sampled_noise_na 0.18240 0.0004

    # the combined figure against Simpson's rule on 20000 steps
    foreach {name hold} {noise_hold4_na 2e-6 noise_na 10e-6 noise_hold63_na 31.5e-6} {
        set steps 20000
        set width [expr {7e3 / $steps}]
        set sum 0.0
        for {set step 0} {$step <= $steps} {incr step} {
            set f [expr {1e3 + $step * $width}]
            set read [expr {16e-18 / $f ** 2}]
            set sampled [expr {16e-21 / $f}]
            set value [expr {$read + $sampled - 2 * sqrt($read * $sampled) * cos(2 * $pi * $f * $hold)}]
            set weight [expr {$step == 0 || $step == $steps ? 1 : ($step % 2 ? 4 : 2)}]
            set sum [expr {$sum + $weight * $value}]
        }
        expect_figure $result $name [expr {sqrt($sum * $width / 3) * 1e9}] 0.0004
    }
}

# A hold of zero leaves (sqrt S_r - sqrt S_s)^2, and a long one S_r + S_s
case noise_hold_limits {
    set read [noise::read_spectra [file join $here cases noise_known_read.raw]]
    set sampled [noise::read_spectra [file join $here cases noise_known_sample.raw]]
    set holds {0.0 1e-9 1e-3}
    set powers [noise::device_powers $read $sampled 5e4 4e-5 $holds]
    # mn1 (3 - 6)^2, M1 and r1 nothing, over 75 kHz
    expect_near "mn1 at no hold" [expr {[dict get $powers xloops.xbias.xmn1 0.0] * 1e24}] [expr {9 * 75e3}] 1e-3
    expect_near "M1 at no hold" [expr {[dict get $powers xloops.xmem.xm1 0.0] * 1e24}] 0.0 1e-3
    expect_near "total at no hold" [expr {[noise::sum $powers 0.0] * 1e24}] [expr {9 * 75e3}] 1e-3
    expect_near "total at 1 ns" [expr {[noise::sum $powers 1e-9] / [noise::sum $powers 0.0]}] 1.0 0.01
    expect_near "total at 1 ms" [expr {[noise::sum $powers 1e-3] / ([noise::sum $powers read] + [noise::sum $powers sampled])}] 1.0 0.01

    # falling spectra: the difference of roots on the same sub-steps
    set read [noise::read_spectra [file join $here cases noise_falling_read.raw]]
    set sampled [noise::read_spectra [file join $here cases noise_falling_sample.raw]]
    set powers [noise::device_powers $read $sampled 5e4 4e-5 {0.0}]
    set steps 70000
    set sum 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {1e3 + $step * 0.1}]
        set value [expr {(sqrt(16e-18 / $f ** 2) - sqrt(16e-21 / $f)) ** 2}]
        set sum [expr {$sum + ($step == 0 || $step == $steps ? 0.5 : 1.0) * $value * 0.1}]
    }
    expect_near "falling at no hold" [expr {[noise::sum $powers 0.0] / $sum}] 1.0 0.003
}

# The weights are exact for a density straight between sub-points, here g = f
# on steps far wider than the cosine's period and on steps far narrower
case noise_cross_weights {
    foreach {grid hold} {{1e3 3e3 10e3} 31.5e-6 {1e3 1.01e3 1.02e3} 2e-6 {1.3e6 7.7123e8} 10e-6} {
        set omega [expr {2 * $pi * $hold}]
        set low [lindex $grid 0]
        set high [lindex $grid end]
        set exact [expr {($high * sin($omega * $high) - $low * sin($omega * $low)) / $omega
            + (cos($omega * $high) - cos($omega * $low)) / $omega ** 2}]
        set got [noise::dot [noise::weights $grid $hold] $grid]
        expect_near "integral of f cos(2 pi f $hold) over $grid" [expr {$got / abs($exact)}] [expr {$exact / abs($exact)}] 1e-6
    }
}

# Failures
case noise_missing_gains {
    set folder [noise_folder noise_missing_gains noise_known_sample.raw noise_known_read.raw noise_known_read_single.raw ""]
    expect_failure $folder {no gain listing \S*noise_gains.txt} noise
}

foreach {name file} {sample noise_sample.raw read noise_read.raw single noise_read_single.raw} {
    case noise_missing_$name {
        set folder [known_folder noise_missing_$name]
        file delete [file join $folder $file]
        expect_failure $folder "no noise spectrum file \\S*$file" noise
    }
}

case noise_gains_garbled {
    set folder [known_folder noise_gains_garbled]
    change_text $folder noise_gains.txt "gm1 = 4" "gm1 = x4"
    expect_failure $folder {"x4.0000000000e-05" is not a number} noise
}

case noise_gains_no_rt {
    set folder [known_folder noise_gains_no_rt]
    write [file join $folder noise_gains.txt] "gm1 = 4.0000000000e-05\n"
    expect_failure $folder {no rt in} noise
}

case noise_gains_stray_line {
    set folder [known_folder noise_gains_stray_line]
    write [file join $folder noise_gains.txt] "[case_text noise_gains.txt]rt 5e4\n"
    expect_failure $folder {unreadable line} noise
}

case noise_truncated {
    set folder [known_folder noise_truncated]
    set lines [split [case_text noise_known_read.raw] \n]
    write [file join $folder noise_read.raw] [join [lrange $lines 0 end-9] \n]\n
    expect_failure $folder {value lines, expected} noise
}

case noise_truncated_header {
    set folder [known_folder noise_truncated_header]
    set text [case_text noise_known_sample.raw]
    write [file join $folder noise_sample.raw] [string range $text 0 [string first "\t5\t" $text]]
    expect_failure $folder {no Values section} noise
}

case noise_garbled_value {
    set folder [known_folder noise_garbled_value]
    change_text $folder noise_read.raw "\t1.500000000000000e-07\n" "\thigh\n"
    expect_failure $folder {"high" is not a number} noise
}

case noise_nan_value {
    set folder [known_folder noise_nan_value]
    change_text $folder noise_sample.raw "\t7.071067811865474e-08\n" "\tnan\n"
    expect_failure $folder {"nan" is not a number} noise
}

case noise_garbled_variable {
    set folder [known_folder noise_garbled_variable]
    change_text $folder noise_read.raw "\t6\tonoise_n.xloops.xbias.xmn1.nsg13_hv_nmos\t" "\t6 onoise_n.xloops.xbias.xmn1.nsg13_hv_nmos\t"
    expect_failure $folder {unreadable variable line} noise
}

case noise_garbled_header {
    set folder [known_folder noise_garbled_header]
    change_text $folder noise_read.raw "No. Points: 4" "Points: 4"
    expect_failure $folder {unreadable header line} noise
}

case noise_variable_count {
    set folder [known_folder noise_variable_count]
    change_text $folder noise_read.raw "No. Variables: 14" "No. Variables: 13"
    expect_failure $folder {14 variables listed, the header gives 13} noise
}

case noise_point_out_of_order {
    set folder [known_folder noise_point_out_of_order]
    change_text $folder noise_read.raw "\n 2\t7.5" "\n 3\t7.5"
    expect_failure $folder {point 3 out of order} noise
}

case noise_shifted_grid {
    set folder [noise_folder noise_shifted_grid noise_shifted_sample.raw noise_known_read.raw noise_known_read_single.raw]
    expect_failure $folder {noise_read.raw is at 100000.0 Hz where \S*noise_sample.raw is at 110000.0 Hz} noise
}

case noise_short_grid {
    set folder [noise_folder noise_short_grid noise_short_sample.raw noise_known_read.raw noise_known_read_single.raw]
    expect_failure $folder {noise_read.raw has 4 frequencies, \S*noise_sample.raw 3} noise
}

case noise_falling_frequency {
    set folder [known_folder noise_falling_frequency]
    change_text $folder noise_read.raw "\n 2\t7.5" "\n 2\t1.5"
    expect_failure $folder {does not rise} noise
}

case noise_device_dropped {
    set folder [noise_folder noise_device_dropped noise_known_sample.raw noise_dropped_read.raw noise_known_read_single.raw]
    expect_failure $folder {devices add up to} noise
}

case noise_no_spectrum {
    set folder [known_folder noise_no_spectrum]
    change_text $folder noise_read.raw "\tonoise_spectrum\t" "\tonoise_n.xloops.xsum.x1.r1\t"
    expect_failure $folder {no onoise_spectrum} noise
}

# one element named twice under a path: neither is its total
case noise_no_single_total {
    set folder [known_folder noise_no_single_total]
    change_text $folder noise_read.raw "\tonoise_n.xloops.xbias.xr1.nr1_body thermal noise\t" "\tonoise_n.xloops.xbias.xr1.nr1\t"
    expect_failure $folder {no single total among the 3 spectra of xloops.xbias.xr1} noise
}

# Two elements straight under one path, as an extraction puts resistors into a
# block, are two devices: the known answer with mn1 and r1 moved up to the
# bias's own path, where mn1 gives 52.05% and r1 9.59% of 7584578e-24 A^2
case noise_elements_in_block {
    set folder [known_folder noise_elements_in_block]
    foreach file {noise_sample.raw noise_read.raw noise_read_single.raw} {
        change_text $folder $file ".xloops.xbias.xmn1.nsg13_hv_nmos" ".xloops.xbias.nsg13_hv_nmos"
        change_text $folder $file ".xloops.xbias.xr1.nr1" ".xloops.xbias.nr1"
    }
    set result [figures $folder noise]
    expect_figure $result noise_na 2.754 0.001
    expect_contributor $folder noise_contributors.txt 0 xloops.xbias.nsg13_hv_nmos 52.05
    expect_contributor $folder noise_contributors.txt 2 xloops.xbias.nr1 9.59
}

case noise_unreadable_device {
    set folder [known_folder noise_unreadable_device]
    change_text $folder noise_read.raw "\tonoise_n.xloops.xbias.xr1.nr1\t" "\tonoise_rstray\t"
    expect_failure $folder {cannot read a device from "onoise_rstray"} noise
}

# A failed analysis leaves the previous plot current: the deck then writes
# the integrated plot, or the spectra of the analysis before
case noise_integrated_plot {
    set folder [noise_folder noise_integrated_plot noise_known_sample.raw noise_integrated_read.raw noise_known_read_single.raw]
    expect_failure $folder {plot "Integrated Noise".*did not run} noise
}

case noise_single_repeats {
    set folder [noise_folder noise_single_repeats noise_known_sample.raw noise_known_read.raw noise_known_read.raw]
    expect_failure $folder {noise_read_single.raw repeats \S*noise_read.raw} noise
}

case noise_read_repeats {
    set folder [noise_folder noise_read_repeats noise_known_sample.raw noise_known_sample.raw noise_known_read_single.raw]
    expect_failure $folder {noise_read.raw repeats \S*noise_sample.raw} noise
}

finish
