# Antenna check of the final trim search
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -verbose
