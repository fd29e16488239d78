* tr_comp, extracted by Magic: the devices on the stored gates and beside them
.subckt tr_comp VDD VSS NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S OUT_M OUT_S
X4 t_m g1_m d1_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X12 t_m g2_m d2_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X13 g2_m VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 g2_m zany_m o1_m VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 d2_m g2_m VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 d2_s g2_s t_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X22 g2_s VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 g2_s zany_s o1_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X24 d2_s d2_s VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw3 NB g2_m 2.87805e-15
Cw7 d2_m g2_m 1.5564e-16
Cw9 VSS g2_s 1.47364e-14
.ends
