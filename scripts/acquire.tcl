set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches lib acquire.tcl]
source [file join $root benches lib offset.tcl]

proc fail {message} {
    puts stderr "acquire: $message"
    exit 1
}

set corner tt
set temperature 25
set periods 192
set starts {{0 0} {63 63}}
set out [file join $root build acquire]
file delete -force $out

# RUNS
# Both transistor runs and the model bench, which leaves the model's image and parameters, run
# side by side on one core each. mod_direction is named, or signoff sim would also run the
# condition of the mixed-start rows.
proc start_run {command} {
    return [open "|sh -c {exec $command 2>&1}" r]
}
set channels [dict create]
foreach start $starts {
    lassign $start bias mod
    dict set channels $bias/$mod [start_run "signoff sim signoff/duiker_beam.toml system --corner $corner -j 1\
        --at code_offset=0 --at mod_direction=1 --at bias_fixed=$bias --at mod_fixed=$mod --at cal_periods=$periods\
        --out [file join $out transistors_${bias}_$mod]"]
}
dict set channels model [start_run "signoff sim signoff/duiker_beam.toml model --corner $corner -j 1\
    --out [file join $out model]"]
set outputs [dict create]
dict for {name channel} $channels {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "the $name run failed:\n$output\n$message"
    }
    dict set outputs $name $output
}

# TRANSISTORS
proc transistor_passes {folder} {
    set records [glob -nocomplain [file join $folder spec system * system.dat]]
    if {[llength $records] != 1} {
        fail "expected one system record under $folder, found [llength $records]"
    }
    set record [lindex $records 0]
    set data [waves::read $record]
    set t [waves::column $data time]
    set clock [waves::column $data v(clk)]
    set calibrate [waves::column $data v(cal)]
    set threshold [expr {0.5 * [waves::max_in $t $clock [lindex $t 0] [lindex $t end]]}]
    lassign [measure::cal_window $t $calibrate $clock $threshold] cal_on cal_off rises
    set bias_bits [lmap k {0 1 2 3 4 5} {waves::column $data v(bc$k)}]
    set mod_bits [lmap k {0 1 2 3 4 5} {waves::column $data v(mc$k)}]
    set post [file join [file dirname $record] post.log]
    if {[catch {open $post r} channel]} {
        fail "no post-processing output beside $record"
    }
    set figures [read $channel]
    close $channel
    set passes [acquire::passes $t $bias_bits $mod_bits [waves::column $data v(locked)] \
        [waves::column $data v(at_limit)] $rises $threshold 40e-9 $cal_on]
    return [list $passes $figures [llength $rises]]
}

# MODEL
set model_folder [file join $out model spec model $corner]
set image [file join $model_folder model.vvp]
set parameters [file join $model_folder parameters.txt]
if {![file exists $image] || ![file exists $parameters]} {
    fail "no model image or parameters in $model_folder"
}

# RECORD
set record_file [file join $root doc runs acquire.txt]
set record [open $record_file w]
puts $record "Acquisition from the code ends, written by scripts/acquire.tcl (make acquire)"
puts $record "Design: work tree at [exec git rev-parse --short HEAD]"
puts $record "Whole circuit at $corner (signoff sim signoff/duiker_beam.toml system, CAL held for $periods comparator periods,"
puts $record "then a 100 MHz burst), and the model with the parameters of its own model bench run at $corner."
puts $record "A pass is listed with the codes it committed, up to the first that locked."
foreach start $starts {
    lassign $start bias mod
    puts $record "\nStart $bias/$mod, $temperature C"
    if {[catch {transistor_passes [file join $out transistors_${bias}_$mod]} result]} {
        puts $record "transistors: no result ($result)"
    } else {
        lassign $result passes figures window
        foreach pass $passes {
            puts $record [acquire::line transistors $pass]
        }
        if {[catch {
            puts $record [format "transistors  after the window (%d periods): codes %d/%d, LOCKED %d, AT_LIMIT %d, burst %+.2f %% of 4 mW, ER %+.2f dB from 10 dB" \
                $window [offset::figure $figures final_bias_code] [offset::figure $figures final_mod_code] \
                [offset::figure $figures locked] [offset::figure $figures at_limit] \
                [offset::figure $figures burst_power_error_pct] [offset::figure $figures burst_er_error_db]]
        } message]} {
            puts $record "transistors  after the window: $message"
        }
    }
    if {[catch {exec vvp -n $image +parameters=$parameters +mode=start +temperature=$temperature \
            +bias=$bias +mod=$mod +periods=$periods 2>@1} output]} {
        puts $record "model: the run failed: [lindex [split $output \n] end]"
        continue
    }
    set model_passes 0
    foreach line [split $output \n] {
        if {[regexp {^pass .* pass (\d+) periods\s+(\S+) bias\s+(\d+) mod\s+(\d+) locked (\d) at_limit (\d)$} \
                $line -> pass pass_periods pass_bias pass_mod locked at_limit]} {
            puts $record [acquire::line model [dict create pass $pass periods $pass_periods bias $pass_bias \
                mod $pass_mod locked $locked at_limit $at_limit]]
            incr model_passes
        } elseif {[regexp {^after .* periods (\d+) bias\s+(\d+) mod\s+(\d+) locked (\d) at_limit (\d) monitor_pct\s+(\S+) er_db\s+(\S+)$} \
                $line -> window final_bias final_mod locked at_limit monitor er]} {
            puts $record [format "model        after the window (%d periods): codes %d/%d, LOCKED %d, AT_LIMIT %d, mean monitor %+.2f %% of 100 uA, ER %+.2f dB from 10 dB" \
                $window $final_bias $final_mod $locked $at_limit $monitor $er]
        }
    }
    if {!$model_passes} {
        puts $record "model: no pass committed"
    }
}
close $record
puts "acquire: wrote $record_file"
