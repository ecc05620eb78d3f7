# Spectrum and SNDR of a record

# Transform lists of real and imaginary parts in place, radix 2, decimation in time.
proc spectrum_fft {real imaginary} {
    set count [llength $real]

    # reorder by bit-reversed index
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$bit >= 1 && ($j & $bit)} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # tabulate the twiddle factors
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }

    # combine the butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set top $k} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set xr [lindex $real $bottom]
                set xi [lindex $imaginary $bottom]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $top]
                set ui [lindex $imaginary $top]
                lset real $top [expr {$ur + $tr}]
                lset imaginary $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imaginary $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided power of each bin 0 to N/2 of a Hann-windowed real record, scaled
# so that a sine of amplitude A sums to A^2/2 over its bins.
proc spectrum_power {values} {
    set count [llength $values]
    if {$count < 4096 || ($count & ($count - 1)) != 0} {
        error "spectrum_power: the record must hold a power of two of at least 4096 samples, got $count"
    }
    set pi [expr {acos(-1.0)}]

    # window the record
    set windowed {}
    set weight 0.0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "spectrum_power: sample $index is not a number: '$value'"
        }
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $count)}]
        lappend windowed [expr {$w * $value}]
        set weight [expr {$weight + $w * $w}]
        incr index
    }

    # Transform the even and odd samples as one complex record of half the length.
    set half [expr {$count / 2}]
    set even {}
    set odd {}
    foreach {first second} $windowed {
        lappend even $first
        lappend odd $second
    }
    lassign [spectrum_fft $even $odd] zr zi

    # separate the two halves into the bins of the real record
    set scale [expr {2.0 / ($count * $weight)}]
    set powers {}
    for {set k 0} {$k <= $half} {incr k} {
        set a [expr {$k % $half}]
        set b [expr {($half - $k) % $half}]
        set ar [lindex $zr $a]
        set ai [lindex $zi $a]
        set br [lindex $zr $b]
        set bi [lindex $zi $b]
        set er [expr {0.5 * ($ar + $br)}]
        set ei [expr {0.5 * ($ai - $bi)}]
        set or [expr {0.5 * ($ai + $bi)}]
        set oi [expr {-0.5 * ($ar - $br)}]
        set angle [expr {-2.0 * $pi * $k / $count}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set xr [expr {$er + $c * $or - $s * $oi}]
        set xi [expr {$ei + $c * $oi + $s * $or}]
        set power [expr {$scale * ($xr * $xr + $xi * $xi)}]
        if {$k == 0 || $k == $half} {
            set power [expr {0.5 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Signal and in-band noise power of a record holding a bin-centred sine.
# The signal is the sine's main lobe, bins signal-2 to signal+2. The noise and
# distortion are every other bin from 2 to band_bins, because the window spreads
# DC over bins 0 and 1.
proc spectrum_band {values signal band_bins} {
    foreach {name value} [list "signal bin" $signal "band" $band_bins] {
        if {![string is integer -strict $value]} {
            error "spectrum_band: $name '$value' is not an integer"
        }
    }
    set powers [spectrum_power $values]
    if {$band_bins < 8 || $band_bins >= [llength $powers]} {
        error "spectrum_band: band of $band_bins bins does not fit a record of [llength $values]"
    }
    if {$signal - 2 < 2 || $signal + 2 > $band_bins} {
        error "spectrum_band: signal bin $signal is not inside the band of bins 2 to $band_bins"
    }

    set signal_power 0.0
    set noise_power 0.0
    for {set k 2} {$k <= $band_bins} {incr k} {
        if {abs($k - $signal) <= 2} {
            set signal_power [expr {$signal_power + [lindex $powers $k]}]
        } else {
            set noise_power [expr {$noise_power + [lindex $powers $k]}]
        }
    }
    if {$noise_power <= 0.0} {
        error "spectrum_band: the record has no noise in the band"
    }
    return [list $signal_power $noise_power]
}

# SNDR in dB of a record holding a bin-centred sine, over bins up to band_bins.
proc sndr_db {values signal band_bins} {
    lassign [spectrum_band $values $signal $band_bins] signal_power noise_power
    return [expr {10.0 * log10($signal_power / $noise_power)}]
}
