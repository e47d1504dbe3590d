# Checks of benches/noise.tcl on listings as ngspice's print all writes them

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source [file join $here harness.tcl]
source [file join $here post_harness.tcl]
scratch_folder noise_test

set differential [text_of [file join $here cases noise_differential_all.txt]]
set single [text_of [file join $here cases noise_single_all.txt]]

proc noise_folder {name differential_text single_text} {
    set folder [run_folder $name]
    if {$differential_text ne ""} {
        write [file join $folder noise_all.txt] $differential_text
    }
    if {$single_text ne ""} {
        write [file join $folder noise_single_all.txt] $single_text
    }
    return $folder
}

proc contributors {folder file} {
    set lines [split [string trim [text_of [file join $folder $file]]] \n]
    expect_equal "$file header" [regexp -all -inline {\S+} [lindex $lines 0]] {device uV_rms share_pct}
    return [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
}

proc expect_contributor {folder file rank device share} {
    set entry [lindex [contributors $folder $file] $rank]
    expect_equal "$file entry $rank" [lindex $entry 0] $device
    expect_near "$file share of $device" [lindex $entry 2] $share 0.05
}

# Differential: input device 0.7 mV (49%), bias core 0.6 mV (36%), a device
# under the op-amp's own xbias 0.3 mV (9%), bias filter resistor 0.2 mV (4%),
# xin's xmbias and Rf 0.1 mV each, of 1 mV. Only xloops.xbias counts as bias.
case noise_known_listing {
    set folder [noise_folder noise_known_listing $differential $single]
    set result [figures $folder noise]
    expect_figure $result output_noise_uv 1000.0 0.01
    expect_figure $result top_share_pct 49.0 0.01
    expect_figure $result bias_share_pct 40.0 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xin.xmdn 49.0
    expect_contributor $folder noise_contributors.txt 1 xloops.xbias.xmn1 36.0
    expect_contributor $folder noise_contributors.txt 2 xloops.xopamp.xbias.xmt 9.0
    expect_contributor $folder noise_contributors.txt 3 xloops.xbias.xrfn 4.0
    expect_equal "differential contributors" [llength [contributors $folder noise_contributors.txt]] 7
}

# Out alone: vref's sink 0.84 mV (49%), input device 0.6 mV (25%), bias core
# 0.48 mV (16%), the op-amp's xbias device 0.36 mV (9%), Rf 0.12 mV, of 1.2 mV
case noise_known_single {
    set folder [noise_folder noise_known_single $differential $single]
    set result [figures $folder noise]
    expect_figure $result output_noise_single_uv 1200.0 0.01
    expect_figure $result top_share_single_pct 49.0 0.01
    expect_figure $result bias_share_single_pct 65.0 0.01
    expect_contributor $folder noise_contributors_single.txt 0 xloops.xbias.xmo6 49.0
    expect_contributor $folder noise_contributors_single.txt 1 xloops.xin.xmdn 25.0
    expect_contributor $folder noise_contributors_single.txt 2 xloops.xbias.xmn1 16.0
}

# The bias core above the input device
case noise_bias_first {
    set swapped [string map {6.0000000000e-04 7.0000000000e-04 7.0000000000e-04 6.0000000000e-04} $differential]
    set folder [noise_folder noise_bias_first $swapped $single]
    set result [figures $folder noise]
    expect_figure $result top_share_pct 49.0 0.01
    expect_figure $result bias_share_pct 53.0 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xbias.xmn1 49.0
    expect_contributor $folder noise_contributors.txt 1 xloops.xin.xmdn 36.0
}

# Lines in reverse, every total after its parts
case noise_listing_reversed {
    set reversed [join [lreverse [split [string trim $differential] \n]] \n]
    set folder [noise_folder noise_listing_reversed $reversed\n $single]
    set result [figures $folder noise]
    expect_figure $result output_noise_uv 1000.0 0.01
    expect_figure $result bias_share_pct 40.0 0.01
    expect_contributor $folder noise_contributors.txt 0 xloops.xin.xmdn 49.0
}

# Failures
case noise_missing_listings {
    expect_failure [noise_folder noise_missing_listings "" ""] {no integrated noise listing} noise
}

case noise_missing_single {
    expect_failure [noise_folder noise_missing_single $differential ""] {no integrated noise listing \S*noise_single_all.txt} noise
}

case noise_empty_listing {
    expect_failure [noise_folder noise_empty_listing "\n" $single] {no onoise_total} noise
}

case noise_no_total {
    set text [regsub -line {^onoise_total = .*$} $differential ""]
    expect_failure [noise_folder noise_no_total $text $single] {no onoise_total in \S*noise_all.txt} noise
}

case noise_single_no_total {
    set text [regsub -line {^onoise_total = .*$} $single ""]
    expect_failure [noise_folder noise_single_no_total $differential $text] {no onoise_total in \S*noise_single_all.txt} noise
}

case noise_garbled_value {
    set text [string map {7.0000000000e-04 high} $differential]
    expect_failure [noise_folder noise_garbled_value $text $single] {"high" is not a number} noise
}

case noise_garbled_line {
    set text [string map {"xmdn.nsg13_hv_nmos = 7" "xmdn.nsg13_hv_nmos 7"} $differential]
    expect_failure [noise_folder noise_garbled_line $text $single] {unreadable line} noise
}

case noise_truncated {
    set text [join [lrange [split $differential \n] 0 end-10] \n]
    expect_failure [noise_folder noise_truncated $text $single] {devices add up to} noise
}

case noise_no_devices {
    set text "onoise_total = 1.0000000000e-03\n"
    expect_failure [noise_folder noise_no_devices $text $single] {no device contributions} noise
}

# A failed second analysis lists the first one again
case noise_single_repeats {
    expect_failure [noise_folder noise_single_repeats $differential $differential] {did not run} noise
}

finish
