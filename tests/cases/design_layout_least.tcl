# tr_regs design for tests/layout.test: every device at the kit's least size

vdd 1.80
tref_ns 100
n 4

regs {
    cap_unit   {w 2.0 l 2.0}
    m3_unit    {w 0.42 l 0.15}
    m3_slave   {w 0.42 l 0.15}
    m3_trim    {w 0.42 l 0.15}
    m2_master  {w 0.42 l 0.15}
    m2_slave   {w 0.42 l 0.15}
    pre_master {w 0.42 l 0.15}
    pre_slave  {w 0.42 l 0.15}
    ctrl_tt    0.9621
    trim_offset -0.1313
}
