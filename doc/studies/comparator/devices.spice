* Device wrappers for the comparator study: one finger, diffusion 0.29 um long
.subckt nfet d g s b w=1 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt pfet d g s b w=1 l=0.15
X1 d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt nlvt d g s b w=1 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt plvt d g s b w=1 l=0.35
X1 d g s b sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt nnvt d g s b w=1 l=0.5
X1 d g s b sky130_fd_pr__nfet_03v3_nvt w={w} l={l} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
