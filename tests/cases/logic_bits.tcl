set clocks [expr {16 * 72}]
set pi [expr {acos(-1)}]
set state 0.0
set register 0xACE1

# I: full scale for 96 clocks, minus full scale for 96, then a first-order modulator on a 0.7 sine
# Q: a 16-bit LFSR
set handle [open [file join [file dirname [info script]] logic_bits.txt] w]
for {set clock 0} {$clock < $clocks} {incr clock} {
    if {$clock < 96} {
        set bit_i 1
    } elseif {$clock < 192} {
        set bit_i 0
    } else {
        set state [expr {$state + 0.7 * sin(2 * $pi * $clock / 160.0)}]
        set bit_i [expr {$state >= 0}]
        set state [expr {$state - ($bit_i ? 1.0 : -1.0)}]
    }
    set feedback [expr {(($register >> 15) ^ ($register >> 13) ^ ($register >> 12) ^ ($register >> 10)) & 1}]
    set register [expr {(($register << 1) | $feedback) & 0xFFFF}]
    puts $handle "$bit_i [expr {$register & 1}]"
}
close $handle
