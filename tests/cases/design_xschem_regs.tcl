vdd 1.80
tref_ns 100
n 4

# regs garbled into a list of odd length
regs {cap_unit m3_unit m3_slave}
