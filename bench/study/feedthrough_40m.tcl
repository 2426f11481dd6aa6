#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] mixer feedthrough.tcl]

set feedthrough::ifFrequency 40e6
set feedthrough::loFrequency 2.445e9

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main feedthrough_40m feedthrough::measure
}
