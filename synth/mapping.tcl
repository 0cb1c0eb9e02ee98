# INPUTS
set liberty $::env(MAPPING_LIBERTY)
set work $::env(MAPPING_WORK)
set parts $::env(MAPPING_PARTS)
set nldm $::env(FLOW_HOME)/platforms/asap7/lib/NLDM

# ABC derives its library after every read_lib and refuses INVBUF alone, which holds only two
# cell classes. SIMPLE is therefore read first and INVBUF merged into it.
set logic [list $nldm/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz $nldm/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz]
foreach path [concat [list $liberty] $logic] {
  if {![file isfile $path]} {
    error "Liberty file missing: $path"
  }
}

# The merged SCL cache in the temp folder is keyed on the set of files and not their order,
# so an entry merged in the wrong order is reused and ABC crashes in &nf. It is turned off.
yosys libcache -scl -disable

# DESIGN
set defines {}
if {"latch" in $parts} {
  lappend defines -DLATCH
}
yosys read_verilog {*}$defines [file join [file dirname [info script]] mapping_top.v]
yosys synth -top mapping_top
yosys tee -q -o $work/generic.json stat -json

# SEQUENTIAL MAPPING
if {"clock_gate" in $parts} {
  yosys clockgate -liberty $liberty
}
yosys dfflibmap -liberty $liberty

# LOGIC MAPPING
set abc_libraries {}
foreach path $logic {
  lappend abc_libraries -liberty $path
}
yosys abc {*}$abc_libraries
yosys opt_clean
yosys tee -q -o $work/mapped.json stat -json
