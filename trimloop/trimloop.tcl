source [file join [file dirname [info script]] .. lib measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set netlist [file join $root build flow results ihp-sg13g2 trim_search base 6_final.v]
set udp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]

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

proc edge {index} {
    expr {1.0 + 10.0 * $index}
}

# Clock edges: the search sees start at edge 3 and tries five codes of
# VOTES + 2 cycles each, so done rises at edge 28. The null conversions follow
# the one that starts with the result on the trim pins.
set votes 3
set start_edge 3
set done_edge [expr {$start_edge + 5 * ($votes + 2)}]
set null_inputs {-6 -2 2 6}
set last_edge [expr {$done_edge + [llength $null_inputs] + 1}]
set stop [expr {[edge $last_edge] + 1.0}]

# the flow's netlist with the kit's cell models
if {![file readable $netlist]} {
    error "trimloop: $netlist is missing, run tclsh flow/run.tcl first"
}
set cells [file join $folder cells.v]
set search [file join $folder search.vvp]
if {[catch {exec tclsh [file join $root trimloop cell_models.tcl] $cells 2>@1} message]} {
    error "trimloop: cell models failed: $message"
}
# Every cell model that the netlist leaves unused is a root of its own, and d_cosim
# then finds no ports, so the root is named.
if {[catch {exec iverilog -g2012 -s trim_loop -o $search [file join $root trimloop trim_loop.v] $netlist $cells $udp 2>@1} message]} {
    error "trimloop: iverilog failed: $message"
}

# inputs change inside the reset before each null conversion's edge
set points_p "0 0.25"
set points_n "0 0.25"
set previous 0.0
set index [expr {$done_edge + 1}]
foreach vin $null_inputs {
    set time [expr {[edge $index] - 0.6}]
    foreach {points sign} {points_p 1 points_n -1} {
        append $points [format " %.3fn %.6f %.3fn %.6f" $time [expr {0.25 + $sign * $previous / 2000.0}] \
            [expr {$time + 0.05}] [expr {0.25 + $sign * $vin / 2000.0}]]
    }
    set previous $vin
    incr index
}

# the tester releases reset after edge 1 and holds start across edge 3
set release [expr {[edge 1] + 1.0}]
set rise [expr {[edge [expr {$start_edge - 1}]] + 1.0}]
set fall [expr {[edge $start_edge] + 1.0}]

set outputs {}
for {set bit 0} {$bit < 63} {incr bit} {
    lappend outputs code$bit
}
lappend outputs first
set pins ""
for {set start 0} {$start < 64} {incr start 16} {
    append pins "+ [join [lrange $outputs $start [expr {$start + 15}]]]\n"
}
set loads [join [lmap name $outputs {string cat "cload_$name $name 0 3f"}] \n]

set deck "trim loop of the synthesized search on the whole channel
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root cells tdc.spice]
.include [file join $root cells intvtc.spice]
* the chain bench's integration and tolerances
.options klu method=trap reltol=1e-3 trtol=2.1

vdd vdd 0 $vdd
iref iref 0 dc 10u
vcm cm_source 0 0.25
rvref cm_source vref 1k
vinp p_source 0 pwl($points_p)
vinn n_source 0 pwl($points_n)
rinp p_source vinp 1k
rinn n_source vinn 1k
rfrcp cm_source frcp 1k
rfrcn cm_source frcn 1k
vclk clk_source 0 pulse(0 $vdd 1n 50p 50p 4.95n 10n)
rclk clk_source clk 50
vreset reset_level 0 pwl(0 0 ${release}n 0 [expr {$release + 0.05}]n $vdd)
vstart start_level 0 pwl(0 0 ${rise}n 0 [expr {$rise + 0.05}]n $vdd ${fall}n $vdd [expr {$fall + 0.05}]n 0)

xdut vdd 0 iref vinp vinn vref frcp frcn tmode1 tmode0 trim4 trim3 trim2 trim1 trim0 clk
${pins}+ intvtc
$loads

* The search in Icarus, with bridges of 10 ps in place of the default 1 ns. ngspice
* turns the model line to lower case, so the image is named from the run folder.
.model search d_cosim simulation=\"ivlng\" sim_args=\[\"search.vvp\"\]
.model to_logic adc_bridge in_low=[expr {$vdd / 2.0}] in_high=[expr {$vdd / 2.0}] rise_delay=10p fall_delay=10p
.model to_channel dac_bridge out_low=0 out_high=$vdd out_undef=0 t_rise=50p t_fall=50p
ato_logic \[clk reset_level start_level first\] \[d_clk d_reset d_start d_first\] to_logic
asearch \[d_clk d_reset d_start d_first\] \[d_tmode1 d_tmode0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sdo d_done\] search
ato_channel \[d_tmode1 d_tmode0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sdo d_done\] \[tmode1 tmode0 trim4 trim3 trim2 trim1 trim0 sdo done\] to_channel
cload_sdo sdo 0 3f
cload_done done 0 3f

.save v(xdut.firep) v(xdut.firen) v(first) v(clk) v(tmode1) v(tmode0) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sdo) v(done)
.control
tran 20p ${stop}n
rusage time totiter

* pins in the middle of each cycle: edge, tmode1 tmode0 trim4..trim0 sdo done, and first before the edge
echo \"# edge tmode1 tmode0 trim4 trim3 trim2 trim1 trim0 sdo done first\" > pins.dat
let index = 1
while index < $last_edge
  let middle = 1n + index*10n + 5n
  let before = 1n + index*10n - 0.1n
  set row = \"\"
  foreach name tmode1 tmode0 trim4 trim3 trim2 trim1 trim0 sdo done
    meas tran level find v(\$name) at=\$&middle
    set row = \"\$row \$&level\"
  end
  meas tran level find v(first) at=\$&before
  echo \"\$&index \$row \$&level\" >> pins.dat
  let index = index + 1
end

* firing times of the null conversions
echo \"# conversion dt_ps\" > null.dat
let index = [expr {$done_edge + 1}]
while index < $last_edge
  let begin = 1n + index*10n
  meas tran fire_p when v(xdut.firep)=[expr {$vdd / 2.0}] rise=1 td=\$&begin
  meas tran fire_n when v(xdut.firen)=[expr {$vdd / 2.0}] rise=1 td=\$&begin
  let dt = (fire_p - fire_n)*1e12
  echo \"\$&index \$&dt\" >> null.dat
  let index = index + 1
end
.endc
.end
"
cd $folder
write_text trimloop.sp $deck

set log [file join $folder trimloop.log]
if {[catch {exec -ignorestderr ngspice -b trimloop.sp >& $log} message]} {
    error "trimloop: ngspice failed ($message), see $log"
}
foreach line [split [read_text $log] \n] {
    if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|failed|unable to open|mismatched} $line]} {
        error "trimloop: $line (see $log)"
    }
}

# pins as bits, one row an edge
set rows [measure::read_table pins.dat 11]
if {[llength $rows] != $last_edge - 1} {
    error "trimloop: [llength $rows] edges read, [expr {$last_edge - 1}] expected"
}
foreach row $rows {
    set bits [lmap level [lrange $row 1 end] {expr {$level > $vdd / 2.0}}]
    set pins_at([expr {int([lindex $row 0])}]) $bits
}
proc code_of {bits} {
    set code 0
    foreach bit [lrange $bits 2 6] {
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# each trial code and the first of its conversions
for {set trial 0} {$trial < 5} {incr trial} {
    set edge [expr {$start_edge + $trial * ($votes + 2)}]
    set firsts {}
    for {set read 2} {$read < $votes + 2} {incr read} {
        lappend firsts [lindex $pins_at([expr {$edge + $read}]) 9]
    }
    puts stderr "trial $trial: code [code_of $pins_at($edge)], tmode [join [lrange $pins_at($edge) 0 1] {}], first [join $firsts {}]"
}

# the result on the trim pins and on sdo, MSB first from the cycle done rises
set result $pins_at($done_edge)
set word 0
for {set bit 0} {$bit < 5} {incr bit} {
    set word [expr {2 * $word + [lindex $pins_at([expr {$done_edge + $bit}]) 7]}]
}
set done_before [lindex $pins_at([expr {$done_edge - 1}]) 8]
set done_after [lindex $pins_at([expr {$last_edge - 1}]) 8]
set tmode [expr {2 * [lindex $result 0] + [lindex $result 1]}]

set points [lmap vin $null_inputs row [measure::read_table null.dat 2] {list $vin [lindex $row 1]}]
set trimmed [measure::null_input $points]

puts "trim_code = [code_of $result]"
puts "sdo_code = $word"
puts "tmode_after = $tmode"
puts "done_flag = [expr {!$done_before && $done_after}]"
puts [format "trimmed_mv = %.4f" $trimmed]
