# PRBS7 pattern

namespace eval prbs {}

# Return one period of x^7 + x^6 + 1 from the all-ones seed
proc prbs::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set index 0} {$index < 127} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Return the link bench's bit stream: settling bits, then one whole period
proc prbs::stream {settling} {
    set period [prbs::prbs7]
    return [concat [lrange $period end-[expr {$settling - 1}] end] $period]
}
