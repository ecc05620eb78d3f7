# Antenna check of the routed combiner

read_db $::env(ELVOS_ODB)
set nets [check_antennas -verbose]
puts "antenna_nets = $nets"
exit 0
