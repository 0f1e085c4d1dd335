create_clock -name refb -period 4000.0000 [get_ports {refb}]
