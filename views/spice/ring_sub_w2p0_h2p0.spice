.subckt ring_sub_w2p0_h2p0 B
.ends ring_sub_w2p0_h2p0
