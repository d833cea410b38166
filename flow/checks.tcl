# Final layout checks of the trim search
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_db $::env(FLOW_RESULTS)/6_final.odb

# Check antennas and, with the fill placed after routing, the router's rules once more
check_antennas -verbose
drt::check_drc -output_file final_drc.rpt
