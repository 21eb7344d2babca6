# Rotation logic against the modulator's clock phases (times after P1 rises)

create_clock -name clock -period 62.5 [get_ports clock]

# comparator codes
# The comparators fire as P1E falls (23.25 ns) and decide within 2 ns.
set comparators [get_ports {ci[*] cq[*]}]
set_input_delay -clock clock -max 25.5 $comparators
set_input_delay -clock clock -min 23.5 $comparators
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $comparators

# enable
# EN is asynchronous and false-pathed. It resets every register at once, and
# its release reaches the state registers while enable_sync still holds them,
# so only the synchroniser can catch it late, which costs one clock of start-up.
# The zero input delay only marks the port as constrained.
set_input_delay -clock clock 0 [get_ports en]
set_false_path -from [get_ports en]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports en]

# DAC selects and swap
# They must settle before P2 rises at 31.75 ns.
set selects [get_ports {sel1[*] sel2[*] swap}]
set_output_delay -clock clock -max 30.75 $selects
# The selects must hold until P2 falls, 0.5 ns before the next P1 edge, so
# their hold requirement is -0.5 ns from the edge that launches them, which
# is a min output delay of +0.5 ns.
set_output_delay -clock clock -min 0.5 $selects

# output codes, read by the receiver at the next clock
set codes [get_ports {douti[*] doutq[*]}]
set_output_delay -clock clock 20 $codes

# loads: one output inverter on each select, the same assumed for the codes
set_load 0.005 [all_outputs]
