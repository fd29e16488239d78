# Hand sizes for tr_regs, taken from short ngspice runs at the five process
# corners and -40/27/125 C. They are first values only: the sizing procs will
# write this file in their place. ctrl_tt and trim_offset are the lock CTRL and
# the nominal trim of the extracted cell at tt, from the regs bench.

vdd 1.80
tref_ns 100
n 4

regs {
    cap_unit   {w 11.0 l 11.0}
    m3_unit    {w 1.0 l 8.0}
    m3_slave   {w 0.9 l 8.0}
    m3_trim    {w 0.42 l 16.0}
    m2_master  {w 0.6 l 0.25}
    m2_slave   {w 0.6 l 0.25}
    pre_master {w 1.5 l 0.35}
    pre_slave  {w 0.84 l 0.35}
    ctrl_tt    0.9752
    trim_offset -0.1108
}
