# Parameters of a bench deck, so that a measurement or the model takes its stimulus from it
package require Tcl 8.6

namespace eval deck {
    namespace export *
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# value of a SPICE number with an optional scale suffix and unit letters (400.6n, 2meg, 1.8V):
# letters that are no scale are a unit, as SPICE reads them
proc deck::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "deck: '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne {} && [dict exists $scales [string index $suffix 0]]} {
        set scale [dict get $scales [string index $suffix 0]]
    }
    return [expr {double($mantissa) * $scale}]
}

# the .param lines of a deck, unevaluated: name -> text (a number or a {expression})
proc deck::read {path} {
    if {![file readable $path]} {
        error "deck: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set params [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        set rest [string trim $rest]
        while {$rest ne {}} {
            if {![regexp {^(\w+)\s*=\s*(\{[^\}]*\}|[^\s\{\}]+)\s*(.*)$} $rest -> name text rest]} {
                error "deck: $path: cannot read '$rest'"
            }
            dict set params [string tolower $name] $text
        }
    }
    return $params
}

# value of one parameter; an expression may name other parameters of the deck
proc deck::value {params name {seen {}}} {
    set name [string tolower $name]
    if {![dict exists $params $name]} {
        error "deck: no parameter '$name'"
    }
    if {$name in $seen} {
        error "deck: parameter '$name' refers to itself"
    }
    set text [dict get $params $name]
    if {![regexp {^\{(.*)\}$} $text -> expression]} {
        return [number $text]
    }

    set tokens [regexp -all -inline {[A-Za-z_]\w*|(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[A-Za-z]*|[-+*/()]|\S} $expression]
    set tcl {}
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            append tcl "([value $params $token [list {*}$seen $name]])"
        } elseif {[regexp {^[0-9.]} $token]} {
            append tcl [number $token]
        } elseif {$token in {+ - * / ( )}} {
            append tcl $token
        } else {
            error "deck: parameter '$name' has '$token' in its expression"
        }
    }
    if {[catch {expr $tcl} result]} {
        error "deck: parameter '$name' = $expression does not evaluate"
    }
    return [expr {double($result)}]
}

# values of several parameters of the deck at path, as a dict
proc deck::values {path names} {
    set params [read $path]
    set result [dict create]
    foreach name $names {
        dict set result $name [value $params $name]
    }
    return $result
}

package provide deck 1.0
