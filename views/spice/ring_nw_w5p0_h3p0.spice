.subckt ring_nw_w5p0_h3p0 B
.ends ring_nw_w5p0_h3p0
