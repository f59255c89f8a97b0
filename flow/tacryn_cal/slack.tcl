# slack.tcl: the routed search logic timed a corner at a time
# From the flow's final database, SDC and SPEF;
# prints the worst setup (max) and hold (min) path of each path group under "corner NAME max|min".
# Run by run.sh in the flow's results folder, with TACRYN_LIBS = "corner liberty corner liberty ...".
set corners {}
foreach {corner lib} $::env(TACRYN_LIBS) { if {$corner ni $corners} { lappend corners $corner } }
read_db 6_final.odb
define_corners {*}$corners
foreach {corner lib} $::env(TACRYN_LIBS) { read_liberty -corner $corner $lib }
read_sdc 6_final.sdc
read_spef 6_final.spef
foreach corner $corners {
  foreach side {max min} {
    puts "corner $corner $side"
    report_checks -corner $corner -path_delay $side -format summary -digits 3
  }
}
