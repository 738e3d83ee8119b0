# antenna.tcl: ORFS hook after global routing (POST_GLOBAL_ROUTE_TCL). The stock step repairs
# antennas on the global routes at the rule's own ratio; detailed routing lays some nets longer
# on the lower layers, and a violation it leaves costs a diode and a second detailed routing
# with its pin access. Repair again, each net's ratio held 30 % under the rule's.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
