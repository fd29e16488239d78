# Sizing input for the unit tests: a few points and candidates inside the committed table excerpt

vdd 1.80
tref_ns 100
n 4
corners {tt ss}
temps {-40 27}
supplies {1.62 1.80}
mim {nom high}
c_master_ff 1000
parasitic {master 0.060 slave 0.080}
swing {low 0.25 high 0.25}
headroom 0.100
s_max 6.5
vdsat_margin 0.05
trim 0.10
ratio_3sigma 0.04
# A loose return before the zeroing and leakage share, which the switch tests tighten
precharge {delay_ns 5 lead_ns 2 start 0.5 set_ns 40 zeroing_from 0.4 zeroing_mv 300 master_leak_pct 100}
settle_mv 1
hold_ns 500
hold_share_ns 0.15
charge_volts 0.045
sink_ff {master 20 slave 5}
step_mv 1.6
search {
    m3      {w {0.42 1.0} l {8 16}}
    m3_trim {w {0.42 1.0} l {8 16}}
    m2      {w {0.42 1.0} l {0.25 1}}
    pre     {w {0.42 1.0} l {0.15 1}}
}
start {
    m3_slave   {w 0.9 l 8.0}
    m3_trim    {w 0.42 l 16.0}
    m2_master  {w 0.6 l 0.25}
    m2_slave   {w 0.6 l 0.25}
    pre_master {w 1.5 l 0.35}
    pre_slave  {w 0.84 l 0.35}
}
comparator {
    bias_ua 0.5
    period_ns 200
    zero_after_ns 35
    coarse_ns 10
    fine_ns 20
    start_ns 30
    write_start_mv 0.5
    after_ns 23
    slave_ff 270
    delay_fit 0.752
    shares {corner_pct 0.50 mismatch_pct 0.70 current_ua 13.0 cin_pct 0.10 margin_deg 60 settle_tau 5 injection_mv 2.0}
    out_of_reach {
        corner_pct "test case"
        current_ua "test case"
        cin_pct "test case"
    }
    points {
        tt           {process tt temp 27 vdd 1.80 res typical}
        ss_cold_low  {process ss temp -40 vdd 1.62 res high}
    }
    pair           {w 1.0 l 0.5}
    load           {w 0.42 l 0.5}
    sink           {w 0.42 l 0.5}
    input          {w 0.84 l 0.35}
    hold           {w 0.42 l 0.5}
    coarse_switch  {w 0.42 l 0.5}
    fine_switch    {w 0.42 l 0.5}
    tail           {w 1.0 l 2}
    tail_units     {8}
    ratio          {2}
    store          {10}
    feedback       {w 0.42 l 0.15}
    feedback_p     {w 0.84 l 0.35}
    decouple       {w 10 l 10}
    level_divider  {w 1.41 l 800}
    level_offset_pct 2.50
    coarse_offset_pct 2.50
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
