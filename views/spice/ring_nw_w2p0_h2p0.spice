.subckt ring_nw_w2p0_h2p0 B
.ends ring_nw_w2p0_h2p0
