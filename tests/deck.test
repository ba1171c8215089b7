# Known answers of the deck parameter reader
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]
set known [file join $root tests cases deck_known.sp]

test number-suffixes {scale suffixes, meg before m, and unit letters after them} -body {
    lmap text {1.5 400.6n 2meg 3m 7pF 1e3 -2.5u 1G .5k 1.8V} {format %.4g [deck::number $text]}
} -result {1.5 4.006e-07 2e+06 0.003 7e-12 1000 -2.5e-06 1e+09 500 1.8}

test number-garbled {a number with a stray letter in its mantissa fails} -body {
    deck::number 12x3
} -returnCodes error -result {deck: '12x3' is not a number}

test values-known {plain values, expressions over other parameters, several to a line} -body {
    set values [deck::values $known {fin period edge width late pico}]
    dict map {name value} $values {format %.4g $value}
} -result {fin 2e+06 period 5e-07 edge 3.75e-10 width 2.246e-07 late 2.5e-06 pico 7e-12}

test values-missing {a parameter the deck does not hold fails} -body {
    deck::values $known {fin step_at}
} -returnCodes error -result {deck: no parameter 'step_at'}

test values-self {a parameter that names itself fails} -body {
    deck::values $known {self}
} -returnCodes error -result {deck: parameter 'self' refers to itself}

test values-unknown-name {an expression over a name the deck does not hold fails} -body {
    deck::values $known {unknown}
} -returnCodes error -result {deck: no parameter 'nothing'}

test values-csparam-and-comments {.csparam and comment lines are not .param lines} -body {
    list [catch {deck::values $known {stop}}] [catch {deck::values $known {commented}}]
} -result {1 1}

test read-missing {a missing deck fails} -body {
    deck::read [file join $root tests cases no_such_deck.sp]
} -returnCodes error -match glob -result {deck: cannot read*}

cleanupTests
