# Sizing input of the default tile. tclsh tool/kuslope.tcl size reads it and writes design/tile.tcl.

vdd 1.80
tref_ns 100
n 4

# Points: every process corner, temperature and supply, the MIM at its own low and high corner
corners {tt ff ss sf fs}
temps {-40 27 125}
supplies {1.62 1.80 1.98}
mim {low high}

# Master MIM of the current budget (C = 1 pF, 9.9 uA at 1.98 V)
c_master_ff 1000

# Node capacitance beyond the MIM, as a share of it, from the extracted tr_regs (wiring, drains)
parasitic {master 0.060 slave 0.080}

# Transconductor output range, above VSS and below VDD; CTRL keeps the headroom inside it
swing {low 0.25 high 0.25}
headroom 0.100

# Highest S = dI/I/dCTRL; the loop's fine step must then stay below 0.25 % / (S / 2), 0.77 mV
s_max 6.5
vdsat_margin 0.05

# Slave trim share of the slave current, and the 3-sigma ratio that leaves the trim its room
# (own_ratio_mc holds mean and 3 sigma within 5 %; 1 % is kept for the mean)
trim 0.10
ratio_3sigma 0.04

# Precharge: the master's starts up to 5 ns after REF falls and ends 2 ns before it
# rises, the slave's lasts the 40 ns of SET_S; both from VDD/2. Before the zeroing the
# master is back within zeroing_mv of VDD from zeroing_from VDD, the lowest a register may
# be while its input switch is on, and its off device leaks at most master_leak_pct of
# its current.
precharge {delay_ns 5 lead_ns 2 start 0.5 set_ns 40 zeroing_from 0.4 zeroing_mv 10 master_leak_pct 0.1}
settle_mv 1
hold_ns 500
hold_share_ns 0.15

# Turn-on step: the effective voltage of M2's channel charge, fitted to the regs
# bench runs of the steering pairs, the sink capacitance without M2 (M3 drains and
# wiring of the extracted tr_regs), and own_step's limit on the step before mismatch
charge_volts 0.045
sink_ff {master 20 slave 5}
step_mv 1.6

# Candidates, W and L in um
search {
    m3      {w {0.42 0.5 0.6 0.7 0.8 1.0 1.2 1.5 2.0 3.0} l {1 2 4 6 8 12 16}}
    m3_trim {w {0.42 0.5 0.6 0.8 1.0} l {4 8 12 16}}
    m2      {w {0.42 0.5 0.6 0.7 0.84 1.0 1.2} l {0.15 0.18 0.25 0.35 0.5}}
    pre     {w {0.42 0.5 0.6 0.84 1.0 1.5 2.0 3.0 5.0 7.0} l {0.15 0.18 0.25 0.35 0.5}}
}

# Sizes that a step reads before it has chosen them
start {
    m3_slave   {w 0.9 l 8.0}
    m3_trim    {w 0.42 l 16.0}
    m2_master  {w 0.6 l 0.25}
    m2_slave   {w 0.6 l 0.25}
    pre_master {w 1.5 l 0.35}
    pre_slave  {w 0.84 l 0.35}
}

# Comparators: the circuit of the sizing study's attempt 18 (doc/tr_comp.md). The steps
# choose the tail, the output mirror ratio and the stored-gate MIM, and predict at the
# study's points. The zeroing starts zero_after_ns after REF falls (start_ns after SET_S
# rises for the slave) with coarse_ns and fine_ns phases; set_width takes SET_S's least
# width from them and write_start_mv. Both levels sit their offset above VDD/2. after_ns
# is the time from the crossing to the precharge in the study's ramp (20 ns of ramp past
# VDD/2 and 3 ns of hold). delay_fit scales the delay model to the study run at tt. xhigh
# holds the kit's res_xhigh_po numbers (sheet per corner, width and length loss, head,
# temperature coefficients) from its combined model files.
comparator {
    bias_ua 0.5
    period_ns 200
    zero_after_ns 15
    coarse_ns 20
    fine_ns 40
    start_ns 10
    write_start_mv 0.5
    after_ns 23
    slave_ff 270
    delay_fit 0.752
    shares {corner_pct 0.50 mismatch_pct 0.70 current_ua 13.0 cin_pct 0.10 margin_deg 60 settle_tau 5 injection_mv 2.0}
    out_of_reach {
        current_ua "attempt 13 draws 12.6 to 19.9 uA with its dividers"
        cin_pct "attempt 13 gives 0.06 to 0.19 % on the 270 fF slave node"
    }
    points {
        tt           {process tt temp 27 vdd 1.80 res typical}
        ss_cold_low  {process ss temp -40 vdd 1.62 res high}
        ss_hot_low   {process ss temp 125 vdd 1.62 res high}
        ff_hot_low   {process ff temp 125 vdd 1.62 res low}
        ff_cold_high {process ff temp -40 vdd 1.98 res low}
        sf_cold_high {process sf temp -40 vdd 1.98 res high}
        fs_hot_low   {process fs temp 125 vdd 1.62 res low}
        ff_hot_high  {process ff temp 125 vdd 1.98 res low}
    }
    pair           {w 2.0 l 0.5}
    load           {w 0.42 l 0.5}
    sink           {w 0.42 l 0.5}
    input          {w 0.84 l 0.35}
    hold           {w 0.42 l 0.5}
    coarse_switch  {w 0.42 l 0.5}
    fine_switch    {w 0.42 l 0.5}
    tail           {w 1.0 l 2}
    tail_units     {4 6 8}
    ratio          {2}
    store          {5 7 10 14}
    feedback       {w 0.42 l 0.15}
    feedback_p     {w 0.84 l 0.35}
    decouple       {w 10 l 10}
    level_divider  {w 1.41 l 800}
    level_offset_pct 2.80
    coarse_offset_pct 2.80
    # Delays and wiring of the drawn cell, which move both offsets and size the zeroing loop
    extracted      tr_comp_extracted.tcl
    coarse_divider {w 0.35 l 200}
    xhigh          {sheet {typical 2000 low 1700 high 2300} width_loss 0.056 length_loss 0.0592 head 188.2
                    tc1 {-0.00147 -0.0000005} tc2 0.0000027 head_tc {-0.00043 -0.000013}}
}

# Bias: VGS/R on the high-sheet poly (R11). The step chooses the VGS device among the
# candidates and the resistor length that gives target_ua at tt, 27 C and vdd, and predicts
# the output at the comparator points. headroom is the least voltage across the follower,
# the mirror leg into the VGS device and the output device. startup_share bounds the sense
# pull-up's current in the on state as a share of the bias. The compensation MOS capacitor
# on the VGS device's drain holds the loop's phase margin above 60 degrees in simulation.
bias {
    target_ua     0.5
    headroom      0.10
    startup_share 0.02
    vgs           {w {1 3 7} l {0.5 1 2} units {1 2 4}}
    follower      {w 1 l 1}
    mirror        {w 1 l 2}
    output_units  1
    sense_up      {w 0.42 l 16}
    sense_down    {w 0.42 l 1}
    injector      {w 0.42 l 1}
    compensation  {w 10 l 10}
    resistor      {w 0.35 grid 0.1 l_max 1000}
}
