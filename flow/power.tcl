# Controller power at typical

set work $::env(WORK)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# routed design, typical Liberty, extracted parasitics
read_db $work/results/6_final.odb
read_liberty $liberty
read_sdc $work/results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $work/results/6_final.spef

# Clock at 2 MHz from the SDC; inputs at 10% of the clock rate, OpenSTA's default.
set_power_activity -input -activity 0.1
report_power -digits 6 > $work/reports/6_power_tt.rpt
