# Test design: tile.tcl of commit 6a2c821 with the slave pair widened to 0.84/0.5 and
# a dummy switch of half the width of M2 on each register (attempt 1 of the step study).

vdd 1.80
tref_ns 100
n 4

regs {
    cap_unit    {w 11.0 l 11.0}
    m3_unit     {w 1.0 l 8}
    m3_slave    {w 0.91 l 8}
    m3_trim     {w 0.5 l 16}
    m2_master   {w 0.84 l 0.5}
    m2_slave    {w 0.84 l 0.5}
    m2d_master  {w 0.42 l 0.5}
    m2d_slave   {w 0.42 l 0.5}
    pre_master  {w 0.6 l 0.15}
    pre_slave   {w 0.6 l 0.25}
    ctrl_tt     0.9744
    trim_offset -0.1466
}

comparator {
    pair           {w 2.0 l 0.5}
    load           {w 0.42 l 0.5}
    sink           {w 0.42 l 0.5}
    ratio          2
    tail           {w 1.0 l 2 units 8}
    input          {w 0.84 l 0.35}
    hold           {w 0.42 l 0.5}
    coarse_switch  {w 1.0 l 0.15}
    fine_switch    {w 2.0 l 0.15}
    bias_ua        0.5
}

stabiliser {
    store          {w 10 l 10}
    feedback       {w 0.42 l 0.15}
    decouple       {w 10 l 10}
    level_divider  {w 1.41 l 800}
    level_offset_pct 2.50
    coarse_divider {w 0.35 l 200}
    coarse_ns      10
    fine_ns        20
}
