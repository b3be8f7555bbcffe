* kit devices with the diffusion geometry that the kit's xschem symbols write

.subckt nfet d g s b w=1 l=0.15
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nfet

.subckt pfet d g s b w=1 l=0.15
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pfet
