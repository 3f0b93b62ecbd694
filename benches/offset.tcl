source [file join [file dirname [info script]] .. lib measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set period_ns 10.0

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

# The same header at 27 C, for the drift figure.
proc header_at {temperature} {
    global env folder
    set text [read_text $env(SIGNOFF_HEADER)]
    if {![regsub -line {^\.temp .*$} $text ".temp $temperature" text]} {
        error "header: no .temp line"
    }
    set path [file join $folder header_${temperature}C.spice]
    write_text $path $text
    return $path
}

# One simulation: a warm-up conversion, then one conversion for each input
# in $inputs (mV), at a fixed trim code and mode. Returns {vin_mv dt_ps
# pfirst_v} for each conversion after the warm-up.
proc convert {name header code mode inputs} {
    global root folder vdd period_ns
    set bits [lmap weight {16 8 4 2 1} {expr {$code & $weight ? $vdd : 0}}]
    lassign [dict get {normal {0 0} short {0 1}} $mode] tmode1 tmode0

    # inputs change inside the reset, before each conversion's edge
    set points_p "0 0.25"
    set points_n "0 0.25"
    set previous 0.0
    set index 1
    foreach vin $inputs {
        set start [expr {$period_ns * $index + 0.4}]
        foreach {points sign} {points_p 1 points_n -1} {
            append $points [format " %.3fn %.6f %.3fn %.6f" $start [expr {0.25 + $sign * $previous / 2000.0}] \
                [expr {$start + 0.05}] [expr {0.25 + $sign * $vin / 2000.0}]]
        }
        set previous $vin
        incr index
    }
    set conversions [llength $inputs]
    set stop [expr {$period_ns * ($conversions + 1) + 1.0}]

    set deck "offset search step $name
.include $header
.include $::env(SIGNOFF_NETLIST)
* trapezoidal steps of at most 30 ps, with the chain bench's tolerances, find the same codes and
* offsets within 0.02 mV of gear steps of 10 ps in under half the CPU time (doc/design_notes.rst, bench CPU time)
.options klu method=trap reltol=1e-3 trtol=2.1

vdd vdd 0 $vdd
iref iref 0 dc 10u
vcm cm_source 0 0.25
rvref cm_source vref 1k
xdecouple0 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple1 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple2 vref 0 cap_cmim w=70.7u l=70.7u
xdecouple3 vref 0 cap_cmim w=70.7u l=70.7u
vinp p_source 0 pwl($points_p)
vinn n_source 0 pwl($points_n)
rinp p_source vinp 1k
rinn n_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k
vtmode1 tmode1 0 [expr {$tmode1 ? $vdd : 0}]
vtmode0 tmode0 0 [expr {$tmode0 ? $vdd : 0}]
[join [lmap bit {4 3 2 1 0} value $bits {string cat "vtrim$bit trim$bit 0 $value"}] \n]
vclk clk_source 0 pulse(0 $vdd 1n 50p 50p 4.95n 10n)
rclk clk_source clk 50

xbias vdd 0 iref vbp vbc vbt vbl bias
xmux vdd 0 vinp vinn vref frcp frcn tmode1 tmode0 inp inn shrt input_mux
* done as the tdc raises it, here from the bench from 8 ns after each rising edge to 0.8 ns after
* the next, about 3 ns after the latest firing in range at ss_1p08V_m40C. It is also high from the
* start, so that the first conversion follows a reset
vdone done_source 0 pulse(0 $vdd 1.8n 50p 50p 7.15n 10n)
xdonep done done_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdonen done done_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xclock vdd 0 clk done rst rstb plate plateb clock_gen
xcore vdd 0 vbp vbc vbt inp inn vref rst rstb plate plateb trim4 trim3 trim2 trim1 trim0 shrt firep firen vtc_core
xarbiter vdd 0 firep firen pfirst pfirstb arbiter

* first buffers of the line
xloadp_n loadp firep 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xloadp_p loadp firep vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xloadn_n loadn firen 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xloadn_p loadn firen vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

.save v(firep) v(firen) v(pfirst)
.control
tran 30p ${stop}n
echo \"# conversion dt_ps pfirst_v\" > $name.dat
let conversion = 1
while conversion <= $conversions
  let edge = 1n + conversion*10n
  meas tran fire_p when v(firep)=[expr {$vdd / 2.0}] rise=1 td=\$&edge
  meas tran fire_n when v(firen)=[expr {$vdd / 2.0}] rise=1 td=\$&edge
  * pfirst is read before the reset that done starts 8 ns after the edge clears the arbiter
  let read_time = edge + 7.5n
  meas tran first_level find v(pfirst) at=\$&read_time
  let dt = (fire_p - fire_n)*1e12
  echo \"\$&conversion \$&dt \$&first_level\" >> $name.dat
  let conversion = conversion + 1
end
.endc
.end
"
    write_text [file join $folder $name.sp] $deck

    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b [file join $folder $name.sp] >& $log} message]} {
        error "$name: ngspice failed ($message), see $log"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|failed} $line]} {
            error "$name: $line (see $log)"
        }
    }

    set rows [measure::read_table [file join $folder $name.dat] 3]
    if {[llength $rows] != $conversions} {
        error "$name: [llength $rows] conversions read, $conversions expected"
    }
    return [lmap vin $inputs row $rows {list $vin [lindex $row 1] [lindex $row 2]}]
}

# short mode, both inputs at vref: answers 1 when core N fired first
proc n_first {header code} {
    global vdd
    incr ::step
    lassign [lindex [convert search$::step $header $code short {0}] 0] vin dt first_level
    return [expr {$first_level < $vdd / 2.0}]
}

proc null_at {name header code inputs} {
    set points [lmap row [convert $name $header $code normal $inputs] {lrange $row 0 1}]
    return [measure::null_input $points]
}

cd $folder
set step 0
set header $env(SIGNOFF_HEADER)

# trim search at this corner, then the residual offset
set code [measure::trim_search [list n_first $header]]
set trimmed [null_at trimmed $header $code {-6 -2 2 6}]

# untrimmed: the middle of codes 15 and 16
set wide {-30 -10 10 30}
set untrimmed [expr {([null_at code15 $header 15 $wide] + [null_at code16 $header 16 $wide]) / 2.0}]

# drift: the code found at 27 C, used at this corner
if {$temp == 27} {
    set code_27c $code
    set drift $trimmed
} else {
    set header_27c [header_at 27]
    set code_27c [measure::trim_search [list n_first $header_27c]]
    set drift [null_at drift $header $code_27c {-10 -4 4 10}]
}

puts "trim_code = $code"
puts "trim_code_27c = $code_27c"
puts [format "trimmed_mv = %.4f" $trimmed]
puts [format "untrimmed_mv = %.4f" $untrimmed]
puts [format "drift_mv = %.4f" $drift]
