# co-simulated view of umasar_sar for one corner, run by OpenSTA:
#   sta -no_init -exit rtl/cosim_view.tcl
# with LIBERTY, NETLIST (the synthesised Verilog), VVP (the Icarus model of the RTL),
# CORNER and OUT set. The delays and edges of each output come from the kit's Liberty
# through the synthesised netlist, so the view follows the gates it stands in for.
# With TABLE set, only the delays and edges are written there. With LOW_TABLE and LOW_BELOW
# set, a run whose vddd is below LOW_BELOW takes them from that table, made from the
# Liberty nearest the low end of the supply range.

set liberty $::env(LIBERTY)
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : ""}]
set vvp [file normalize $::env(VVP)]
set corner $::env(CORNER)

# ngspice lower-cases the model line, file names included, so a model under a path with
# capitals is copied to a lower-case one named by its content
if {$vvp ne [string tolower $vvp]} {
    set folder /tmp/umasar_cosim
    file mkdir $folder
    set copy $folder/[lindex [exec sha1sum $vvp] 0].vvp
    file copy -force $vvp $copy
    set vvp $copy
}

read_liberty $liberty
read_verilog $::env(NETLIST)
link_design umasar_sar

# pins in the order of the gates view, vectors most significant bit first
set inputs {CLK PD STB OUTP OUTN RDY GLOWP GLOWN}
set outputs {CLKC}
foreach bus {SWP_T SWP_B SWP_M SWN_T SWN_B SWN_M} {
    for {set bit 8} {$bit >= 0} {incr bit -1} { lappend outputs "${bus}${bit}" }
}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend outputs "DOUT${bit}" }
lappend outputs DONE

proc port_of {name} {
    if {[regexp {^([A-Z_]+)([0-9]+)$} $name -> bus bit]} { return [get_ports "${bus}\[$bit\]"] }
    return [get_ports $name]
}

# loads of the analog side, in pF
# the comparator clock inputs and 10 fF of wire on CLKC, one switch driver input and the
# gates view's 5 fF of wire on each switch control, the bench's 20 fF and 5 fF of wire on
# DOUT and DONE
set load(CLKC) 0.020
set load(switch) 0.015
set load(output) 0.025

# input edges, 20 to 80 %, as the gates see them at tt: every input, STB too, drives a few
# cell inputs from an ordinary gate output (STB 0.08 to 0.09 ns in decide at tt)
set_input_transition 0.1 [all_inputs]

create_clock -name stb -period 20 [get_ports STB]
create_clock -name clk -period 500 [get_ports CLK]
set_propagated_clock [all_clocks]

foreach name $outputs {
    if {$name eq "CLKC"} {
        set_load $load(CLKC) [port_of $name]
    } elseif {[string match SW* $name]} {
        set_load $load(switch) [port_of $name]
    } else {
        set_load $load(output) [port_of $name]
    }
}

# the event that moves each output: STB through the gates for CLKC and DONE, the
# strobe's registers for the switch controls, the output register's clock for DOUT
proc launch {name} {
    if {$name eq "CLKC" || $name eq "DONE"} { return [list -from [get_ports STB]] }
    if {[string match DOUT* $name]} { return [list -from [get_clocks clk]] }
    return [list -from [get_clocks stb]]
}

# a register's path starts at its output pin with the clock's rise at 0, and STB's own
# path at the port, which its falling edge reaches at half the period
proc edge_delay {name edge} {
    set from [launch $name]
    set paths [find_timing_paths -unconstrained {*}$from -${edge}_to [port_of $name]]
    if {[llength $paths] != 1} {
        puts stderr "no $edge path to $name"
        exit 1
    }
    set points [get_property [lindex $paths 0] points]
    set last [get_property [lindex $points end] arrival]
    if {[string match *clocks* [lindex $from 1]] || [get_name [get_property [lindex $points 0] pin]] ne "STB"} {
        return $last
    }
    return [expr {$last - [get_property [lindex $points 0] arrival]}]
}

# input capacitance of each input net, from the cells' Liberty pins
proc net_load {name} {
    set total 0.0
    foreach pin [get_pins -of_objects [get_nets $name]] {
        set cell [get_property [get_cells -of_objects $pin] ref_name]
        set lib_pin [get_lib_pins */$cell/[get_property $pin lib_pin_name]]
        set total [expr {$total + [get_property $lib_pin capacitance]}]
    }
    return $total
}

# delays and edges of every output, in ns
# the Liberty's delay ends where the output crosses half the supply, half way along the
# bridge's ramp, so the ramp's first half is taken off the buffer's delay
set timing [dict create]
foreach name $outputs {
    set port [port_of $name]
    set rise_slew [expr {[get_property $port slew_max_rise] / 0.6}]
    set fall_slew [expr {[get_property $port slew_max_fall] / 0.6}]
    set rise [expr {max([edge_delay $name rise] - $rise_slew / 2, 0.001)}]
    set fall [expr {max([edge_delay $name fall] - $fall_slew / 2, 0.001)}]
    dict set timing $name [list $rise $fall $rise_slew $fall_slew]
}

if {[info exists ::env(TABLE)]} {
    set file [open $::env(TABLE).part w]
    puts $file "# $corner from [file tail $liberty]: output, rise and fall delay, rise and fall ramp (ns)"
    dict for {name values} $timing { puts $file "$name [join [lmap value $values {format %.4g $value}]]" }
    close $file
    file rename -force $::env(TABLE).part $::env(TABLE)
    exit 0
}

set low_timing {}
if {[info exists ::env(LOW_TABLE)] && $::env(LOW_TABLE) ne ""} {
    set low_below $::env(LOW_BELOW)
    set low_timing [dict create]
    set file [open $::env(LOW_TABLE)]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^# \S+ from (\S+):} $line -> low_source]} { continue }
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set low_timing [lindex $line 0] [lrange $line 1 4]
    }
    close $file
    if {[dict size $low_timing] != [llength $outputs] || ![info exists low_source]} {
        puts stderr "low-supply table $::env(LOW_TABLE) is not complete"
        exit 1
    }
}

# a value in ns, or a choice on the run's supply where a low-supply table is given
proc timing_value {name index} {
    global timing low_timing low_below
    set value [lindex [dict get $timing $name] $index]
    if {$low_timing eq {}} { return [format %.4gn $value] }
    if {![dict exists $low_timing $name]} {
        puts stderr "low-supply table lacks $name"
        exit 1
    }
    set low [lindex [dict get $low_timing $name] $index]
    return [format "{vddd < %s ? %.4ge-9 : %.4ge-9}" $low_below $low $value]
}

set file [open $out.part w]
puts $file "* umasar_sar co-simulated at $corner: the RTL in Icarus through d_cosim"
if {$low_timing eq {}} {
    puts $file "* written by rtl/cosim_view.tcl from [file tail $liberty]; not edited by hand"
} else {
    puts $file "* written by rtl/cosim_view.tcl from [file tail $liberty], and below vddd = $low_below from $low_source; not edited by hand"
}
puts $file ".subckt umasar_sar [join $inputs] [join $outputs] VDDD VSSD"

puts $file "* input loads from the Liberty"
foreach name $inputs {
    puts $file [format "cin_%s %s VSSD %.3ff" [string tolower $name] $name [expr {[net_load $name] * 1000}]]
}
puts $file "ain \[[join $inputs]\] \[[join [lmap name $inputs {string tolower d_$name}]]\] sar_in"
# one picosecond, because the bridge's own default delay is a nanosecond
puts $file ".model sar_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)"

# the RTL's outputs change with no delay of their own; each delay and edge follows
set cosim_out [lmap name $outputs {string tolower r_$name}]
puts $file "alogic \[[join [lmap name $inputs {string tolower d_$name}]]\] \[[join $cosim_out]\] sar_logic"
puts $file ".model sar_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-12"

puts $file "* delays and edges from the Liberty, 0 to 100 % ramps for its 20 to 80 % slews"
foreach name $outputs {
    set lower [string tolower $name]
    puts $file [format "adly_%s r_%s d_%s dly_%s" $lower $lower $lower $lower]
    puts $file [format ".model dly_%s d_buffer(rise_delay=%s fall_delay=%s)" $lower \
        [timing_value $name 0] [timing_value $name 1]]
    puts $file [format "aout_%s \[d_%s\] \[%s\] out_%s" $lower $lower $name $lower]
    puts $file [format ".model out_%s dac_bridge(out_low=0 out_high={vddd} t_rise=%s t_fall=%s)" \
        $lower [timing_value $name 2] [timing_value $name 3]]
}
puts $file ".ends umasar_sar"
close $file
file rename -force $out.part $out
