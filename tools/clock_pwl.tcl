#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# clock_pwl.tcl  CLK burst sources for the mode-change benches
#------------------------------------------------------------------------------
# Writes one include for each entry of the table below into the folder given
# as the argument. Each include holds VCLK, a PWL with 5 ns edges whose times
# are expressions of the deck's parameters, so a deck moves its bursts with
# .param lines alone.

set edge 5n

# include, then bursts: first rising edge, count, period
set includes {
    mode_clock.inc {
        {{t_clk}                          6    10u}
        {{t_enter_clk}                    4    100n}
        {{t_enter_clk + t_hold - 50.8u}   512  100n}
        {{t_leave_clk}                    4    100n}
        {{t_leave_clk + t_hold - 50.8u}   512  100n}
    }
    inject_clock.inc {
        {{t_clk}                          4    10u}
        {{t_clk + 30u + t_hold - 51.1u}   512  100n}
    }
}

proc seconds {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9.]+)([fpnum]?)$} $text -> number unit]} {
        error "cannot read the time '$text'"
    }
    if {$unit eq ""} {
        return $number
    }
    return [expr {$number * $scale($unit)}]
}

proc write_include {path bursts} {
    global edge
    set rise [seconds $edge]
    set lines [list "0 0"]
    foreach burst $bursts {
        lassign $burst start count period
        set period [seconds $period]
        for {set k 0} {$k < $count} {incr k} {
            set offset [expr {$k * $period}]
            set cycle {}
            foreach {at level} [list $offset 0 [expr {$offset + $rise}] {{vdd}} \
                    [expr {$offset + $period / 2}] {{vdd}} \
                    [expr {$offset + $period / 2 + $rise}] 0] {
                lappend cycle [format "{%s + %.6g} %s" $start $at $level]
            }
            lappend lines [join $cycle " "]
        }
    }

    set channel [open $path w]
    puts $channel "*[string repeat - 78]"
    puts $channel "* [file tail $path]  CLK bursts, written by tools/clock_pwl.tcl"
    puts $channel "*[string repeat - 78]"
    puts $channel "VCLK   CLK_S   0  pwl("
    foreach line $lines {
        puts $channel "+ $line"
    }
    puts $channel "+ )"
    close $channel
}

if {[llength $argv] != 1} {
    puts stderr "usage: clock_pwl.tcl FOLDER"
    exit 1
}
foreach {name bursts} $includes {
    write_include [file join [lindex $argv 0] $name] $bursts
}
