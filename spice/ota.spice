.subckt ota inp inn out vbp vbpc vbnc vbn vdda vss k=1

* TAIL AND INPUT PAIR
xtail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w={43*k} l=2 ad={21.5*k} as={21.5*k} pd={2*(43*k+0.5)} ps={2*(43*k+0.5)} ; 20.2 uA per k, taken from the folding branches for gm at the same supply current, 0.16 V saturation in 0.47 V of headroom at ss_cold
xinp foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w={64*k} l=1 ad={32*k} as={32*k} pd={2*(64*k+0.5)} ps={2*(64*k+0.5)} ; weak inversion at ff_hot, where more width adds folding-node capacitance and little gm
xinn foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w={64*k} l=1 ad={32*k} as={32*k} pd={2*(64*k+0.5)} ps={2*(64*k+0.5)}

* FOLDING SINKS AND N CASCODES
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={20.5*k} l=2 ad={10.25*k} as={10.25*k} pd={2*(20.5*k+0.5)} ps={2*(20.5*k+0.5)} ; 2.56 times the bias reference, leaves about 2.7 uA per k in each branch
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={20.5*k} l=2 ad={10.25*k} as={10.25*k} pd={2*(20.5*k+0.5)} ps={2*(20.5*k+0.5)}
xcascp mirror vbnc foldp vss sky130_fd_pr__nfet_g5v0d10v5 w={5*k} l=1 ad={2.5*k} as={2.5*k} pd={2*(5*k+0.5)} ps={2*(5*k+0.5)} ; short device for the folding pole, matched by the bias replica
xcascn out vbnc foldn vss sky130_fd_pr__nfet_g5v0d10v5 w={5*k} l=1 ad={2.5*k} as={2.5*k} pd={2*(5*k+0.5)} ps={2*(5*k+0.5)}

* CASCODED P MIRROR LOAD
xtopp topp mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w={5*k} l=1 ad={2.5*k} as={2.5*k} pd={2*(5*k+0.5)} ps={2*(5*k+0.5)} ; short device for a high mirror pole
xtopn topn mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w={5*k} l=1 ad={2.5*k} as={2.5*k} pd={2*(5*k+0.5)} ps={2*(5*k+0.5)}
xcasctp mirror vbpc topp vdda sky130_fd_pr__pfet_g5v0d10v5 w={10*k} l=1 ad={5*k} as={5*k} pd={2*(10*k+0.5)} ps={2*(10*k+0.5)} ; wide for a low saturation voltage at the top of the V1 swing
xcasctn out vbpc topn vdda sky130_fd_pr__pfet_g5v0d10v5 w={10*k} l=1 ad={5*k} as={5*k} pd={2*(10*k+0.5)} ps={2*(10*k+0.5)}

.ends ota
