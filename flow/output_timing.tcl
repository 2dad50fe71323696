# Clock-to-output of CODE and VALID in the routed logic, latest at the slow
# Liberty corner and earliest at the fast one, with the flow's extraction
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)
set out $::env(OUTPUT_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

set outputs [get_ports {code[*] valid}]
report_checks -to $outputs -path_delay max -corner slow -group_path_count 100 -endpoint_path_count 1 -format json > $out/outputs_slow_max.json
report_checks -to $outputs -path_delay min -corner fast -group_path_count 100 -endpoint_path_count 1 -format json > $out/outputs_fast_min.json
