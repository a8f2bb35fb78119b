set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib offset.tcl]
source [file join $root benches lib model.tcl]

set folder $env(SIGNOFF_DIR)
set header [offset::read_file $env(SIGNOFF_HEADER)]
set cells [offset::read_file $env(SIGNOFF_NETLIST)]
set top [offset::read_file [file join $root circuit duiker_beam.spice]]
set vcsel [offset::read_file [file join $root benches vcsel.spice]]
set code_bits [offset::read_file [file join $root benches lib code_bits.spice]]
set temperature $env(SIGNOFF_TEMP)

foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "model: $tool is not on PATH"
    }
}

# DAC TABLES THROUGH THE OUTPUT STAGES
set deck [string map [list @FOLDER@ $folder] [offset::read_file [file join $root benches model_dac.spice]]]
offset::run_ngspice $folder dac_tables [offset::compose "model parameters, DAC tables" $header $cells $top $vcsel $code_bits $deck]
set bias [model::table [file join $folder bias_table.dat] bias_ma]
set modulation [model::table [file join $folder mod_table.dat] mod_ma]

# MONITOR REFERENCE AND TIA
set dc [offset::run_ngspice $folder chain [offset::compose "model parameters, mon_ref and tia" $header $cells \
    [offset::read_file [file join $root benches offset_dc.spice]]]]
set tout_zero [offset::figure $dc tout_zero_v]

# TIA CLIPS
set clips [offset::run_ngspice $folder tia_clips [offset::compose "model parameters, tia clips" $header $cells \
    [offset::read_file [file join $root benches model_tia.spice]]]]

# INTEGRATOR
set run [offset::run_ngspice $folder integrator [offset::compose "model parameters, integrator" $header $cells \
    [offset::read_file [file join $root benches model_integrator.spice]]]]
set integrator [model::integrator [offset::figure $run small_input] [offset::figure $run small_v] \
    [offset::figure $run next_v] [offset::figure $run below_v] [offset::figure $run above_v]]

set chain [dict create \
    reference_low_ua [offset::figure $dc sink_low_ua] \
    reference_high_ua [offset::figure $dc sink_high_ua] \
    transimpedance_kohm [expr {[offset::transresistance $dc] / 1e3}] \
    tia_offset_mv [expr {1e3 * $tout_zero}] \
    tout_high_mv [offset::figure $clips tout_high_mv] \
    tout_low_mv [offset::figure $clips tout_low_mv] \
    {*}$integrator]
set parameters [file join $folder parameters.txt]
model::write_parameters $parameters $bias $modulation $chain
dict for {name value} $chain {
    puts [format "chain %s %.4f" $name $value]
}

# MODEL
set image [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl sequencer.sv] \
        [file join $root model duiker_beam_model.sv] [file join $root benches model_sweep.sv] 2>@1} message]} {
    error "model: iverilog failed\n$message"
}
if {[catch {exec vvp -n $image +parameters=$parameters +temperature=$temperature 2>@1} sweep]} {
    error "model: the model run failed\n$sweep"
}
set channel [open [file join $folder model_sweep.txt] w]
puts $channel $sweep
close $channel
if {![regexp -line {^model: done$} $sweep]} {
    error "model: the model run did not reach its end"
}
foreach line [regexp -all -inline -line {^point .*$} $sweep] {
    puts $line
}
foreach line [model::lines $sweep acquire 24] {
    puts $line
}

# AGREEMENT
# The whole circuit at each distinct code pair that the model locked to, from 8 LSB below and above.
set agreements {}
set simulated {}
foreach side {minus plus} {
    set codes [list [offset::figure $sweep lock_${side}_bias] [offset::figure $sweep lock_${side}_mod]]
    set model_ua [offset::figure $sweep lock_${side}_monitor_ua]
    puts "lock from 8 LSB $side: codes [join $codes /], model [format %.3f $model_ua] uA"
    if {$codes in $simulated} continue
    lappend simulated $codes
    set deck [string map [list @BIAS@ [lindex $codes 0] @MOD@ [lindex $codes 1]] \
        [offset::read_file [file join $root benches model_agreement.spice]]]
    set run [offset::run_ngspice $folder agreement_$side \
        [offset::compose "model agreement, codes [join $codes /]" $header $cells $top $vcsel $code_bits $deck]]
    set transistor_ua [offset::figure $run monitor_ua]
    lappend agreements [model::agreement_pct $model_ua $transistor_ua]
    puts "transistors at [join $codes /]: [format %.3f $transistor_ua] uA"
}

puts [format "power_dev_db = %.4f" [offset::figure $sweep power_dev_db]]
puts [format "er_dev_db = %.4f" [offset::figure $sweep er_dev_db]]
puts [format "agreement_pct = %.4f" [model::worst $agreements]]
puts [format "acquire_periods = %.2f" [offset::figure $sweep acquire_periods]]
puts [format "acquire_monitor_pct = %.3f" [offset::figure $sweep acquire_monitor_pct]]
puts [format "acquire_er_db = %.4f" [offset::figure $sweep acquire_er_db]]
