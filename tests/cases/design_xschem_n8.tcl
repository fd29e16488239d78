# A valid design other than design/tile.tcl: eight master units and a longer trim device

vdd 1.80
tref_ns 100
n 8

regs {
    cap_unit   {w 11.0 l 11.0}
    m3_unit    {w 1.0 l 8.0}
    m3_slave   {w 0.9 l 8.0}
    m3_trim    {w 0.42 l 20.0}
    m2_master  {w 0.6 l 0.25}
    m2_slave   {w 0.6 l 0.25}
    pre_master {w 1.5 l 0.35}
    pre_slave  {w 0.84 l 0.35}
    ctrl_tt    0.9752
    trim_offset -0.1108
}
