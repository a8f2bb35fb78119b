set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set corners {tt ss_cold ff_hot}

# MODEL BENCH AT EACH CORNER
# Each run leaves the model's parameters and its compiled image in its folder.
set channels {}
foreach corner $corners {
    lappend channels [open "|sh -c {exec signoff sim signoff/duiker_beam.toml model --corner $corner --out build/records/$corner 2>&1}" r]
}
set summaries [dict create]
foreach corner $corners channel $channels {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "the model bench failed at $corner:\n$output\n$message"
    }
    if {![regexp -line "^model $corner: (.*)$" $output -> figures]} {
        fail "the model bench printed no figures at $corner:\n$output"
    }
    dict set summaries $corner $figures
}

# RECORDS FROM THE MODEL
set record_file [file join $root doc runs model_records.txt]
set record [open $record_file w]
puts $record "Model records, written by scripts/model_records.tcl (make model-records)"
puts $record "Design: work tree at [exec git rev-parse --short HEAD]"
puts $record "Each corner's parameters come from its own model bench run (signoff sim signoff/duiker_beam.toml model)."
puts $record "Linearity is end-point INL and DNL of each DAC through its output stage into the laser, in LSB."
puts $record "Acquisition holds CAL high from codes 0/0, 63/63, 0/63 and 63/0 until LOCKED rises, at most 400"
puts $record "comparator periods, at -40, 25 and 85 C with the slope new and aged by 10%. A pass line gives the"
puts $record "codes each pass committed, with LOCKED and AT_LIMIT, and the comparator periods since CAL rose. An"
puts $record "acquire line gives the end state, with the mean monitor error in % of 100 uA and the extinction"
puts $record "ratio less 10 dB."
foreach corner $corners {
    set folder [file join build records $corner spec model $corner]
    set image [file join $folder model.vvp]
    set parameters [file join $folder parameters.txt]
    if {![file exists $image] || ![file exists $parameters]} {
        fail "no model image or parameters in $folder"
    }
    puts $record "\n$corner: [dict get $summaries $corner]"
    foreach mode {linearity acquisition} {
        if {[catch {exec vvp -n $image +parameters=$parameters +mode=$mode 2>@1} output]} {
            fail "the model failed in $mode mode at $corner:\n$output"
        }
        if {![regexp -line {^model: done$} $output]} {
            fail "the model did not finish in $mode mode at $corner"
        }
        set starts [llength [regexp -all -inline -line {^acquire .*$} $output]]
        if {$mode eq "acquisition" && $starts != 24} {
            fail "the acquisition at $corner printed $starts starts, not 24"
        }
        foreach line [split $output \n] {
            if {[regexp {^(linearity|pass|acquire)} $line]} {
                puts $record $line
            }
        }
    }
    set channel [open [file join $folder model_sweep.txt] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(point|lock_)} $line]} {
            puts $record $line
        }
    }
    close $channel
}
close $record
puts "model_records: wrote $record_file"
