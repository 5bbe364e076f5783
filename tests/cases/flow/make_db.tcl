# Database of the tiny netlist for the timing script's tests
read_lef $::env(FLOW_HOME)/platforms/asap7/lef/asap7_tech_1x_201209.lef
read_lef $::env(FLOW_HOME)/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef
foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_verilog $::env(CASE)/tiny.v
link_design tiny
write_db $::env(RESULTS)/6_final.odb
