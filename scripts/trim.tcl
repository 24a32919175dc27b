# Readings of the controller after its trims, from X at the trim and sweep temperatures.

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # TEMPERATURES
    # The names under which benches/dem_x_spread.sp prints X, and their temperatures.
    variable points {x_m40c -40 x_0c 0 x_27c 27 x_100c 100 x_125c 125}
    variable cold 0
    variable hot 100
    variable single 27

    # ONE-POINT TRIM
    # trim_a is fixed at the typical part's two-point trim_a, and trim_b is set at 27 C
    # so that the reading there is 27 C plus fixed_offset/64, the typical part's
    # reading at 27 C after its two-point trim less 27 C. A typical part gets the same
    # pins from either trim. Both constants are printed by
    #   tclsh scripts/trim.tcl --design LOG
    # from the nominal run of dem_x_spread at tt_1v80_27c (signoff sim ... dem_x_spread
    # --corner tt_1v80_27c --samples 0): X = 20.44766, 15.94357, 13.55175, 8.73954
    # and 7.47544 at -40, 0, 27, 100 and 125 C give trim_a = 42908 (A = 670.44) and
    # -11/64 C at 27 C.
    variable fixed_a 42908
    variable fixed_offset -11
}

# ALPHA
# 256 alpha, the controller's ALPHA parameter as its RTL sets it.
proc trim::alpha_code {} {
    variable root
    set channel [open [file join $root rtl rumble_flip_ctrl.sv] r]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+ALPHA\s*=\s*(\d+)} $text -> code]} {
        error "trim: no ALPHA parameter in the controller"
    }
    return $code
}

# X FROM A RUN
# Reads 'NAME = VALUE' lines for every point. A missing, repeated or garbled value fails.
proc trim::read_x {text} {
    variable points
    set values {}
    foreach {name temperature} $points {
        set found [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "trim: [expr {[llength $found] / 2}] values of $name in the run"
        }
        set value [lindex $found 1]
        # nan and inf pass 'string is double', and fail the range.
        if {![string is double -strict $value] || !($value > 0.0 && $value < 1000.0)} {
            error "trim: $name is '$value'"
        }
        dict set values $temperature $value
    }
    return $values
}

# CONTROLLER ARITHMETIC
# mu = alpha/(X + alpha) rounded to 16 bits, as the divider rounds it.
proc trim::mu_code {x alpha} {
    set code [expr {entier(floor(65536.0 * $alpha / (256.0 * $x + $alpha) + 0.5))}]
    return [expr {min($code, 65535)}]
}

# reading = trim_a mu + trim_b in 1/64 C, the product rounded and the sum saturated.
proc trim::reading {mu gain offset} {
    set sum [expr {(($gain * $mu + 32768) >> 16) + $offset}]
    return [expr {max(min($sum, 32767), -32768) / 64.0}]
}

proc trim::pin {value} {
    return [expr {entier(floor(64.0 * $value + 0.5))}]
}

# TRIMS
# Each returns trim_a and trim_b as the pins take them.
proc trim::two_point {mu_cold mu_hot} {
    variable cold
    variable hot
    set a [expr {($hot - $cold) / (($mu_hot - $mu_cold) / 65536.0)}]
    set b [expr {$cold - $a * $mu_cold / 65536.0}]
    if {$a <= 0.0 || $a >= 1024.0 || $b <= -512.0 || $b >= 512.0} {
        error "trim: A $a and B $b are out of the pins' range"
    }
    return [list [pin $a] [pin $b]]
}

proc trim::one_point {mu_single} {
    variable single
    variable fixed_a
    variable fixed_offset
    set target [expr {$single + $fixed_offset / 64.0}]
    set b [expr {$target - $fixed_a / 64.0 * $mu_single / 65536.0}]
    if {$b <= -512.0 || $b >= 512.0} {
        error "trim: B $b is out of its pin's range"
    }
    return [list $fixed_a [pin $b]]
}

# WORST ERROR
# The largest |reading - T| over the points, with its temperature, after each trim.
proc trim::errors {values} {
    variable cold
    variable hot
    variable single
    set alpha [alpha_code]
    dict for {temperature x} $values {
        dict set mu $temperature [mu_code $x $alpha]
    }
    set result {}
    foreach {method pins} [list two_point [two_point [dict get $mu $cold] [dict get $mu $hot]] \
                               one_point [one_point [dict get $mu $single]]] {
        lassign $pins gain offset
        set worst -1.0
        dict for {temperature code} $mu {
            set error [expr {[reading $code $gain $offset] - $temperature}]
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set where $temperature
                set signed $error
            }
        }
        dict set result $method [list $worst $where $signed $gain $offset]
    }
    return $result
}

# DESIGN OF THE ONE-POINT TRIM
# From the typical part's X: its two-point trim_a, and its reading at the one-point
# temperature after that trim, less that temperature, in 1/64 C.
proc trim::design {values} {
    variable cold
    variable hot
    variable single
    set alpha [alpha_code]
    foreach temperature [list $cold $hot $single] {
        dict set mu $temperature [mu_code [dict get $values $temperature] $alpha]
    }
    lassign [two_point [dict get $mu $cold] [dict get $mu $hot]] gain offset
    set reading [reading [dict get $mu $single] $gain $offset]
    return [list $gain [pin [expr {$reading - $single}]]]
}

proc trim::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# POST
# After each run of the bench: the run's log in SIGNOFF_DIR, or a file given.
# With --design LOG: the one-point trim's constants from the typical part's run.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--design" && [llength $argv] == 2} {
        if {[catch {trim::design [trim::read_x [trim::read_file [lindex $argv 1]]]} pins]} {
            puts stderr $pins
            exit 1
        }
        puts "fixed_a = [lindex $pins 0]"
        puts "fixed_offset = [lindex $pins 1]"
        exit 0
    }
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "trim: no run log given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {
        set result [trim::errors [trim::read_x [trim::read_file $path]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    lassign [dict get $result two_point] worst where signed gain offset
    puts [format "trim2_error_c = %.4f" $worst]
    puts [format "trim2_worst_at_c = %g" $where]
    puts [format "trim2_a = %.4f" [expr {$gain / 64.0}]]
    puts [format "trim2_b = %.4f" [expr {$offset / 64.0}]]
    lassign [dict get $result one_point] worst where signed gain offset
    puts [format "trim1_error_c = %.4f" $worst]
    puts [format "trim1_worst_at_c = %g" $where]
    puts [format "trim1_b = %.4f" [expr {$offset / 64.0}]]
}
