.subckt ring_nw_w20p0_h8p0 B
.ends ring_nw_w20p0_h8p0
