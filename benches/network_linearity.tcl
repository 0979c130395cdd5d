#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SETTINGS
set root [pwd]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set vdd_corner [need SIGNOFF_VDD]
set temp_corner [need SIGNOFF_TEMP]
set deck [file join $root benches network_linearity.sp]
set on_siemens 1e-6
set switch_kinds {select 8 mixer 3}
set switch_counts {select 40 mixer 8}
set on_counts {select 20 mixer 4}

# NETWORK SWITCHES
# The extracted netlist is flat, one device a line. The select switches of the ladders are
# the 8/0.15 um nfets and the mixer switches the 3/0.15 um ones.
set lines [split [read_text $netlist] \n]
foreach {kind width} $switch_kinds {
    set switches($kind) {}
}
foreach line $lines {
    if {[string index $line 0] eq "+"} {
        fail "the extracted netlist has continuation lines, which this bench does not read"
    }
    if {![regexp {^(X\S+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__nfet_01v8 .*\mw=(\S+) l=0\.15$} $line -> name drain source width]} {
        continue
    }
    foreach {kind kind_width} $switch_kinds {
        if {$width == $kind_width} {
            lappend switches($kind) [string tolower $name]
            set terminals([string tolower $name]) [list $drain $source]
        }
    }
}
foreach {kind count} $switch_counts {
    if {[llength $switches($kind)] != $count} {
        fail "found [llength $switches($kind)] $kind switches in $netlist, not $count"
    }
}

# A copy of the network lines with one kind of switch doubled in width, as a parallel twin
# that keeps the model's width bin, or with each of its switches that conducts replaced by a
# resistor of its conductance at zero input.
proc network_copy {lines change kind conductances} {
    global switches terminals on_siemens
    set copy {}
    foreach line $lines {
        set name [string tolower [lindex [split $line] 0]]
        if {$change eq "drawn" || [lsearch -exact $switches($kind) $name] < 0} {
            lappend copy $line
        } elseif {$change eq "wide"} {
            regsub {^\S+} $line ${name}_twin twin
            lappend copy $line $twin
        } elseif {[dict get $conductances $name] > $on_siemens} {
            lassign $terminals($name) drain source
            lappend copy "R$name $drain $source [expr {1.0 / [dict get $conductances $name]}]"
        } else {
            lappend copy $line
        }
    }
    return [join $copy \n]
}

# Probes of every switch that the copy still holds as a transistor.
proc probes {network} {
    global switches
    set text ""
    foreach kind {select mixer} {
        foreach name $switches($kind) {
            if {[regexp -line -nocase "^$name " $network]} {
                append text "let conductance = @m.xnet.$name.msky130_fd_pr__nfet_01v8\[gds\]\n"
                append text "echo \"switch $name \$&conductance\"\n"
            }
        }
    }
    return $text
}

# CONDITIONS
# The corner's own temperature and supply, and 27 C and 1.8 V with the corner's transistors
# and passives, where the model bench's code search reads the cubic term that the model uses.
set corner_header [read_text $header]
set conditions [list corner $corner_header]
if {$temp_corner != 27 || $vdd_corner != 1.8} {
    set room_header $corner_header
    if {[regsub -line {^\.temp \S+$} $room_header {.temp 27} room_header] != 1
            || [regsub -line {^\.param vdd=\S+$} $room_header {.param vdd=1.8} room_header] != 1} {
        fail "the header holds no single .temp and .param vdd line: $header"
    }
    lappend conditions room $room_header
}

# One run folder with its deck, header, network copy and probes; returns its started deck.
proc start_case {condition case header network} {
    global folder deck
    set run [file join $folder $condition $case]
    file mkdir $run
    file copy -force $deck [file join $run run.sp]
    write_text [file join $run header.spice] $header
    write_text [file join $run network.spice] $network
    write_text [file join $run probes.spice] [probes $network]
    cd $run
    set started [start_deck run.sp run.log]
    cd $::root
    return $started
}

# DRAWN NETWORK
set cpu 0.0
set started {}
foreach {condition text} $conditions {
    lappend started $condition [start_case $condition drawn $text [network_copy $lines drawn select {}]]
}
foreach {condition run} $started {
    set cpu [expr {$cpu + [finish_deck $run]}]
    set log [read_text [file join $folder $condition drawn run.log]]
    set conductances($condition) [dict create]
    foreach {line name value} [regexp -all -inline -line {^switch (\S+) (\S+)$} $log] {
        dict set conductances($condition) $name $value
    }
    foreach {kind count} $on_counts {
        set total 0.0
        set on 0
        foreach name $switches($kind) {
            if {![dict exists $conductances($condition) $name]} {
                fail "the $condition run read no conductance of $name"
            }
            set value [dict get $conductances($condition) $name]
            if {$value > $on_siemens} {
                set total [expr {$total + 1.0 / $value}]
                incr on
            }
        }
        if {$on != $count} {
            fail "$on $kind switches conduct at $condition, not $count"
        }
        puts "ron_${kind}_ohm_$condition = [format %.1f [expr {$total / $on}]]"
    }
}

# NETWORK COPIES
set cases {select_linear linear select select_wide wide select mixer_linear linear mixer
    mixer_wide wide mixer}
set started {}
foreach {condition text} $conditions {
    foreach {case change kind} $cases {
        lappend started [start_case $condition $case $text [network_copy $lines $change $kind $conductances($condition)]]
    }
    set select_linear [split [network_copy $lines linear select $conductances($condition)] \n]
    lappend started [start_case $condition switches_linear $text [network_copy $select_linear linear mixer $conductances($condition)]]
}
foreach run $started {
    set cpu [expr {$cpu + [finish_deck $run]}]
}

# CUBIC TERMS
set runs {}
foreach {condition text} $conditions {
    foreach case {drawn select_linear select_wide mixer_linear mixer_wide switches_linear} {
        lappend runs ${condition}_$case=[file join $folder $condition $case run.log]
    }
}
if {[catch {exec python3 -m measure.network_linearity {*}$runs 2>@1} output]} {
    fail "measurement failed: $output"
}
puts $output
puts "cpu_minutes = [format %.3f $cpu]"
