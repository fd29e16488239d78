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
precharge {delay_ns 5 lead_ns 2 start 0.5 set_ns 40}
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
