source [file join [file dirname [info script]] .. lib measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# cells that the corner's header and netlist bring; tdc and intvtc are included by path
set leaf_cells {bias input_mux clock_gen vtc_core arbiter delay_stage sampler comparator ramp_core}

set sine_cycles 103
set sine_record 1024
set sine_discard 2

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A bench deck as it stands in benches/, with its cell includes replaced by the header and
# netlist, and for each {anchor lines} of $additions the lines put in after the anchor, which
# must be there exactly once.
proc prepare {name {additions {}}} {
    global root folder leaf_cells env
    set lines {}
    set included 0
    foreach line [split [read_text [file join $root benches $name.sp]] \n] {
        if {[regexp {^\.include\s+cells/(\w+)\.spice\s*$} $line -> cell]} {
            if {!$included} {
                lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"
                set included 1
            }
            if {$cell ni $leaf_cells} {
                lappend lines ".include [file join $root cells $cell.spice]"
            }
            continue
        }
        lappend lines $line
    }
    if {!$included} {
        error "$name.sp: no include of a cell"
    }
    set text [join $lines \n]
    foreach {anchor addition} $additions {
        set at [string first $anchor $text]
        if {$at < 0 || [string first $anchor $text [expr {$at + 1}]] >= 0} {
            error "$name.sp: the line '$anchor' is not there exactly once"
        }
        set at [expr {$at + [string length $anchor]}]
        set text [string range $text 0 [expr {$at - 1}]]\n$addition[string range $text $at end]
    }
    write_text [file join $folder $name.sp] $text
}

proc start {name} {
    global folder
    return [open |[list ngspice -b [file join $folder $name.sp] >& [file join $folder $name.log]] w]
}

# Waits for a run and returns its figures as a dict; a failed run or an error in its log fails.
proc finish {name channel} {
    global folder
    set log [file join $folder $name.log]
    if {[catch {close $channel} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|failed|no such vector} $line]} {
            error "$name: $line (see $log)"
        }
        if {[regexp {^(\w+) = (\S+(?: \S+)*)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc run {name} {
    return [finish $name [start $name]]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    return [measure::number [dict get $figures $name] $name]
}

cd $folder

# the whole channel, beside the block runs
prepare chain
set chain_run [start chain]

# core transfer, with each comparator's delay and core P's crossing from its clock edge added
# at -150, 0 and +150 mV, where the comparator deck measures them
prepare vtc {
    {.save v(vdd) v(firep) v(firen)}
    {.save v(inp) v(inn) v(xcore.rampp) v(xcore.rampn)}
    {echo "gain_estimate_ps_per_mv = $&gain"}
    {let conversion = 1
while conversion <= 13
  let edge = 1n + 10n*conversion
  meas tran cross_p when v(xcore.rampp)=v(inp) rise=1 td=$&edge
  meas tran cross_n when v(xcore.rampn)=v(inn) rise=1 td=$&edge
  meas tran fire_p when v(firep)=$&half rise=1 td=$&edge
  meas tran fire_n when v(firen)=$&half rise=1 td=$&edge
  let delay_p = (fire_p - cross_p)*1e9
  let delay_n = (fire_n - cross_n)*1e9
  let crossing_p = (cross_p - edge)*1e9
  echo "delay_ns_$&conversion = $&delay_p $&delay_n"
  echo "crossing_ns_$&conversion = $&crossing_p"
  let conversion = conversion + 6
end}
}
set vtc [run vtc]
set vtc_rows [measure::read_table vtc.dat 2]
if {[llength $vtc_rows] != 13} {
    error "vtc.dat: [llength $vtc_rows] inputs, 13 expected"
}
lassign [measure::polynomial_fit [measure::column $vtc_rows 0] [measure::column $vtc_rows 1] 3] \
    vtc_offset_ps gain_ps_per_mv vtc_bow vtc_cubic

foreach conversion {1 7 13} level {-75 0 75} {
    set delays [dict get $vtc delay_ns_$conversion]
    if {[llength $delays] != 2} {
        error "vtc: delay_ns_$conversion is '$delays'"
    }
    lassign [lmap value $delays {expr {1000.0 * [measure::number $value delay]}}] \
        delay_p($level) delay_n([expr {-$level}])
}
set cross_ps [expr {1000.0 * [figure $vtc crossing_ns_7]}]

# delay against each comparator's own input level, in mV from vref
set delay_ps $delay_p(0)
set delay_slope_p [expr {($delay_p(75) - $delay_p(-75)) / 150.0}]
set delay_slope_n [expr {($delay_n(75) - $delay_n(-75)) / 150.0}]
set delay_curve_p [expr {($delay_p(75) + $delay_p(-75) - 2.0 * $delay_p(0)) / (2.0 * 75.0 ** 2)}]
set delay_curve_n [expr {($delay_n(75) + $delay_n(-75) - 2.0 * $delay_n(0)) / (2.0 * 75.0 ** 2)}]

# The ramp's own share of the transfer is what the comparators' delays leave. Its even bend
# cannot come from two matched ramps, so it is split between them with opposite signs.
set ramp_ps_per_mv [expr {$gain_ps_per_mv - ($delay_slope_p + $delay_slope_n) / 2.0}]
set ramp_bow [expr {$vtc_bow - ($delay_curve_p - $delay_curve_n) / 4.0}]
set bow_p [expr {2.0 * $ramp_bow}]
set bow_n [expr {-2.0 * $ramp_bow}]
set cubic [expr {4.0 * $vtc_cubic}]

# trim weights at zero input: code 0, each bit alone, then code 0 twice in short mode
prepare trim_bits
run trim_bits
set trim_rows [measure::column [measure::read_table trim_bits.dat 2] 1]
if {[llength $trim_rows] != 8} {
    error "trim_bits.dat: [llength $trim_rows] conversions, 8 expected"
}
lassign $trim_rows dt_code0 dt_bit0 dt_bit1 dt_bit2 dt_bit3 dt_bit4 dt_short_first dt_short
foreach bit {0 1 2 3 4} {
    set weight_ps($bit) [expr {[set dt_bit$bit] - $dt_code0}]
    set trim_bit_mv($bit) [expr {$weight_ps($bit) / $ramp_ps_per_mv}]
}
set half_ps [expr {$dt_short - $dt_code0}]
set lower_ps [expr {$weight_ps(0) + $weight_ps(1) + $weight_ps(2) + $weight_ps(3)}]
set span_ps [expr {$lower_ps + $weight_ps(4)}]

# core P's 15.5 units sit at the midpoint of codes 15 and 16, where the null input is the offset
set trim_p_mv [expr {$span_ps / 2.0 / $ramp_ps_per_mv}]
set offset_mv [expr {-($dt_code0 + $span_ps / 2.0) / $gain_ps_per_mv}]
set trim_step_mv [expr {$span_ps / 31.0 / $gain_ps_per_mv}]

# line: the stage delay, and where the samplers' clock falls along it with core N 1 ns ahead,
# held inside the step that the samplers read and taken back to zero difference
prepare line
set line [run line]
set tau_ps [figure $line tau_ps]
set line_dt_ps [figure $line dt_ps]
set line_code [figure $line code]
set clock_position [figure $line clock_position]
set settle_ps [expr {1000.0 * [figure $line settle_path_ns]}]
set stop_ps [expr {1000.0 * [figure $line stop_path_ns]}]
if {$line_dt_ps < 800.0 || $line_dt_ps > 1200.0} {
    error "line: core N fired $line_dt_ps ps ahead of core P, not about 1000"
}
if {$settle_ps <= 0.0} {
    error "line: no output settled after core P fired"
}
set position [expr {min(max($clock_position, $line_code), $line_code + 0.99)}]
set zero_position [expr {$position - $line_dt_ps / $tau_ps}]
set zero_code [expr {int(floor($zero_position))}]

# noise, a .noise estimate: the comparator at its crossing with its 1 kohm input, and the ramp
# source's white current noise integrated on Ctot over the zero-input ramp time, S T / 2C^2.
# Each side counts once in the differential input.
prepare noise
set noise [run noise]
set comparator_noise_uv [figure $noise comparator_noise_uv]
set density [figure $noise ramp_noise_a_per_rthz]
set source_a [expr {1e-6 * [figure $noise ramp_source_ua]}]
set ramp_time_s [expr {(1000.0 * 0.25 - $trim_p_mv) * $ramp_ps_per_mv * 1e-12}]
set ctot_f [expr {$source_a * $ramp_ps_per_mv * 1e-9}]
set ramp_noise_uv [expr {1e6 * sqrt($density ** 2 * $ramp_time_s / 2.0) / $ctot_f}]
set noise_estimate_uv [expr {sqrt(2.0 * ($comparator_noise_uv ** 2 + $ramp_noise_uv ** 2))}]

# the whole channel's staircase: conversion 0 is the warm-up, 1 to 12 the levels, 13 zero input
set chain [finish chain $chain_run]
set chain_rows [measure::read_table chain.dat 66]
if {[llength $chain_rows] != 15} {
    error "chain.dat: [llength $chain_rows] conversions, 15 expected"
}
set staircase_mv {}
set transistor_codes {}
foreach row [lrange $chain_rows 1 12] {
    lappend staircase_mv [lindex $row 1]
    lappend transistor_codes [measure::thermometer_code [lrange $row 2 64] $vdd]
}
set chain_zero [measure::thermometer_code [lrange [lindex $chain_rows 13] 2 64] $vdd]

# parameter set
set parameters [dict create \
    cross_ps $cross_ps ramp_ps_per_mv $ramp_ps_per_mv \
    bow_p_ps_per_mv2 $bow_p bow_n_ps_per_mv2 $bow_n cubic_ps_per_mv3 $cubic \
    delay_ps $delay_ps delay_slope_p_ps_per_mv $delay_slope_p delay_slope_n_ps_per_mv $delay_slope_n \
    delay_curve_p_ps_per_mv2 $delay_curve_p delay_curve_n_ps_per_mv2 $delay_curve_n \
    trim_bit0_mv $trim_bit_mv(0) trim_bit1_mv $trim_bit_mv(1) trim_bit2_mv $trim_bit_mv(2) \
    trim_bit3_mv $trim_bit_mv(3) trim_bit4_mv $trim_bit_mv(4) \
    trim_half_mv [expr {$half_ps / $ramp_ps_per_mv}] trim_p_mv $trim_p_mv \
    tau_ps $tau_ps zero_position $zero_position settle_ps $settle_ps \
    offset_default_mv $offset_mv noise_uv $noise_estimate_uv]
set overrides [lmap {name value} $parameters {format ".%s(%.9g)" $name $value}]
write_text parameters.svh "// generated by benches/model.tcl from the block runs at $env(SIGNOFF_CORNER)\n`define MODEL_PARAMETERS [join $overrides ", "]\n"
write_text parameters.txt [join [lmap {name value} $parameters {format "%s %.9g" $name $value}] \n]\n

# model in Icarus
if {[catch {exec iverilog -g2012 -o model.vvp parameters.svh [file join $root model intvtc_model.sv] \
        [file join $root model intvtc_model_bench.sv] 2>@1} message]} {
    error "iverilog: $message"
}

proc simulate {name arguments} {
    if {[catch {exec vvp -n model.vvp {*}$arguments +out=$name.dat 2>@1} output]} {
        error "vvp $name: $output"
    }
    if {![regexp {late_conversions = (\d+)} $output -> late]} {
        error "vvp $name: no count of late conversions in '$output'"
    }
    return $late
}

# staircase, normal mode and trim code 16 as in the chain deck
simulate model_staircase {+conversions=14}
set model_rows [measure::read_table model_staircase.dat 4]
if {[llength $model_rows] != 15} {
    error "model_staircase.dat: [llength $model_rows] conversions, 15 expected"
}
set model_codes [measure::column [lrange $model_rows 1 12] 2]
set model_staircase_mv [measure::column [lrange $model_rows 1 12] 1]
foreach model_mv $model_staircase_mv chain_mv $staircase_mv {
    if {abs($model_mv - $chain_mv) > 1e-3} {
        error "staircase: the model's level $model_mv mV is not the chain's $chain_mv mV"
    }
}
set gain [measure::gain_error $staircase_mv $model_codes $transistor_codes]

# full-scale sine, whole cycles over the record after the discarded conversions
set conversions [expr {$sine_discard + $sine_record}]
set late [simulate model_sine [list +conversions=$conversions +record=$sine_record +cycles=$sine_cycles]]
set sine_rows [measure::read_table model_sine.dat 4]
if {[llength $sine_rows] != $conversions + 1} {
    error "model_sine.dat: [llength $sine_rows] conversions, [expr {$conversions + 1}] expected"
}
set samples [measure::column [lrange $sine_rows $sine_discard [expr {$conversions - 1}]] 2]
if {[llength $samples] != $sine_record} {
    error "sine: [llength $samples] samples, $sine_record expected"
}
set sine [measure::sine_fit $samples $sine_cycles]

set levels [measure::spectrum $samples $sine_cycles]
set lines [list "# frequency_mhz level_dbc of the model's codes for a [format %.2f [expr {100.0 * $sine_cycles / $sine_record}]] MHz full-scale sine at $env(SIGNOFF_CORNER), from benches/model.tcl; levels below -200 dBc are written as -200"]
set bin 0
foreach level $levels {
    lappend lines [format "%.5f %.2f" [expr {100.0 * $bin / $sine_record}] $level]
    incr bin
}
write_text spectrum.dat [join $lines \n]\n

# figures
puts [format "enob_bits = %.4f" [dict get $sine enob_bits]]
puts [format "sinad_db = %.3f" [dict get $sine sinad_db]]
puts [format "sine_amplitude_codes = %.3f" [dict get $sine amplitude]]
puts "late_conversions = $late"
puts [format "gain_error_pct = %.3f" [dict get $gain error_pct]]
puts [format "model_codes_per_mv = %.5f" [dict get $gain model_slope]]
puts [format "transistor_codes_per_mv = %.5f" [dict get $gain transistor_slope]]
puts "model_code_low = [expr {int([lindex $model_codes 0])}]"
puts "model_code_high = [expr {int([lindex $model_codes end])}]"
puts "chain_code_low = [lindex $transistor_codes 0]"
puts "chain_code_high = [lindex $transistor_codes end]"
puts "chain_code_zero = $chain_zero"
puts [format "noise_estimate_uv = %.1f" $noise_estimate_uv]
puts [format "comparator_noise_uv = %.1f" $comparator_noise_uv]
puts [format "ramp_noise_uv = %.1f" $ramp_noise_uv]
puts [format "gain_ps_per_mv = %.4f" $gain_ps_per_mv]
puts [format "ramp_ps_per_mv = %.4f" $ramp_ps_per_mv]
puts [format "curvature_ps_per_mv2 = %.4g" $vtc_bow]
puts [format "curvature_ps_per_mv3 = %.4g" $vtc_cubic]
puts [format "cross_ps = %.1f" $cross_ps]
puts [format "delay_ps = %.1f" $delay_ps]
puts [format "delay_slope_p_ps_per_mv = %.5f" $delay_slope_p]
puts [format "delay_slope_n_ps_per_mv = %.5f" $delay_slope_n]
puts [format "trim_step_mv = %.4f" $trim_step_mv]
puts [format "trim_half_mv = %.4f" [expr {$half_ps / $gain_ps_per_mv}]]
puts [format "offset_mv = %.3f" $offset_mv]
puts [format "tau_ps = %.3f" $tau_ps]
puts "zero_code = $zero_code"
puts [format "clock_position = %.3f" $clock_position]
puts "line_code = [expr {int($line_code)}]"
puts [format "zero_position = %.3f" $zero_position]
puts [format "stop_path_ps = %.1f" $stop_ps]
puts [format "settle_path_ps = %.1f" $settle_ps]
puts "noise: the noise_estimate_uv figure is a .noise estimate, not a transient noise run"
