source [file join [file dirname [info script]] lib offset.tcl]

set folder $env(SIGNOFF_DIR)
set header [offset::read_file $env(SIGNOFF_HEADER)]
set cells [offset::read_file $env(SIGNOFF_NETLIST)]
set root [file normalize [file join [file dirname [info script]] ..]]
set vcsel [offset::read_file [file join $root benches vcsel.spice]]
set vdd $env(SIGNOFF_VDD)

# DETECTION CHAIN FLIP POINTS
# The static error is the flip point of the detection chain plus the bias code quantization
# left by the nearer-code rule, both at this sample's mismatch.
# Average-power mode: the mean at which the decision flips, at a ratio of 10. Extinction-ratio
# mode: the ratio at which it flips, with the mean held at the first flip point.
# Every decision is one transient in a single ngspice pipe, which also reads the integrator's
# differential output at the strobe as the search estimate. The ratio search starts from the
# comparator threshold that the mean search found.
set pipe [offset::open_pipe $folder chain [offset::compose "offset chain" $header $cells \
    [offset::read_file [file join $root benches offset_chain.spice]]]]
set estimates {}
proc chain_decision {mean_ua ratio ermode} {
    global pipe vdd estimates
    lassign [offset::levels $mean_ua $ratio] high low
    set output [offset::ask $pipe [join [list \
        "alter vlevelhigh dc=[format %.6g [expr {$high * 1e-6}]]" \
        "alter vlevellow dc=[format %.6g [expr {$low * 1e-6}]]" \
        "alter vermode dc=[expr {$ermode ? $vdd : 0}]" \
        "tran 0.5n 205n" \
        "meas tran cmp_v FIND v(cmp) AT=200n" \
        "meas tran intp_v FIND v(intp) AT=180n" \
        "meas tran intn_v FIND v(intn) AT=180n" \
        "destroy all"] \n]]
    set reading [offset::reading $output $vdd]
    lappend estimates $reading
    return $reading
}
proc decide_mean {mean_ua} {chain_decision $mean_ua 10.0 0}
set flip [offset::search decide_mean 80.0 120.0 10]
proc decide_ratio {ratio} {chain_decision $::flip $ratio 1}
set ratio_flip [offset::search decide_ratio 6.0 16.0 9 10.0 [offset::threshold $estimates]]
offset::close_pipe $pipe

# BLOCK CONTRIBUTORS
set dc [offset::run_ngspice $folder contributors [offset::compose "offset contributors" $header $cells \
    [offset::read_file [file join $root benches offset_dc.spice]]]]
set mon_ref_ua [expr {0.5 * ([offset::figure $dc sink_low_ua] + [offset::figure $dc sink_high_ua])}]

# The TIA offset as the input current that would bring its output back to VCM.
set tout_zero [offset::figure $dc tout_zero_v]
set transresistance [offset::transresistance $dc]
set tia_ua [expr {1e6 * $tout_zero / $transresistance}]

# BIAS CODE QUANTIZATION
set sweep {}
for {set code 0} {$code < 64} {incr code} {
    for {set bit 0} {$bit < 6} {incr bit} {
        append sweep "alter vb$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]\n"
    }
    append sweep "op\nlet bias_ma_$code = -1e3*i(vout)\nprint bias_ma_$code\n"
}
set codes [offset::run_ngspice $folder codes [offset::compose "offset codes" $header $cells \
    [string map [list @CODES@ $sweep] [offset::read_file [file join $root benches offset_codes.spice]]] $vcsel]]
set currents {}
for {set code 0} {$code < 64} {incr code} {
    lappend currents [offset::figure $codes bias_ma_$code]
}
set temperature $env(SIGNOFF_TEMP)
set target [offset::lock_bias_ma $temperature]
set residual [offset::nearer_code_residual $currents $target]

# Monitor current per mA of bias is 0.025 A/W times the slope, against 100 uA.
set percent_per_ma [expr {100.0 * 0.025 * [offset::slope $temperature] * 1e-3 / 100e-6}]
set quant_pct [expr {$residual * $percent_per_ma}]
set flip_pct [expr {$flip - 100.0}]

puts [format "flip_pct = %.4f" $flip_pct]
puts [format "mon_ref_pct = %.4f" [expr {$mon_ref_ua - 100.0}]]
puts [format "tia_pct = %.4f" $tia_ua]
puts [format "rest_pct = %.4f" [expr {$flip_pct - ($mon_ref_ua - 100.0) - $tia_ua}]]
puts [format "quant_pct = %.4f" $quant_pct]
puts [format "static_error_pct = %.4f" [expr {$flip_pct + $quant_pct}]]
puts [format "er_offset_db = %.4f" [expr {10.0 * log10($ratio_flip) - 10.0}]]
