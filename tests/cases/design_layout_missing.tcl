# tr_regs design for tests/layout.test: regs has no m3_slave entry

vdd 1.80
tref_ns 100
n 4

regs {
    cap_unit   {w 11.0 l 11.0}
    m3_unit    {w 1.0 l 8.0}
    # m3_slave left out
    m3_trim    {w 0.42 l 16.0}
    m2_master  {w 0.42 l 0.15}
    m2_slave   {w 0.42 l 0.15}
    pre_master {w 1.5 l 0.15}
    pre_slave  {w 0.84 l 0.15}
    ctrl_tt    0.962
    trim_offset -0.13
}
