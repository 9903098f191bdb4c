# ==============================================================================
# map.tcl             Mapping and proof on the written library
# ==============================================================================
yosys -import

foreach name {ATTERM_LIB ATTERM_KIT ATTERM_DESIGN ATTERM_GOLD ATTERM_OUT ATTERM_TOP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
if {![info exists ::env(ATTERM_INSTANCED)]} {
    error "map.tcl: ATTERM_INSTANCED is not set"
}
set lib       $::env(ATTERM_LIB)
set kit       $::env(ATTERM_KIT)
set design    $::env(ATTERM_DESIGN)
set gold      $::env(ATTERM_GOLD)
set out       $::env(ATTERM_OUT)
set top       $::env(ATTERM_TOP)
set instanced $::env(ATTERM_INSTANCED)
set here      [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------
# The merged SCL cache in TMPDIR outlives the run and is shared by every run of
# the user, so it is disabled and ABC reads the Liberty files themselves.
libcache -scl -disable

read_liberty -lib $lib
read_verilog $design
hierarchy -check -top $top

# only the listed cells are instantiated, every other cell must be inferred
select -assert-count [llength $instanced] t:*_ASAP7_75t_*
foreach cell [lsort -unique $instanced] {
    select -assert-count [llength [lsearch -all -exact $instanced $cell]] t:$cell
}

synth -top $top -flatten

# A single enabled register keeps its data enable, so only banks of four or more
# flops are given a clock gate.
clockgate -liberty $lib -min_net_size 4
dfflibmap -liberty $lib

# ABC merges every further library into the first one and rejects a first
# library with only two cell classes (INVBUF), so SIMPLE must come first.
set abc_libs {}
foreach path $kit {
    lappend abc_libs -liberty $path
}
abc {*}$abc_libs
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge

# blackboxes of the kit cells give every cell of mapped.json its pin directions
foreach path $kit {
    read_liberty -lib $path
}

select -assert-none {t:$*}
stat
write_verilog -noattr $out/mapped.v
write_json $out/mapped.json

# ------------------------------------------------------------------------------
# Proof
# ------------------------------------------------------------------------------
# Liberty read without -lib gives behavioural models of the ff and latch
# groups and of every combinational function.
design -reset
read_liberty -ignore_miss_func $lib
foreach path $kit {
    read_liberty $path
}

# The kit's own clock gates are a statetable, which read_liberty cannot model,
# so it drops them and each clock gate of the netlist not defined by the
# library is read from icg.v instead. The check below catches any other
# dropped cell.
set netlist [open $out/mapped.v]
set gates [lsort -unique [regexp -all -inline {\mICG\w+} [read $netlist]]]
close $netlist
foreach cell $gates {
    read_verilog -nooverwrite -DICG_CELL=$cell [file join $here icg.v]
}

read_verilog $gold
yosys rename $top gold
read_verilog $out/mapped.v
yosys rename $top gate
hierarchy -check

yosys proc
flatten gold gate
opt_clean gold gate

# equiv_induct takes every flop as clocked on each step, so the gated clock
# and the latch enables are first made explicit on one global clock.
clk2fflogic gold gate

equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 8
equiv_induct -seq 8
equiv_status -assert
