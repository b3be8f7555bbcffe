* kit devices with the diffusion geometry that the kit's xschem symbols write,
* drawn as the given number of fingers of w/fingers each, as the layout draws its sense amplifier
* (the kit's models are binned by width: a 0.42 um finger has its own threshold)

.subckt nfet d g s b w=1 l=0.15 fingers=1
xm d g s b sky130_fd_pr__nfet_01v8 w={w/fingers} l={l} mult={fingers} m={fingers} ad={w/fingers*0.29} as={w/fingers*0.29} pd={2*(w/fingers+0.29)} ps={2*(w/fingers+0.29)}
.ends nfet

.subckt pfet d g s b w=1 l=0.15 fingers=1
xm d g s b sky130_fd_pr__pfet_01v8 w={w/fingers} l={l} mult={fingers} m={fingers} ad={w/fingers*0.29} as={w/fingers*0.29} pd={2*(w/fingers+0.29)} ps={2*(w/fingers+0.29)}
.ends pfet
