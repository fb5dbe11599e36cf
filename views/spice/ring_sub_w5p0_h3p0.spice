.subckt ring_sub_w5p0_h3p0 B
.ends ring_sub_w5p0_h3p0
