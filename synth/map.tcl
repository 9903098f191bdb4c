# ==============================================================================
# map.tcl             Mapping and proof on the written library
# ==============================================================================
yosys -import

foreach name {ATTERM_LIB ATTERM_KIT ATTERM_DESIGN ATTERM_GOLD ATTERM_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set lib    $::env(ATTERM_LIB)
set kit    $::env(ATTERM_KIT)
set design $::env(ATTERM_DESIGN)
set gold   $::env(ATTERM_GOLD)
set out    $::env(ATTERM_OUT)
set top    seq_sample

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------
# The merged SCL cache in TMPDIR outlives the run and is shared by every run of
# the user, so it is disabled and ABC reads the Liberty files themselves.
libcache -scl -disable

read_liberty -lib $lib
read_verilog $design
hierarchy -check -top $top

# only the scan flop is instantiated, every other cell must be inferred
select -assert-count 1 t:*_ASAP7_75t_*
select -assert-count 1 t:SDFHx2_ASAP7_75t_L

synth -top $top -flatten

# The enabled register keeps its data enable, so only banks of four or more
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
read_liberty $lib
foreach path $kit {
    read_liberty $path
}
read_verilog $gold
yosys rename $top gold
read_verilog $out/mapped.v
yosys rename $top gate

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
