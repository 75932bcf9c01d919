* Two devices for the threshold check. Their offsets are calibrated so that the
* constant-current threshold moves by the level, because a plain -nbti*|Vth0| moves
* a pfet_01v8_hvt only about 94% of the way.
.subckt vth_pair A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt__aged w=1 l=0.15 dvth={-nbti*0.9475}
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8__aged w=0.65 l=0.15 dvth={pbti*0.68472}
.ends
