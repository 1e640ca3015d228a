# One corner per session, so that no clock latency mixes the two corners.
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(STA_OUT)_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(STA_OUT)_hold.rpt
