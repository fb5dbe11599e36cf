.subckt ring_sub_w20p0_h8p0 B
.ends ring_sub_w20p0_h8p0
